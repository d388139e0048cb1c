# PMOS cascode booster loop at 32 to 39 degrees

The first regulated PMOS cascodes had a local loop margin of 39 degrees at 104 MHz at ss_hot, and 32 degrees at 158 MHz once the booster mirror was shortened (`signoff sim signoff/incline_hold.toml local_loops --corner ss_hot`). A 3 um long mirror had put a pole near 60 MHz inside the loop.

Cause: the booster's only capacitance at its output was the cascode gate, about 170 fF, so its crossover sat near the poles of its own folding nodes (about 300 MHz, 7.5 uA into the PMOS cascodes XB6 and XB7) and of the OTA folding node.

Fix: a 200 fF cap_cmim (XC1) at each booster output sets the crossover near 50 to 65 MHz, with the mirror kept 1 um long. The booster loops now have 64 to 71 degrees at every corner. A slower booster cost the common-mode loop in sampling phase margin, which the output capacitors of `doc/failures/cm-loop-sampling-margin.md` restore.

The one-transistor NMOS cascode boosters were at 58.4 to 60.8 degrees near 450 MHz. A 40 fF cap_cmim on each booster node (XC4, XC5) brings them to about 82 degrees at 157 MHz.
