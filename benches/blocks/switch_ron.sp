switch_ron
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include $ROOT/spice/sampling.spice
.include $ROOT/spice/bias.spice

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0

* Input switch at its own input level
* Each switch sees 10 mV across, centred on the level under test, and its current is read from a 0 V source.
vin input 0 0.6
vinhigh inhigh input 5m
vinlow inlow input -5m
vinsense inhigh inline 0
Xinput inline inlow vdd vss vdd vss sampling_switch_input

* Top-plate switch at the bias block's own vcmi
* A buffer copies vcmi so that the test current does not load the bias.
iref iref 0 10u
rref iref 0 1meg
Xbias vdd vss iref vbn vbp vbpc vfold vcmi icm bias
ebuffer vcmicopy 0 vcmi 0 1
vtophigh tophigh vcmicopy 5m
vtoplow toplow vcmicopy -5m
vtopsense tophigh topline 0
Xtop topline toplow vdd vss vdd vss sampling_switch_top

* Hold switch at 0.70 V, then over the hold range
* The shorted Cs plates settle near 0.63 V, below the 0.70 V point, so the sweep covers 0.55 to 0.85 V.
vhold hold 0 0.7
vholdhigh holdhigh hold 5m
vholdlow holdlow hold -5m
vholdsense holdhigh holdline 0
Xhold holdline holdlow vdd vss vdd vss sampling_switch_hold

* Reference switches at vrefn and vrefp
vreflow reflow 0 0.525
vreflowhigh reflowhigh reflow 5m
vreflowlow reflowlow reflow -5m
vreflowsense reflowhigh reflowline 0
Xreflow reflowline reflowlow vdd vss vdd vss sampling_switch_reference
vrefhigh refhigh 0 0.675
vrefhighhigh refhighhigh refhigh 5m
vrefhighlow refhighlow refhigh -5m
vrefhighsense refhighhigh refhighline 0
Xrefhigh refhighline refhighlow vdd vss vdd vss sampling_switch_reference

* Reset switch at 0.70 V
vresethigh resethigh 0 0.705
vresetlow resetlow 0 0.695
vresetsense resethigh resetline 0
Xreset resetline resetlow vdd vss vdd vss sampling_switch_reset

.control
set num_threads=1

* Sweep the input level
echo "switch_ron: sweeping the input level"
dc vin 0.525 0.675 0.025
let ron_input = 0.01 / i(vinsense) / 1000
let ron_top = 0.01 / i(vtopsense) / 1000
let ron_series = ron_input + ron_top
let ron_hold = 0.01 / i(vholdsense) / 1000
let ron_reset = 0.01 / i(vresetsense) / 1000
let ron_ref_low = 0.01 / i(vreflowsense) / 1000
let ron_ref_high = 0.01 / i(vrefhighsense) / 1000
if length(ron_series) <> 7
  echo "switch_ron: input sweep incomplete"
  quit 1
end

* Sweep the hold level
echo "switch_ron: sweeping the hold level"
dc vhold 0.55 0.85 0.01
let ron_hold_range = 0.01 / i(vholdsense) / 1000
if length(ron_hold_range) <> 31
  echo "switch_ron: hold sweep incomplete"
  quit 1
end
let ron_hold_max = vecmax(ron_hold_range)

* Report the figures
let ron_series_0p525 = dc1.ron_series[0]
let ron_series_0p6 = dc1.ron_series[3]
let ron_series_0p675 = dc1.ron_series[6]
let ron_series_max = vecmax(dc1.ron_series)
let ron_top_at_vcmi = dc1.ron_top[0]
let vcmi_level = dc1.vcmi[0]
let ron_hold_0p7 = dc1.ron_hold[0]
let ron_reset_0p7 = dc1.ron_reset[0]
let ron_ref_0p525 = dc1.ron_ref_low[0]
let ron_ref_0p675 = dc1.ron_ref_high[0]
let ron_ref_max = ron_ref_0p525
if ron_ref_0p675 > ron_ref_max
  let ron_ref_max = ron_ref_0p675
end
echo "switch_ron: input switch plus top-plate switch, top plate at vcmi"
echo ron_series_0p525_kohm = $&ron_series_0p525
echo ron_series_0p6_kohm = $&ron_series_0p6
echo ron_series_0p675_kohm = $&ron_series_0p675
echo ron_series_max_kohm = $&ron_series_max
echo ron_top_kohm = $&ron_top_at_vcmi
echo vcmi_v = $&vcmi_level
echo ron_hold_kohm = $&ron_hold_0p7
echo ron_hold_max_kohm = $&ron_hold_max
echo ron_reset_kohm = $&ron_reset_0p7
echo ron_ref_0p525_kohm = $&ron_ref_0p525
echo ron_ref_0p675_kohm = $&ron_ref_0p675
echo ron_ref_max_kohm = $&ron_ref_max
.endc

.end
