Bias generator block testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include $ROOT/spice/bias.spice
.options method=gear reltol=1e-4

* Supply and reference
VSUP vsup 0 dc {vdd} ac 20m
RSUP vsup vdd 1
VBIAS vdd vdd_bias 0
IREF iref 0 10u
RREF iref 0 1meg

XBIAS vdd_bias 0 iref vbn vbp vbpc vfold vcmi icm bias

* Loads of the OTA core
* vbn drives the two booster tails, vbp the four folding sources and the booster
* loads, icm the CMFB tail and output sinks. Each load device is sized as in the core and
* drains into a source held at its level in the core, so the bias sees its real gate load.
XBTLP btailp vbn 0 0 sg13_lv_nmos w=9u l=2u ng=3 as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05
XBTLN btailn vbn 0 0 sg13_lv_nmos w=9u l=2u ng=3 as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05
VBTLP btailp 0 0.3
VBTLN btailn 0 0.3
XSRCP foldp vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=12 as=1.904e-11 ad=1.632e-11 ps=0.0001168 pd=0.0001001
XSRCN foldn vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=12 as=1.904e-11 ad=1.632e-11 ps=0.0001168 pd=0.0001001
VSRCP foldp 0 {vdd-0.14}
VSRCN foldn 0 {vdd-0.14}

* CMFB reference branch, as in the core
VICM icm icm_load 0
XCMD icm_load icm_load cm_tail 0 sg13_lv_nmos w=96u l=2u ng=16 as=1.836e-11 ad=1.632e-11 ps=0.0001141 pd=0.0001014
XCMG cm_gate icm_load cm_sense 0 sg13_lv_nmos w=192u l=2u ng=32 as=3.468e-11 ad=3.264e-11 ps=0.0002156 pd=0.0002029 $ CMFB tail and both sinks, gate load only
VCMG cm_gate 0 0.4
VCMS cm_sense 0 0.08
XCMT cm_tail vocm 0 0 sg13_lv_nmos w=6u l=1u ng=4 as=1.53e-12 ad=1.02e-12 ps=1.104e-05 pd=7.36e-06
VOCM vocm 0 0.70

* Sampling network on vcmi
* During sampling the four 150 fF top plates sit on vcmi with their bottom
* plates driven, so they load vcmi. The kick pushes charge into vcmi because
* the top plates return from the hold level, about 0.1 V above vcmi.
CNET vcmi 0 600f
IKICK 0 vcmi pulse(0 60u 1u 0.1n 0.1n 0.9n 1)

.control
set num_threads=1

* Bias levels
op
let vfold_drop_mv = 1000*(v(vdd) - v(vfold))
let isrc_ua = 1e6*i(vsrcp)
let ibtail_ua = -1e6*i(vbtlp)
print v(vbp) v(vbpc) v(vfold) v(vbn) v(vcmi) v(icm) vfold_drop_mv isrc_ua ibtail_ua

* Measure supply ripple at 1 MHz
ac lin 1 1meg 1meg
let isrc_ripple_na = 1e9*mag(i(vsrcp))
let ibtail_ripple_na = 1e9*mag(i(vbtlp))
let icm_ripple_na = 1e9*mag(i(vicm))
let iref_ripple_na = 1e3*mag(v(iref))
print isrc_ripple_na ibtail_ripple_na icm_ripple_na iref_ripple_na

* Repeat with an ideal reference
* Most of the ripple enters through the 1 MOhm of the reference source, because
* the pin follows vdd. This run shows what the block itself adds.
alter rref 1e12
ac lin 1 1meg 1meg
let isrc_ripple_ideal_na = 1e9*mag(i(vsrcp))
print isrc_ripple_ideal_na
alter rref 1meg

* Measure idle currents and the vcmi kick
save i(vsrcp) i(vbtlp) i(vicm) i(vbias) v(vcmi) v(icm)
tran 0.2n 1.1u
meas tran tr_isrc avg i(vsrcp) from=0.9u to=0.99u
meas tran tr_ibtail avg i(vbtlp) from=0.9u to=0.99u
meas tran tr_icm avg i(vicm) from=0.9u to=0.99u
meas tran tr_ibias avg i(vbias) from=0.9u to=0.99u
meas tran tr_vcmi avg v(vcmi) from=0.9u to=0.99u
meas tran tr_vcmi_peak max v(vcmi) from=1u to=1.02u
meas tran tr_vcmi_end find v(vcmi) at=1.02u
meas tran tr_vicm avg v(icm) from=0.9u to=0.99u
let isrc_tr_ua = 1e6*tr_isrc
let ibtail_tr_ua = -1e6*tr_ibtail
let icm_ua = 1e6*tr_icm
let idd_bias_ua = 1e6*(tr_ibias - tr_icm)
let vcmi_v = tr_vcmi
let icm_node_v = tr_vicm
let vcmi_kick_mv = 1000*(tr_vcmi_peak - tr_vcmi)
let vcmi_settle_mv = 1000*abs(tr_vcmi_end - tr_vcmi)
print isrc_tr_ua ibtail_tr_ua icm_ua idd_bias_ua
print vcmi_v icm_node_v vcmi_kick_mv vcmi_settle_mv
.endc
.end
