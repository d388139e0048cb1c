# Hold switch over 2 kOhm at mid-rail

The first hold switch, a minimum-length transmission gate, measured above 2 kOhm at 0.70 V at ss_cold, so its pole with the 82 fF it drives cost too much phase at the loop crossover.

Cause: at 0.70 V and 1.14 V the NMOS has about 0.44 V of gate drive and the PMOS about 0.44 V of its own, both near threshold when cold.

Fix: the hold NMOS was made 5/0.4 um with two fingers and the PMOS 10/0.3 um with two fingers. The switch on-resistance bench (`make switch-ron`) gives 1.70 kOhm at 0.70 V at ss_cold and 1.80 kOhm at worst over 0.55 to 0.85 V.
