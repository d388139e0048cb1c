# vcmi slow to recover with a decoupling capacitor

A decoupling capacitor on vcmi slowed the recovery of the node from each sampling kick, so the input common mode was still moving when the top plates opened.

Cause: the replica drives vcmi through a diode of about 1/gm, and the added capacitor set a time constant that was long against the sampling phase.

Fix: the capacitor was removed and the replica current set at about 21 uA (XMP9 in `spice/bias.spice`), so that vcmi recovers from the kick within the phase.
