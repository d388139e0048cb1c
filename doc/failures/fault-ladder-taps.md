# Planted ladder-tap swap caught only by a failed measurement

The first planted fault of the residue mode swapped the two ladder taps at the comparators. On a patched copy at tt, subadc_thresholds found the thresholds near -37.5 and +37.5 mV, but its decision check then read a code that the decode never gives and stopped, so the row gave no figure. A run that stops is no catch.

Fix: the planted fault is the crossing of the D = +1 and D = -1 enables at the stage's top (`tests/faults/reference_enables_crossed.patch`), which keeps every code right and moves the residue by 300 mV across each threshold. On a patched copy at tt, residue_transfer printed residue_step_mv = 299.7 against 2.34 mV (`signoff sim signoff/incline_hold.toml residue_transfer --corner tt --samples 0`).
