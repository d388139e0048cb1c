# Input common mode of 0.46 V starved the tail

The first input common-mode replica set vcmi to 0.46 V. The tail node then fell to 0.13 V, the tail current source entered triode, and the OTA lost gain and speed at ss_cold.

Cause: the replica diode XMN9 had a short, strong tail device, so the replica carried a smaller drop than the real input pair and its tail.

Fix: the replica tail XMN10 was made 3.25/5 um with its gate on vcmi, which raises vcmi to about 0.665 V at tt (0.69 V at ss_cold). The tail node now sits at 0.381 V at tt in the loop_dm operating point (`signoff run signoff/incline_hold.toml`).

Later the replica tail became a diode copy of the CMFB tail device (`doc/failures/output-cm-mismatch.md`), which puts vcmi at 0.50 V at ff_hot and 0.78 V at ss_cold. The switch testbench (`make switch-ron`) shows the top-plate switch within its budget at both.
