# Ripple bench stopping on two mismatch samples

The shortened stage_ripple (one ripple period after two clock periods) first ran with a largest step of 0.5 ns. Two of the ten tt mismatch samples stopped on a timestep too small at the vdd node, 510 and 635 ns into the top-of-scale run (`signoff sim signoff/incline_hold.toml stage_ripple --corner tt --samples 10`). With the largest step at 0.25 ns, as the longer bench had, both ran (54.8 and 57.7 dB), in 165 s each against 136 s.

The first sign-off run of the ten samples at every corner then lost ss_cold sample 6: the operating point of the top-of-scale run did not converge (gmin and source stepping failed, `signoff run signoff/incline_hold.toml`). The mid-scale and bottom runs of the same sample converged.

Cause: each level's operating point was found with the input already at its level, and at ss_cold with that sample's mismatch the top of the full scale had no converging path.

Fix: the inputs start at mid-scale and reach their level 5 ns into the first sampling phase, so every run starts from the mid-scale operating point. All ten ss_cold samples then ran, and sample 10 gave 54.2955 dB as before, to the last printed digit (`signoff sim signoff/incline_hold.toml stage_ripple --corner ss_cold --samples 10`).
