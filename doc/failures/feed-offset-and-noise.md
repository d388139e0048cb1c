# Fed hold levels off at 85 C, and the feeds' own noise

After the 1 GOhm feeds, the operating points that stage_noise, loop_dm and loop_cm print were checked against the hold levels that each bench had just measured. At tt the Cs bottom plates sat 9 mV off; at ss_hot and ff_hot the OTA inputs sat 12 and 24 mV off and the bottom plates 57 and 54 mV (`signoff run signoff/incline_hold.toml`, loop_dm). In stage_noise each of the two input feeds also put 136 uV rms of its own thermal noise on the output at tt, so the bench read 0.295 mV input-referred where the circuit gives 0.279 mV.

Cause: the switch leakage grows steeply with temperature, and across 1 GOhm it is no longer small against the hold levels. The shorted bottom plates leak to the substrate on both sides but are fed on one side only, so one correction leaves a third of their error. The feed resistors stand in for charge that the circuit holds, and charge has no thermal noise.

Fix: the three benches correct each feed source twelve times by the error that the last operating point left, and print what is left (xp_error_mv, bottom_error_mv): at most 3 uV at the OTA inputs and 0.8 mV at the bottom plates at ff_hot (`signoff sim signoff/incline_hold.toml loop_dm --corner ff_hot --samples 0`). The feeds in stage_noise are noiseless (`noisy=0`).
