# Sub-converter threshold spread and the slow latch

With 8 um by 0.6 um input devices and 2 um by 0.2 um latch devices, the thresholds spread with a sigma of 6.5 mV over 20 mismatch samples at tt (comparator alone), against about 5 mV allowed for a worst of 15 mV over ten samples of both comparators.

Attempt: latch devices of 4 um by 0.4 um and input devices of 16 um by 0.6 um gave a sigma of 3.9 mV, but the outputs then took 1 ns to leave the metastable level at 1 mV of overdrive, and the ready node rose 1.8 ns after p1e fell at tt, 0.4 ns after p2.

Cause: the regeneration time constant scales with the square of the latch length at a fixed gate area.

Fix: input devices of 24 um by 0.6 um and short, wide latch devices (6 um NMOS and 4 um PMOS, 0.13 um long). The sigma is 3.7 mV over 20 samples, and the ready node rises 0.68 ns after p1e at tt at 1 mV of overdrive.
