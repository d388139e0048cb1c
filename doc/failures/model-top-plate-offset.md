# Model missed the top-plate offset

The first cut of the model agreed with the transistors to 0.017 % of full scale at tt, where an ideal gain of two already gave 0.021 %. The transistors' hold error was a constant 73 uV above the model's finite-gain error at every level of the staircase, and a stretched hold at zero input settled at 80 uV, so it was an offset and not a gain error.

Cause: in the extracted core the wiring of xp carries 0.18 fF more capacitance than that of xn, and both top plates rise about 70 mV from vcmi in sampling to their hold level, because the Cf plates move from the input to the output common mode. The p side then takes 13 fC more from its Cf, which is 85 uV at the output. The model's OTA transfer was also taken with its inputs at vcmi, 70 mV below where they sit in hold.

Fix: model_capacitance drives both top plates together and prints the difference of their currents as the imbalance, and the model adds imbalance times the move over Cf. model_ota takes its input level from the hold level that loop_dm finds. The agreement at tt became 0.006 %.
