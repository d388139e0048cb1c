# Common-mode loop margin in sampling fell to 41 to 51 degrees

With the PMOS cascodes regulated, loop_cm in its sampling state at ss_hot fell from 69.9 degrees (first cut) to 59.1 degrees, and to 50.8 degrees once the booster was compensated (`signoff sim signoff/incline_hold.toml loop_cm --corner ss_hot`). A 32 um cascode, which makes the booster faster, gave 41.0 degrees, and a 2 um longer CMFB tail device (L of 4 um) gave 31.3 degrees.

Cause: in sampling the outputs carry only the reset switch and the sense gates, so the common-mode loop crosses over at 55 to 70 MHz. The folding sources sit close to triode with about 11 kOhm of output resistance, so above the booster's bandwidth part of the common-mode signal current is lost in them, and the booster doublet falls inside the loop.

Fix: a 100 fF cap_cmim on each output (XC2, XC3 in the OTA) brings the sampling crossover down to 30 to 36 MHz. The sampling margin is now 60 to 65 degrees at the four corners, and the hold loops gain margin too (loop_dm 83 degrees at ss_hot). Settling keeps its margin, 0.014% at ss_hot.
