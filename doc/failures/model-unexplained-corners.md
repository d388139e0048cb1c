# Model explains the hold samples at tt and ss_hot only

Row unexplained_ratio holds the model's largest difference from the transistors' hold samples, over that of an ideal gain of two, at most 0.25. The sign-off run (`signoff run signoff/incline_hold.toml`, extracted core) gives 0.103 at tt, 0.526 at ss_cold, 0.101 at ss_hot and 0.431 at ff_hot.

Cause at ff_hot: the transistors' hold samples carry a slow settling part that grows with the signal (`doc/failures/model-settling-tail.md`). Every hold starts from zero differential output, so every staircase sample is a full step, and at the ends of the full scale the model comes 115 uV (+FS) and 132 uV (-FS) away from the transistors. The ideal gain of two is 124 and 307 uV away there, as the staircase has an offset of its own.

Cause at ss_cold: the transistors lose less gain than the model. Over the staircase the transistors sit 46 uV under an ideal gain of two at full scale, after their offset of 66 uV is taken out, and the model, from the OTA's DC transfer and the feedback factor (x(vout) / beta), puts that loss at 84 uV. At tt the two are 64 and 70 uV, and at ss_hot the model comes within 13 uV of every transistor sample. The ss_cold difference is a gain of 1.4e-4. It is not settling, since stage_step settles to 8.6e-4 % there, and not the DC loop gain, since loop_dm's gain at 10 kHz, taken back to its dominant pole, is within 15 % of the DC transfer's. Its cause has not been isolated. One check was made by hand: the staircase of stage_transfer at tt and ss_cold, from that run's decks, with the core replaced by an ideal transconductor (1 mS, 50 MOhm to 0.71 V, common mode held). The sampling network then gives a gain of 2.00027 at tt and 2.00085 at ss_cold, against the capacitor ratio of 2.0000 that model_capacitance measures. Adding that excess to the model would move it further from the transistors at both corners (to 3e-4 over them), so the network and the real OTA together behave in a way that neither block run shows.

| Attempt | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1. The model as built: finite gain from the DC transfer, two-pole settling, the top-plate offset and the static common-mode term | 0.103 | 0.526 | 0.101 | 0.431 |
| 2. Attempt 1 plus the clamp-measured common-mode term (attempt 3 of `doc/failures/model-settling-tail.md`), estimated outside the model | 0.097 | 0.524 | 0.081 | 0.412 |
| 3. The settling of attempt 1 from the measured loop_dm response (rational fit, 5 zeros and 6 poles, within 3.3 % from 10 kHz to 3 GHz), estimated outside the model | not run | not run | not run | 1.6e-3 % at 28 ns against the transistors' 0.031 %, so no closer |

Fix: none yet. Row unexplained_ratio stays in `signoff/pending`. The model keeps attempt 1.
