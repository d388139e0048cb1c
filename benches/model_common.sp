incline-hold output common mode in hold and its conversion into differential output, for the model
.include ../spice/ota_core.spice
.include ../spice/incline_hold.spice
.param vdd=1.2
.param level=0.15
.param reference=0.70
.param residue_mode=0

* supply and references
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Iref iref 0 10u
Rref iref 0 1meg
Vvocm vocmsrc 0 {reference}
Rvocm vocmsrc vocm 1k
Vvrefp vrefpsrc 0 0.675
Rvrefp vrefpsrc vrefp 50
Vvrefn vrefnsrc 0 0.525
Rvrefn vrefnsrc vrefn 50

* clock, two periods, then the third hold stretched to 160 ns
* It starts in p1, where every plate is driven, so the operating point has no floating node.
Vclk clksrc 0 pwl(0 {vdd} 41.25n {vdd} 42.25n 0 72.5n 0 73.5n {vdd} 103.75n {vdd} 104.75n 0
+ 135n 0 136n {vdd} 166.25n {vdd} 167.25n 0)
Rclk clksrc clk 50
Vclkload clkloadsrc 0 pwl(0 {vdd} 10n {vdd} 11n 0 41.25n 0 42.25n {vdd} 72.5n {vdd} 73.5n 0 103.75n 0 104.75n {vdd}
+ 135n {vdd} 136n 0 166.25n 0 167.25n {vdd})
Rclkload clkloadsrc clkload 50

* input held at one level, differential
Vinp inpsrc 0 {0.6+level/2}
Vinn innsrc 0 {0.6-level/2}
Rinp inpsrc inp 50
Rinn innsrc inn 50

* stage
Vmdac mdac 0 {vdd*residue_mode}
Xdut vdd 0 inp inn outp outn clk iref vocm mdac vrefp vrefn dhi dlo incline_hold
Cdhi dhi 0 10f
Cdlo dlo 0 10f

* next-stage load on the opposite phase, its outputs returned to 0.70 V
Vsupplyload supplyload 0 {vdd}
Rsupplyload supplyload vddload 1
Xloadclock vddload 0 clkload l1 l1b l1e l1eb l2 l2b clockgen
Vloadcm loadcm 0 0.6
Vloadout loadout 0 0.70
Rloadoutp loadout loadoutp 1k
Rloadoutn loadout loadoutn 1k
Xload vddload 0 outp outn loadxp loadxn loadoutp loadoutn loadcm vrefp vrefn l1 l1b l1e l1eb l2 l2b
+ l1 l1b l2 l2b 0 vddload 0 vddload sampling

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(xdut.p2)
set wr_singlescale
set wr_vecnames

* hold the top of the full scale, with vocm at 0.70 V and 10 mV under it
* Each run ends 160 ns into the stretched hold, whose last 5 ns give the settled common mode
* that the fit takes, so a shorter run would move the model's parameters.
tran 0.05n 330n 0 0.1n
wrdata model_common_top.txt v(outp) v(outn) v(xdut.p2)
alterparam reference=0.69
reset
tran 0.05n 330n 0 0.1n
wrdata model_common_top_shift.txt v(outp) v(outn) v(xdut.p2)

* hold the bottom of the full scale, with vocm at 0.70 V and 10 mV under it
alterparam level=-0.15
alterparam reference=0.70
reset
tran 0.05n 330n 0 0.1n
wrdata model_common_bottom.txt v(outp) v(outn) v(xdut.p2)
alterparam reference=0.69
reset
tran 0.05n 330n 0 0.1n
wrdata model_common_bottom_shift.txt v(outp) v(outn) v(xdut.p2)

* hold the top and bottom of the full scale in residue mode, D = +1 and D = -1
alterparam residue_mode=1
alterparam level=0.15
alterparam reference=0.70
reset
tran 0.05n 330n 0 0.1n
wrdata model_common_plus.txt v(outp) v(outn) v(xdut.p2)
alterparam level=-0.15
reset
tran 0.05n 330n 0 0.1n
wrdata model_common_minus.txt v(outp) v(outn) v(xdut.p2)
.endc
.end
