# OTA gain lost at the top of the swing at the slow corners

The whole stage misses the rows function and gain_error at ss_hot: a hold error of 0.697% and a gain error of 1.160% against 0.39% and 0.5% (schematic, `signoff run signoff/incline_hold.toml`). gain_error is also missed at ss_cold, 0.571% nominal and up to 0.797% over the ten mismatch samples.

Cause: the OTA block testbench (`scripts/run_block.sh ota_core CORNER`) gives 52.9 dB at rest but 35.5 dB at 0.3 V of differential swing at ss_hot, and 56.3 dB against 43.6 dB at ss_cold. At the top of the swing the PMOS cascode XM6 has 75 mV from drain to source (folding node 0.938 V, output 0.863 V) and is in triode, while the folding source XM4 has 0.20 V against a saturation voltage of 0.177 V. The two PMOS devices share only 0.29 V between 1.14 V and the top of the swing, and the hot slow thresholds take more of it than the bias allows for.

Fix: open. The two PMOS devices need lower saturation voltages (wider, deeper in weak inversion) and a cascode bias that tracks them over temperature; the rows stay in `signoff/pending` until then.
