# Bottom-plate feed left 2.5 mV off at ff_hot with the reference switches

With the four reference switches added to the sampling network, loop_dm and loop_cm printed a bottom_error_mv of 2.45 mV at ff_hot in the D = 0 hold state, and loop_cm a loadbottom_error_mv of 1.39 mV for the next-stage copy (`signoff sim` on the stage configuration with subadc listed, `--corner ff_hot --samples 0`). Before the change the same feeds were left within 0.8 mV.

Cause: each Cs bottom plate now carries two more switches, one to each reference, and their off-state leakage at 85 C on the fast corner pulls the shorted plates towards the references. The plate then follows its 1 GOhm feed by only 0.28 of each correction, so twelve passes leave 2.45 mV of a first error of 100 mV.

Fix: the feed loops of loop_dm, loop_cm and stage_noise run 24 passes. At ff_hot the bottom plates are then left 0.049 mV off and the load's plates 0.022 mV, and the phase margins are unchanged (78.71 deg differential, 67.95 deg common mode). The D = +1 state drives the plates from the references, so its feeds are left within 0.01 mV in any case.
