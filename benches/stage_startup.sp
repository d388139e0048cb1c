incline-hold start-up from a supply ramp
.include ../spice/ota_core.spice
.include ../spice/incline_hold.spice
.param vdd=1.2

* supply ramped from zero in 1 us, reference current with it
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1
Iref iref 0 pwl(0 0 1u 10u)
Rref iref 0 1meg
Vvocm vocmsrc 0 0.70
Rvocm vocmsrc vocm 1k
Vvrefp vrefpsrc 0 0.675
Rvrefp vrefpsrc vrefp 50
Vvrefn vrefnsrc 0 0.525
Rvrefn vrefnsrc vrefn 50

* clock running from the start
Vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Rclk clksrc clk 50

* input held at 0.1 V differential
Vinp inpsrc 0 0.65
Vinn innsrc 0 0.55
Rinp inpsrc inp 50
Rinn innsrc inn 50

* stage
Xdut vdd 0 inp inn outp outn clk iref vocm 0 vrefp vrefn dhi dlo incline_hold
Cdhi dhi 0 10f
Cdlo dlo 0 10f

* next-stage load on the opposite phase
Vsupplyload supplyload 0 {vdd}
Rsupplyload supplyload vddload 1
Vclkload clkloadsrc 0 pulse({vdd} 0 10n 1n 1n 30.25n 62.5n)
Rclkload clkloadsrc clkload 50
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
save v(inp) v(inn) v(outp) v(outn) v(xdut.p2)
* run 0.5 us past the 3 us limit, so that a hold that falls out of limits again late is seen
tran 0.1n 3.5u 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata stage_startup.txt v(inp) v(inn) v(outp) v(outn) v(xdut.p2)
.endc
.end
