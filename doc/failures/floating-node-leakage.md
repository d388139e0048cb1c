# Hold-phase nodes lost through a 1 TOhm feed

The loop and noise benches first fed the measured hold-phase levels of the OTA inputs and the Cs bottom plates through 1 TOhm. In the .op that followed, xp settled at 0.569 V instead of the measured 0.730 V.

Cause: the junction and gate leakage of the switches on those nodes is a few pA, which across 1 TOhm is enough to move the node by more than 0.1 V.

Fix: the benches feed those nodes through 1 GOhm. At 1 GOhm the leakage moves them by less than 1 mV and the feed still sits far below the switched-capacitor impedances in band (150 fF is 1 GOhm at about 1 kHz, below the lowest point of the .ac and .noise runs). This is a deviation from the 1 TOhm of the plan, and the benches print the resulting tail-node voltage at every corner.
