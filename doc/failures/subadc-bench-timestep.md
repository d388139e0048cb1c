# Sub-converter bench stopped on a timestep too small

Some mismatch samples of subadc_thresholds give no figure: a transient stops with "Timestep too small ... trouble with node vdd" at a clock edge, at 2.3 ns or near 64.9 ns. The same deck stops again when it is run by hand, so a sample either always stops or never does.

With the comparators clocked from p1eb, no sample stopped in ten at tt or at ss_cold, and two of ten stopped at ff_hot, both in the runs of 194 ns and 99 ns. With the comparator clock gate (`Xclockgate`) and 1 pF on the bench's supply pin, two of ten samples stopped at tt and four of ten at ff_hot, mostly in the 69 ns searches. Neither 20 pF on the supply pin, gmin of 1e-10, rshunt of 1e12, a larger Newton iteration limit, the default truncation-error factor nor a largest step of 0.5 ns kept every sample running.

Cause: not found, but it follows the clock gate. tt sample 5 of the run with the gate stops in its own deck (149 s) and runs through in 120 s with both comparators moved back to p1eb and nothing else changed.

Fix: none yet. The gate's wide stacked pull-ups give the comparator clock a much faster edge than p1eb. A gate with a slower edge, or the comparators on p1eb with another way to stop them in the gain-of-two mode, is the next thing to try.

A later attempt gave the clock gate pull-ups of 1.6 um, near the strength of the clock generator's p1eb driver, for a slower edge. It made things no better: subadc_thresholds at tt without mismatch then stopped too (`signoff sim signoff/incline_hold.toml subadc_thresholds --corner tt --samples 0`), and two of ten ff_hot samples stopped. The gate went back to its wide pull-ups, and the bench's rows are out of CI and open in `signoff/pending` (threshold_error).
