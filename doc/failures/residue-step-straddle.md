# Residue step taken between two samples of one code

In the first residue_transfer run at tt the two levels placed 0.04 mV below and above each threshold that the deck's search had found both decided D = 0, and the printed residue step (0.0007 mV) compared two samples of one code, so it said nothing about the step across the threshold.

Cause: the search runs each trial from the operating point and reads the first hold, while the staircase reaches the same level after other levels and decisions. The comparators' threshold depends on that history by a fraction of a millivolt (subadc_thresholds finds up to 0.25 mV between its two search directions), which is more than the 0.04 mV of the placed levels.

Fix: the levels stay within 0.1 mV of the found thresholds, where they test a late decision, and measure/residue_transfer.py now takes the step between the highest sample of the lower code and the lowest sample of the upper code. At tt that is 0.28 mV (the two levels beside the threshold and the next staircase level), against 2.34 mV (`signoff sim signoff/incline_hold.toml residue_transfer --corner tt --samples 0`).

Later repair: the search that read the first hold after an operating point was still not the running stage's threshold, so the levels placed near it all decided one code at tt and more than 1 mV from the threshold at ss_hot. residue_transfer now halves each threshold inside one running transient, each trial following the one before it, down to a bracket of 2.4 uV, and the measurement fails unless the holds closest below and above each threshold lie within 10 uV of it and decide different codes. The step is taken between those two holds.
