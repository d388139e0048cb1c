# OTA gain lost at the top of the swing at the slow corners

The first cut missed the rows function and gain_error at ss_hot: a hold error of 0.697% and a gain error of 1.160% against 0.39% and 0.5% (schematic, `signoff run signoff/incline_hold.toml`). gain_error was also missed at ss_cold, 0.571% nominal and up to 0.797% over the ten mismatch samples.

Cause: the OTA block testbench (`scripts/run_block.sh ota_core CORNER`) gave 52.9 dB at rest but 35.5 dB at 0.3 V of differential swing at ss_hot. At the top of the swing the plain PMOS cascode XM6 had 75 mV from drain to source (folding node 0.938 V, output 0.863 V) and sat in triode, while the folding source XM4 held 0.20 V against a saturation voltage of 0.177 V. The two PMOS devices share only 0.29 V between 1.14 V and the top of the swing.

Fix: the PMOS cascodes are regulated. Each has a folded booster (NMOS pair into PMOS sources and cascodes, NMOS mirror) that holds its folding node on vfold, the drain of the bias block's replica folding source XMP1. The sources then copy the replica current at the replica's own drain voltage, so they can sit close to triode and leave the headroom to the cascode. The attempts, each from `scripts/run_block.sh ota_core ss_hot` (gain at 0.3 V differential swing):

| Attempt | Change | Gain at the edge, ss_hot |
|---|---|---|
| first cut | plain PMOS cascode, vfold 0.22 V under vdd | 35.5 dB |
| 1 | regulated cascodes, replica drain still 0.22 V under vdd | 54.9 dB (cascode at 52 mV, triode) |
| 2 | replica weak diode XMP6 widened from 0.5 to 1 um, vfold 0.12 to 0.16 V under vdd | 66.7 dB |
| 3 | cascode 48/0.3 um, booster at 15 uA | 69.1 dB |

Widening XMP6 further at the same XMN6 current pushed the sources into triode and lost gain again (1.6 um gave 62.3 dB, 4 um gave 31.5 dB). What sets vfold is the current density of XMP6, so the later 5.8 um device at about five times the current sits close to attempt 2. The final OTA, with the stiffer cascode-bias diode of `doc/failures/supply-rejection-mismatch.md`, gives 81.7 dB at rest at tt and 69.9 dB at the edge at ss_hot. The table of every corner is in `doc/design_notes.rst`.
