# Sub-converter threshold pulled in by kickback on the ladder taps

With 500 fF from each ladder tap to ground, the taps fell by about 56 mV at every decision and their difference shrank by 3 to 4 mV while the comparators integrated, so both thresholds came out 3 to 4 mV closer to zero.

Cause: the channel of each reference-pair device forms when the tail turns on and takes its charge from the taps, which see about 14 kOhm. The two taps sit 37.5 mV apart, so the devices on the upper tap take more charge, and the difference collapses with the common level.

Attempt: a copy of each reference device with its channel emptied by the rising comparator clock. The copies gave their charge back before the real devices took theirs, because a channel empties at the first 0.2 V of the clock edge while the tail turns on only above its threshold, and the taps jumped 60 mV up during the integration.

Fix: a 1 pF capacitor between the two taps (`XCtaps`), besides the 500 fF to ground on each. It takes the difference of the kick, and the thresholds now lie within 0.5 mV of 37.5 mV at 0.60 V input common mode without mismatch.
