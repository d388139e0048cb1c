# Sub-converter bench stopped on a timestep too small

Two of ten ff_hot mismatch samples of subadc_thresholds gave no figure: a transient stopped with "Timestep too small ... trouble with node vdd" at 2.3 ns, the first clock edge after the operating point.

Cause: the supply pin of the bench fed only the sub-converter and the clock generator through 1 Ohm, with almost no capacitance of its own, and a comparator's regeneration at the clock edge moved it faster than the integrator could follow. Limiting every step to 0.1 ns removed the failure but nearly doubled the run.

Fix: 1 pF on the bench's supply pin, which stands for the rest of the stage on that supply. The failing sample then ran with no failure and in the usual time (run of sample 1's deck by hand with ngspice, 2.3 min). The two 10 uV runs keep a 0.1 ns step to resolve their late decisions.
