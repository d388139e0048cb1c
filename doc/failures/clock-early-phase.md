# Early-falling phase lead too long at ss_hot

In the first clock generator the delay inverters between p1e and p1 were 1 um long, and at ss_hot the p1e lead came out longer than the clock testbench allows.

Cause: the delay of a long-channel inverter grows steeply at slow and hot, and those stages set both the p1e lead and most of the non-overlap time.

Fix: the delay inverters in `spice/clockgen.spice` were shortened to 0.75 um, about 0.25 ns a stage at tt. An apparent p1e charge-injection error in the sampling testbench was a reading artefact, because the sample was taken before the bottom-plate node had settled, and the testbench now reads it later.
