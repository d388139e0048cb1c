# Sub-converter bench stopped on a timestep too small

Some runs of subadc_thresholds gave no figure: a transient stopped with "Timestep too small ... trouble with node vdd" (or vrefp) at a clock edge, about 0.3 ns after the comparator clock rose. A sample either always stops or never does.

With the comparators clocked from p1eb, no sample stopped in ten at tt or at ss_cold, and two of ten stopped at ff_hot. With the comparator clock gate (`Xclockgate`) and 1 pF on the bench's supply pin, two of ten samples stopped at tt and four of ten at ff_hot, and the ff_hot run without mismatch stopped too. Neither 20 pF on the supply pin, gmin of 1e-10, rshunt of 1e12, a larger Newton iteration limit, the default truncation-error factor, a largest step of 0.5 ns nor a clock gate with a slower edge kept every run going, and the bench and its rows were taken out of CI for a while.

Cause, as far as the runs show: every trial that stopped decided within 0.25 mV of its threshold, so the latch regenerated slowly, and the bench fed the pins with no load. inp and inn came through 50 Ohm onto the comparators' gates alone, vrefp and vrefn through 50 Ohm onto the ladder, and vdd through 1 Ohm onto 1 pF: nodes of a few picoseconds, which the comparators' kickback hits at the decision. One such trial (ff_hot sample 6, 32.25 mV against a threshold of 32.5 mV) stops in a deck of its own in 4 s. In that deck trapezoidal integration ran through, but the whole bench with it still stopped in one of ten ff_hot samples, now on node vrefp; taking the supply's 1 Ohm out moved the stop from vdd to vrefp in one of ten samples as well.

Fix: the bench loads the pins as the stage does. Each input carries 300 fF (Cs and Cf track it through their switches in p1), each reference 50 fF (the reference switches and their wiring), and the supply comes straight from its source. All twenty mismatch samples at tt and ff_hot then ran to the end (`signoff sim signoff/incline_hold.toml subadc_thresholds --corner C --samples 10`), with threshold errors of 3.25 to 10.25 mV against 15 mV. The bench and its rows are back in CI.
