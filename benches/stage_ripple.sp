incline-hold supply ripple rejection
.include ../spice/ota_core.spice
.include ../spice/incline_hold.spice
.param vdd=1.2
.param level=0

* supply with 20 mV peak at 1 MHz, and references
* The references come from the ADC's own generator, so they stay clean.
Vsupply supply 0 sin({vdd} 20m 1meg)
Rsupply supply vdd 1
Iref iref 0 10u
Rref iref 0 1meg
Vvocm vocmsrc 0 0.70
Rvocm vocmsrc vocm 1k
Vvrefp vrefpsrc 0 0.675
Rvrefp vrefpsrc vrefp 50
Vvrefn vrefnsrc 0 0.525
Rvrefn vrefnsrc vrefn 50

* clock, p1 while high
* It starts in p1, where every plate is driven, so the operating point has no floating node.
Vclk clksrc 0 pulse({vdd} 0 41.25n 1n 1n 30.25n 62.5n)
Rclk clksrc clk 50

* input held at one level, differential, reached 5 ns into the first sampling phase
* Every level starts from the mid-scale operating point: at the top of the full scale the
* operating point of ss_cold mismatch sample 6 did not converge.
Vinp inpsrc 0 pwl(0 0.6 5n {0.6+level/2})
Vinn innsrc 0 pwl(0 0.6 5n {0.6-level/2})
Rinp inpsrc inp 50
Rinn innsrc inn 50

* stage
Xdut vdd 0 inp inn outp outn clk iref vocm 0 vrefp vrefn dhi dlo incline_hold
Cdhi dhi 0 10f
Cdlo dlo 0 10f

* next-stage load on the opposite phase, on the rippled stage supply
Vclkload clkloadsrc 0 pulse({vdd} 0 10n 1n 1n 30.25n 62.5n)
Rclkload clkloadsrc clkload 50
Xloadclock vdd 0 clkload l1 l1b l1e l1eb l2 l2b clockgen
Vloadcm loadcm 0 0.6
Vloadout loadout 0 0.70
Rloadoutp loadout loadoutp 1k
Rloadoutn loadout loadoutn 1k
Xload vdd 0 outp outn loadxp loadxn loadoutp loadoutn loadcm vrefp vrefn l1 l1b l1e l1eb l2 l2b
+ l1 l1b l2 l2b 0 vdd 0 vdd sampling

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(xdut.p2)
set wr_singlescale
set wr_vecnames

* Each level runs two clock periods to settle and then exactly one ripple period, which the fit takes.
* The 16th hold sample of that period falls at 1.07 us.
* The step stays at most 0.25 ns: at 0.5 ns two of ten tt mismatch samples stopped on a timestep too small.

* hold mid-scale
tran 0.1n 1.08u 0 0.25n
wrdata stage_ripple_mid.txt v(outp) v(outn) v(xdut.p2)

* hold the top of the full scale
alterparam level=0.15
reset
tran 0.1n 1.08u 0 0.25n
wrdata stage_ripple_top.txt v(outp) v(outn) v(xdut.p2)

* hold the bottom of the full scale
alterparam level=-0.15
reset
tran 0.1n 1.08u 0 0.25n
wrdata stage_ripple_bottom.txt v(outp) v(outn) v(xdut.p2)
.endc
.end
