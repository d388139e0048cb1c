# Model settling 7 times under the transistors'

Row settling_ratio holds the model's settling error 28 ns into hold at 0.5 to 2 times that of the transistors, for the -FS to +FS step of stage_step. At tt the model gives 1.86e-4 % and the transistors 1.38e-3 %, a ratio of 0.134 (`signoff sim signoff/incline_hold.toml model_agreement --corner tt --samples 0`, extracted core). The sign-off run (`signoff run signoff/incline_hold.toml`) gives 0.134 at tt, 0.456 at ss_cold, 0.503 at ss_hot and 0.0128 at ff_hot, so only ss_hot is inside 0.5 to 2.

Cause: the transistors' error after a step decays with a time constant of 2.5 to 3.5 ns from 15 to 32 ns into hold, and the model's two-pole loop with 2.0 ns. The small-signal loop is not the slow part. A differential current kick of 20 uA for 1 ns into the outputs, 300 ns into the stretched hold, decays with 1.8 to 2.0 ns. The slow part comes with the start of each hold. Each hold starts with the output common mode about 27 mV low (the Cf bottom plates come from the input common mode, 0.6 V, onto outputs at 0.70 V), and while the common-mode loop recovers, the differential output settles more slowly. With an ideal common-mode clamp on the outputs (a 20 mS current source on each output, driven by the output common mode less 0.7106 V), the transistors' error 28 ns into hold falls from 4.15 uV to 1.71 uV for the full-scale step, and from 1.29 uV to 0.21 uV for a step of a tenth of full scale. A static shift of vocm by 10 mV moves the settled differential output by only 0.079 % of the shift, less 0.039 % of it per volt of output (model_common at tt). So the common mode couples into the differential output through the dynamics of the hold start. No static conversion factor describes it.

The kick and clamp runs were decks derived by hand from the stage_step and model_common decks of that tt run: the same netlists, with the kick or clamp sources added. They are not part of the project's benches.

| Attempt | Model settling 28 ns into hold at tt | settling_ratio at tt |
|---|---|---|
| 1. Two-pole loop with slewing (crossover and margin from loop_dm), plus the common-mode term: the error at the hold instant from model_common, times its static conversion into differential output from a 10 mV vocm shift | 1.86e-4 % | 0.134 |
| 2. The measured loop gain of loop_dm in place of the two-pole loop: a rational fit with 4 zeros and 5 poles, within 0.8 % from 0.1 MHz to 3 GHz, with the same slewing | 2.5e-5 % | 0.018 |
| 3. Attempt 1 plus the differential error that the common-mode recovery leaves at the hold instant: model_common at the top and bottom of the full scale, with and without the ideal clamp, fitted as a fixed part plus a part per volt of output | 6.7e-4 % (estimate, not in the model) | 0.49 (tt), 0.66 (ss_cold), 0.97 (ss_hot), 0.16 (ff_hot) |

The estimates of attempt 3 at the four corners use the waveforms of the sign-off run and model_common decks with the clamp added, run by hand at each corner.

At ff_hot most of the tail is not the common mode. With the ideal clamp, the hold at the top of the full scale (model_common) is still 40.6 uV under its value at 155 ns when 28 ns into hold, and that error decays with about 60 to 80 ns: 33 uV at 40 ns, 24 uV at 60 ns, 12 uV at 100 ns. It has opposite signs at the top and bottom of the full scale, so it grows with the signal. The loop gain of loop_dm at mid-scale shows no doublet that could hold it: its magnitude times the frequency stays within 0.3 % from 0.3 to 10 MHz at ff_hot. The slow part comes with the swing, which loop_dm does not run. Row settling (0.034 % at ff_hot, at most 0.39 %) and the stretch row (at most 0.1 %) include it and are met.

Attempt 2 settles faster than attempt 1, because the measured loop has its closed-loop poles at 93 MHz and above, where the two-pole loop has its poles at 78 MHz. The measured small-signal loop therefore cannot explain the tail. Attempt 3 was computed outside the model from the saved tt waveforms and still misses 0.5. The common-mode dip after a full-scale step (-16 mV 10 ns into hold) is deeper than after a hold at a constant level (-9.8 mV), which is what model_common runs. A model of the dip would need the slewing of both outputs, which the model does not have.

Fix: none yet. The model keeps attempt 1. Row settling_ratio stays in `signoff/pending` with its figures from the sign-off run. For settling, use rows settling and settling_stretch, which are measured on the transistors.
