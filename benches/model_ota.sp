incline-hold OTA core transfer and output current for the model
.include ../spice/ota_core.spice
.include ../spice/bias.spice
.param vdd=1.2
.param input_common=0.72

* supply, bias and references
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Iref iref 0 10u
Rref iref 0 1meg
Xbias vdd 0 iref vbn vbp vbpc vfold vcmi icm bias
Vvocm vocmsrc 0 0.70
Rvocm vocmsrc vocm 1k

* closed through 1 GOhm at DC, output offset by swing
* The inputs sit at input_common, the top-plate level in hold, whatever the output level.
Vswing swing 0 0
Bfeedp feedp 0 v={input_common}+(v(outp,outn)-v(swing))/2
Bfeedn feedn 0 v={input_common}-(v(outp,outn)-v(swing))/2
Rfeedp feedp xp 1G
Rfeedn feedn xn 1G
Xclosed vdd 0 xp xn outp outn outp outn vocm vbp vbpc vfold vbn icm ota_core

* outputs held at the common mode, inputs driven apart
* A second bias block feeds this copy, so the two copies share no current reference.
Xbiasheld vdd 0 irefheld vbnheld vbpheld vbpcheld vfoldheld vcmiheld icmheld bias
Irefheld irefheld 0 10u
Rrefheld irefheld 0 1meg
Vdrive drive 0 0
Bdrivep xpheld 0 v={input_common}+v(drive)/2
Bdriven xnheld 0 v={input_common}-v(drive)/2
Voutp outpheld 0 0.70
Voutn outnheld 0 0.70
Xheld vdd 0 xpheld xnheld outpheld outnheld outpheld outnheld vocm vbpheld vbpcheld vfoldheld vbnheld icmheld ota_core

* The input error is tens of uV on 0.7 V nodes, far under what reltol=1e-4 resolves.
.options method=gear reltol=1e-7 vntol=1e-9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the output across the swing
dc vswing -0.5 0.5 0.01
let out_diff = v(outp)-v(outn)
let out_common = (v(outp)+v(outn))/2
let in_diff = v(xp)-v(xn)
wrdata model_ota_gain.txt out_diff in_diff out_common

* sweep the input drive
dc vdrive -0.2 0.2 0.002
let in_drive = v(xpheld)-v(xnheld)
let out_current = (i(voutp)-i(voutn))/2
wrdata model_ota_current.txt in_drive out_current
.endc
.end
