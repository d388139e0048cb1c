# Bias follower loop at 19 degrees

After the sink reference XMN1, the sinks XM9 and XM10 and the booster tails were made longer for matching, the follower loop of the bias block (XMN3, XMN2, XMN1 with XC2) had 18.7 degrees at ss_hot (`signoff sim signoff/incline_hold.toml local_loops --corner ss_hot`).

Cause: vbn then drove about 1 pF of sink gates. The output sinks have since moved onto the CMFB sense node with their gates on icm (`doc/failures/cm-loop-hold-slow.md`), so vbn now drives the booster tails only. With the follower XMN3 loaded by only 1.4 uA (XMN4 0.4/1 um), its pole at vbn sat near 5 MHz, under the loop crossover of 18 MHz.

Fix: the follower load XMN4 is 4/1 um (about 15 uA) and the dominant capacitor XC2 is 28 by 28 um (1.2 pF). The loop has 74 to 76 degrees at 16 MHz at tt and ss_cold.
