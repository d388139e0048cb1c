# PMOS cascode in triode at the top of the swing

With the first PMOS cascode gate bias the cascodes XM5 and XM6 entered triode at the top of the output swing, where the headroom at 1.14 V is least, and the OTA gain fell there.

Cause: the weak diode that sets vbpc gave the folding sources more drain headroom than they need and the cascodes too little.

Fix: the vbpc diode XMP6 in `spice/bias.spice` was made 0.5/3 um, which leaves the sources 30 to 55 mV over Vdsat. The OTA block testbench at ss_cold now gives 55.7 dB at 0.3 V of differential swing against 58.1 dB at rest.
