# Both latch inputs set while a comparator was still deciding

At ff_hot, with the input 1 mV from a threshold, the comparator outputs fell together to about 0.58 V before they parted. The inverters that set the latches switched near 0.6 V, so both the set and the reset input rose, the latch went to a wrong state, readyzero rose, and the code changed again 0.1 ns later.

Cause: the inverters meant to switch low had a weak NMOS under a strong PMOS, which gives a high switching threshold, and a single threshold cannot tell a falling output from two outputs sinking together.

Fix: a side is now set only when its own output is low and the other output is above a high-threshold inverter (0.65 V at ss_cold, 0.9 V at ff_hot), which the common dip never passes. Set and reset now rise together to about 0.3 V at most at ff_hot, below every gate threshold, and the ready nodes stay low until the comparator outputs have parted.
