# Hold-phase nodes lost through a 1 TOhm feed

The loop and noise benches first fed the measured hold-phase levels of the OTA inputs and the Cs bottom plates through 1 TOhm. In the .op that followed, xp settled at 0.569 V instead of the measured 0.730 V.

Cause: the net junction and gate leakage of the switches on those nodes is near 1 pA at tt (it leaves 0.8 mV across 1 GOhm), while 1 TOhm carries only 0.1 pA for each 0.1 V of error, so the leakage and not the feed set the node.

Fix: the benches feed those nodes through 1 GOhm. At 1 GOhm the leakage moves them by a few mV at tt (more when hot: see `feed-offset-and-noise.md`), and the feed still stands far above the capacitors' impedance in band: with about 300 fF on each OTA input its pole is near 0.5 kHz, below the 10 kHz start of the .ac runs and the 1 kHz start of the .noise run. This is a deviation from the 1 TOhm of the plan, and the benches print the resulting tail-node voltage at every corner.
