# Residue error missed under mismatch: the stage's offset

With mismatch the residue error reached 4.15 mV at tt sample 1 (CI run of 818f2bd), against at most 2.34 mV, with an offset of -3.8 mV common to every code and 0.38 mV between codes. `signoff sim` of residue_transfer with three tt mismatch samples gave 2.65 to 4.32 mV on 817dfab.

Cause: the stage's output offset. The intercepts of the stage_transfer mismatch samples in the CI run of 6d23cf0 lay between -10.5 and +8.5 mV at tt (sigma 6.0 mV) and reached 11.0 mV at ff_hot. The OTA core's own input offset (model_ota, ten tt samples, sigma 1.55 mV) gives about 3.7 mV of that sigma through the noise gain of 2.38. The top plates sat on a fixed level (vcmi, from a replica in the bias block) in sampling, so the hold passed every offset of the amplifier on to the output. Larger devices alone could not have made the fivefold cut that 2.34 mV needs.

Attempt 1, the fix: the top switches now tie each top plate to the OTA's own output in sampling, so the OTA is closed on itself and the top plates store its input offset; the hold takes it back out. The output reset stays open in sampling, since it would short the stored offset, and the vcmi replica in the bias block (about 20 uA) goes. On the working tree with only that change (the replica still in place), `signoff sim` of residue_transfer at tt with three mismatch samples gave 0.28 to 0.58 mV against 2.65 to 4.32 mV before, the same draws; six of ten samples had run, 0.28 to 0.75 mV, when the run was stopped for the next change. Without mismatch the same run moved residue_error from 0.300 to 0.303 mV.

What it costs and what it gives, at the four corners without mismatch on that tree (`signoff sim` of each stage bench):
- The amplifier now has a loop in sampling too, closed at a feedback factor of one, with 118 MHz crossover at tt. Its phase margin is 63.4 to 66.2 degrees, against 78.8 to 89.2 in hold; loop_dm prints it (loop_dm_sample), and row dm_phase_margin judges the lowest of the three states.
- The OTA's noise in sampling is sampled onto the top plates. stage_noise now integrates a .noise run of the sampling phase (sampled_noise_mv) in place of the kT/C of the top plate: 0.282 mV against 0.179 mV, and input_noise rose from 0.275 to 0.351 mV at tt, against at most 0.5 mV. The integral counts the OTA's flicker noise from 1 kHz, which offset storage largely cancels, so it is an upper bound.
- Supply ripple that the amplifier turns into an input offset is stored and taken out as well: supply_rejection rose from 52.7 to 76.8 dB at tt without mismatch, and to 59.7 dB at ss_hot, the lowest corner.
- The top-plate switch works at 0.70 V at every corner rather than at the replica's 0.50 to 0.78 V; the series on-resistance at ss_cold rose from 4.70 to 5.22 kOhm, against 6 kOhm.

Row residue_error_mismatch judges the residue error of ten mismatch samples at each corner on a twelve-level staircase (residue_mismatch), beside row residue_error, which judges the full residue_transfer staircase without mismatch.
