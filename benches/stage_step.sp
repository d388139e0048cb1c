incline-hold full-scale step settling
.include ../spice/ota_core.spice
.include ../spice/incline_hold.spice
.include residue_load.inc
.param vdd=1.2
.param step_sign=1
.param input_common=0.6
.param residue_mode=0
.param model_runs=0
.csparam model_runs={model_runs}

* supply and references
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Iref iref 0 10u
Rref iref 0 1meg
Vvocm vocmsrc 0 0.70
Rvocm vocmsrc vocm 1k
Vvrefp vrefpsrc 0 0.675
Rvrefp vrefpsrc vrefp 50
Vvrefn vrefnsrc 0 0.525
Rvrefn vrefnsrc vrefn 50

* mode, gain of two unless residue_mode=1
Vmdac mdac 0 {vdd*residue_mode}

* clock, three periods, then the last hold stretched to 500 ns
* It starts in p1, where every plate is driven, so the operating point has no floating node.
Vclk clksrc 0 pwl(0 {vdd} 41.25n {vdd} 42.25n 0 72.5n 0 73.5n {vdd} 103.75n {vdd} 104.75n 0
+ 135n 0 136n {vdd} 166.25n {vdd} 167.25n 0)
Rclk clksrc clk 50
Vclkload clkloadsrc 0 pwl(0 {vdd} 10n {vdd} 11n 0 41.25n 0 42.25n {vdd} 72.5n {vdd} 73.5n 0 103.75n 0 104.75n {vdd}
+ 135n {vdd} 136n 0 166.25n 0 167.25n {vdd})
Rclkload clkloadsrc clkload 50

* input full-scale step in the second hold, negative to positive for step_sign=1
Vinp inpsrc 0 pwl(0 {input_common-step_sign*0.075} 119n {input_common-step_sign*0.075} 120n {input_common+step_sign*0.075})
Vinn innsrc 0 pwl(0 {input_common+step_sign*0.075} 119n {input_common+step_sign*0.075} 120n {input_common-step_sign*0.075})
Rinp inpsrc inp 50
Rinn innsrc inn 50

* stage
Xdut vdd 0 inp inn outp outn clk iref vocm mdac vrefp vrefn dhi dlo incline_hold
Cdhi dhi 0 10f
Cdlo dlo 0 10f

* next-stage load on the opposite phase
Vsupplyload supplyload 0 {vdd}
Rsupplyload supplyload vddload 1
Xloadclock vddload 0 clkload l1 l1b l1e l1eb l2 l2b clockgen
Vloadcm loadcm 0 0.6
Xload vddload 0 outp outn loadxp loadxn loadoutp loadoutn loadcm vrefp vrefn l1 l1b l1e l1eb l2 l2b
+ l1 l1b l2 l2b 0 vddload 0 vddload sampling

* next-stage residue, seeded pseudo-random levels, new each time the load enters its hold
* The levels stop before the stretched hold, where the load tracks the stage.
Xresidue residuep residuen residue_step
Rloadoutp residuep loadoutp 1k
Rloadoutn residuen loadoutn 1k

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.p2) v(dhi) v(dlo)
set wr_singlescale
set wr_vecnames

* step up at 0.6 V input common mode
* Each run ends 500 ns into the stretched hold, whose end is the final value that the 28 ns
* sample is judged against, so a shorter run would move the figure.
tran 0.05n 670n 0 0.1n
wrdata stage_step.txt v(outp) v(outn) v(xdut.p2) v(inp) v(inn)

* stop after the first step for the model, which compares only that one
if model_runs = 0

* step down at 0.6 V
alterparam step_sign=-1
reset
tran 0.05n 670n 0 0.1n
wrdata stage_step_down.txt v(outp) v(outn) v(xdut.p2) v(inp) v(inn)

* step up at 0.55 and 0.65 V input common mode
alterparam step_sign=1
alterparam input_common=0.55
reset
tran 0.05n 670n 0 0.1n
wrdata stage_step_low.txt v(outp) v(outn) v(xdut.p2) v(inp) v(inn)
alterparam input_common=0.65
reset
tran 0.05n 670n 0 0.1n
wrdata stage_step_high.txt v(outp) v(outn) v(xdut.p2) v(inp) v(inn)

* step up at 0.6 V in residue mode, from D = -1 to D = +1
alterparam input_common=0.6
alterparam residue_mode=1
reset
tran 0.05n 670n 0 0.1n
wrdata stage_step_plus.txt v(outp) v(outn) v(xdut.p2) v(inp) v(inn) v(dhi) v(dlo)
end
.endc
.end
