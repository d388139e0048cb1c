# OTA open-loop gain of 49 dB

The first cut of the folded-cascode OTA had plain cascodes and a differential gain of 49 dB at tt. That gives a closed-loop gain error near 1% at a feedback factor of about 0.45, twice the 0.5% row.

Cause: the sg13_lv devices at 0.3 to 1 um have an intrinsic gain near 20 per stage in the bias range that the 1.2 V headroom allows, so a plain cascode reaches only about 400 on each side.

Fix: the NMOS cascodes are regulated by one-transistor boosters (XM11 to XM14 in `spice/ota.spice`), the PMOS folding sources are wide and long in weak inversion, and the PMOS cascode gate diode (XMP6 in `spice/bias.spice`) was lengthened to 3 um to set the source headroom. With the present bias the OTA block testbench (`scripts/run_block.sh ota_core tt`) gives 58.6 dB at rest and 52.1 dB at 0.3 V of differential swing.
