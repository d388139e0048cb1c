incline-hold triode sense devices across the output swing
.include ../spice/ota_core.spice
.param vdd=1.2

* supply and references
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Iref iref 0 10u
Rref iref 0 1meg
Xbias vdd 0 iref vbn vbp vbpc vfold vcmi icm bias
Vvocm vocmsrc 0 0.70
Rvocm vocmsrc vocm 1k

* core closed at DC, output offset by the swing source
* The feedback runs through 1 GOhm into 10 pF, so the loop is closed only at DC.
Vswing swing 0 0
Efeedp feedp xp swing 0 0.5
Efeedn feedn xn swing 0 -0.5
Rfeedp outp feedp 1G
Rfeedn outn feedn 1G
Cholds xp 0 10p
Choldn xn 0 10p
Clp outp 0 410f
Cln outn 0 410f

* common-mode test current into both outputs
Itestp 0 outp 0
Itestn 0 outn 0

Xcore vdd 0 xp xn outp outn outp outn vocm vbp vbpc vfold vbn icm ota_core

* replicas of the sense devices
* A flat extraction renumbers the core's devices, so only nets are probed: the sense
* gates on outp and outn and the shared drain xcore.xcmfb.sense, with the source on
* ground. Each replica is driven to the voltages of one sense device and gives its
* saturation voltage. The drivers only sense the core's nets.
Ereplicagatep replica_gatep 0 outp 0 1
Ereplicagaten replica_gaten 0 outn 0 1
Ereplicadrain replica_drain 0 xcore.xcmfb.sense 0 1
XMreplicap replica_drain replica_gatep 0 0 sg13_lv_nmos w=4.8u l=1u ng=4 as=1.224e-12 ad=8.16e-13 ps=9.24e-06 pd=6.16e-06
XMreplican replica_drain replica_gaten 0 0 sg13_lv_nmos w=4.8u l=1u ng=4 as=1.224e-12 ad=8.16e-13 ps=9.24e-06 pd=6.16e-06

.control
set num_threads=1
save v(outp) v(outn) v(xcore.xcmfb.sense) @n.xmreplicap.nsg13_lv_nmos[vdss] @n.xmreplican.nsg13_lv_nmos[vdss]

* sweep the full differential swing
dc vswing -0.3 0.3 0.025
let margin_plus = 1000*(@n.xmreplicap.nsg13_lv_nmos[vdss]-v(xcore.xcmfb.sense))
let margin_minus = 1000*(@n.xmreplican.nsg13_lv_nmos[vdss]-v(xcore.xcmfb.sense))
let plus_worst = vecmin(margin_plus)
let minus_worst = vecmin(margin_minus)
let margin_mv = (plus_worst+minus_worst-abs(plus_worst-minus_worst))/2
let common = (v(outp)+v(outn))/2
let swing_cm_shift_mv = 1000*(vecmax(common)-vecmin(common))
let output_span_v = vecmax(v(outp)-v(outn))-vecmin(v(outp)-v(outn))
print margin_mv swing_cm_shift_mv output_span_v

* measure the feedback transconductance with 1 uA into each output, in uS
op
let common_zero = (v(outp)+v(outn))/2
alter itestp dc=1u
alter itestn dc=1u
op
let common_test = (v(outp)+v(outn))/2
let cmfb_gm_us = 2/(common_test-op1.common_zero)
let output_cm_v = op1.common_zero
print cmfb_gm_us output_cm_v
.endc
.end
