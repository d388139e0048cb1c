# Sub-converter threshold that remembered the last decision

In the first sub-converter each set-reset latch hung directly on its comparator's outputs. The high threshold came out at 38.6 mV when the period before held the input below it and at 34.5 mV or less when it held the input above it (tt, bisection from both sides).

Cause: a NAND latch input loads its comparator output with a capacitance that depends on the latch state, so the two outputs were loaded unequally according to the previous decision.

Fix: each comparator output now drives only gates whose state during reset is the same whatever was decided before (an inverter and a NOR per output, `Xhighhia` and `Xsethi` in `spice/subadc.spice`), and the latches hang on those gates. The two sides now differ by at most 0.25 mV at every corner.
