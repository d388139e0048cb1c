# Top-plate switch at 10 kOhm after vcmi was raised

When vcmi rose from 0.46 V to about 0.69 V at ss_cold, the series resistance of the input and top-plate switches reached 10.1 kOhm at 1.14 V, with the top-plate switch alone at 7.0 kOhm. The limit from the plan is 6 kOhm.

Cause: the top-plate transmission gate was sized for a node near 0.46 V, where its NMOS was strong. At 0.69 V both halves are close to threshold at 1.14 V and 0 C.

Fix: the top-plate switch in `spice/sampling.spice` was widened to NMOS 6/0.3 um and PMOS 8/0.3 um, two fingers each, and the switch on-resistance bench now measures it at the bias block's own vcmi. The series figure at ss_cold is 5.25 kOhm at worst (`make switch-ron`).
