# PMOS cascode in triode at the top of the swing

With the first PMOS cascode gate bias the cascodes XM5 and XM6 entered triode at the top of the output swing, where the headroom at 1.14 V is least, and the OTA gain fell there.

Cause: the weak diode that sets vbpc gave the folding sources more drain headroom than they need and the cascodes too little.

Fix: the vbpc diode XMP6 in `spice/bias.spice` was made 0.5/3 um, which leaves the sources 30 to 55 mV over Vdsat. That lifted the gain at the top of the swing at ss_cold. With the present bias, after the sink reference and vcmi changes, the OTA block testbench at ss_cold (`scripts/run_block.sh ota_core ss_cold`) gives 56.3 dB at rest and 43.6 dB at 0.3 V of differential swing, so the fault is open again at the slow corners: see `ota-gain-top-of-swing.md`.
