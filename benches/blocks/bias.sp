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

XBIAS vdd_bias 0 iref vbn vbnc vbp vbpc vcmi icm bias

* OTA half, input device replaced by its 30 uA
.subckt half vdd out vbp vbpc vbnc vbn
VSRC vdd src 0
XSRC fold vbp src vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=5.44e-12 ad=4.08e-12 ps=3.472e-05 pd=2.604e-05
XPCAS out vbpc fold vdd sg13_lv_pmos w=24u l=0.3u ng=6 as=5.44e-12 ad=4.08e-12 ps=3.472e-05 pd=2.604e-05
IPAIR fold 0 30u
XNCAS out vbnc sink 0 sg13_lv_nmos w=9u l=0.3u ng=3 as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05
XSNK sink vbn snk 0 sg13_lv_nmos w=9u l=1u ng=3 as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05
VSNK snk 0 0
.ends half

* OTA halves at both swing limits and at the common mode
XLO vdd out_lo vbp vbpc vbnc vbn half
XMID vdd out_mid vbp vbpc vbnc vbn half
XHI vdd out_hi vbp vbpc vbnc vbn half
VOUTLO out_lo 0 0.51
VOUTMID out_mid 0 0.70
VOUTHI out_hi 0 0.89

* CMFB reference branch
VICM icm icm_load 0
XCMD icm_load icm_load cm_tail 0 sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72e-12 ad=2.72e-12 ps=1.736e-05 pd=1.736e-05
XCMT cm_tail vocm 0 0 sg13_lv_nmos w=24u l=1u ng=6 as=5.44e-12 ad=4.08e-12 ps=3.472e-05 pd=2.604e-05
VOCM vocm 0 0.70

* Sampling network on vcmi
* During sampling the four 150 fF top plates sit on vcmi with their bottom
* plates driven, so they load vcmi. The kick pushes charge into vcmi because
* the top plates return from the hold level, about 0.1 V above vcmi.
CNET vcmi 0 600f
IKICK 0 vcmi pulse(0 60u 1u 0.1n 0.1n 0.9n 1)

.control
set num_threads=1

* Check saturation margins
op
let margin_src_lo_mv = 1000*(v(vdd) - v(xlo.fold) - abs(@n.xlo.xsrc.nsg13_lv_pmos[vdss]))
let margin_pcas_lo_mv = 1000*(v(xlo.fold) - v(out_lo) - abs(@n.xlo.xpcas.nsg13_lv_pmos[vdss]))
let margin_ncas_lo_mv = 1000*(v(out_lo) - v(xlo.sink) - abs(@n.xlo.xncas.nsg13_lv_nmos[vdss]))
let margin_snk_lo_mv = 1000*(v(xlo.sink) - abs(@n.xlo.xsnk.nsg13_lv_nmos[vdss]))
let margin_src_mid_mv = 1000*(v(vdd) - v(xmid.fold) - abs(@n.xmid.xsrc.nsg13_lv_pmos[vdss]))
let margin_snk_mid_mv = 1000*(v(xmid.sink) - abs(@n.xmid.xsnk.nsg13_lv_nmos[vdss]))
let margin_src_hi_mv = 1000*(v(vdd) - v(xhi.fold) - abs(@n.xhi.xsrc.nsg13_lv_pmos[vdss]))
let margin_pcas_hi_mv = 1000*(v(xhi.fold) - v(out_hi) - abs(@n.xhi.xpcas.nsg13_lv_pmos[vdss]))
let margin_ncas_hi_mv = 1000*(v(out_hi) - v(xhi.sink) - abs(@n.xhi.xncas.nsg13_lv_nmos[vdss]))
let margin_snk_hi_mv = 1000*(v(xhi.sink) - abs(@n.xhi.xsnk.nsg13_lv_nmos[vdss]))
print margin_src_lo_mv margin_pcas_lo_mv margin_ncas_lo_mv margin_snk_lo_mv
print margin_src_mid_mv margin_snk_mid_mv
print margin_src_hi_mv margin_pcas_hi_mv margin_ncas_hi_mv margin_snk_hi_mv
print v(vbp) v(vbpc) v(vbnc) v(vbn) v(xmid.fold) v(xmid.sink)

* Measure supply ripple at 1 MHz
ac lin 1 1meg 1meg
let isrc_ripple_na = 1e9*mag(i(v.xmid.vsrc))
let isnk_ripple_na = 1e9*mag(i(v.xmid.vsnk))
let icm_ripple_na = 1e9*mag(i(vicm))
let iref_ripple_na = 1e3*mag(v(iref))
print isrc_ripple_na isnk_ripple_na icm_ripple_na iref_ripple_na

* Repeat with an ideal reference
* Most of the ripple enters through the 1 MOhm of the reference source, because
* the pin follows vdd. This run shows what the block itself adds.
alter rref 1e12
ac lin 1 1meg 1meg
let isrc_ripple_ideal_na = 1e9*mag(i(v.xmid.vsrc))
print isrc_ripple_ideal_na
alter rref 1meg

* Measure idle currents and the vcmi kick
save i(v.xmid.vsrc) i(v.xmid.vsnk) i(vicm) i(vbias) v(vcmi) v(icm)
tran 0.2n 1.1u
meas tran tr_isrc avg i(v.xmid.vsrc) from=0.9u to=0.99u
meas tran tr_isnk avg i(v.xmid.vsnk) from=0.9u to=0.99u
meas tran tr_icm avg i(vicm) from=0.9u to=0.99u
meas tran tr_ibias avg i(vbias) from=0.9u to=0.99u
meas tran tr_vcmi avg v(vcmi) from=0.9u to=0.99u
meas tran tr_vcmi_peak max v(vcmi) from=1u to=1.02u
meas tran tr_vcmi_end find v(vcmi) at=1.02u
meas tran tr_vicm avg v(icm) from=0.9u to=0.99u
let isrc_ua = 1e6*tr_isrc
let isnk_ua = 1e6*tr_isnk
let icm_ua = 1e6*tr_icm
let imbalance_ua = 2*(isrc_ua - isnk_ua) - icm_ua
let idd_bias_ua = 1e6*(tr_ibias - tr_icm)
let vcmi_v = tr_vcmi
let icm_node_v = tr_vicm
let vcmi_kick_mv = 1000*(tr_vcmi_peak - tr_vcmi)
let vcmi_settle_mv = 1000*abs(tr_vcmi_end - tr_vcmi)
print isrc_ua isnk_ua icm_ua imbalance_ua idd_bias_ua
print vcmi_v icm_node_v vcmi_kick_mv vcmi_settle_mv
.endc
.end
