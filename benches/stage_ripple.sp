incline-hold supply ripple rejection
.include ../spice/ota_core.spice
.include ../spice/incline_hold.spice
.param vdd=1.2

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

* input stepping through mid-scale, the top and the bottom of the full scale, one level a period
* The levels take turns from hold 1 on, so each ripple period carries every level and one
* transient serves all three. Every hold starts from a shorted output, and each level always
* follows the same one, so what a hold keeps of the last one stays in the fit's offset. The run
* starts at mid-scale, because at the top of the full scale the operating point of ss_cold
* mismatch sample 6 did not converge.
Vinmid inmid 0 0.6
Vintopp intopp inmid pulse(0 0.075 119.5n 1n 1n 61.5n 187.5n)
Vinp inpsrc intopp pulse(0 -0.075 182n 1n 1n 61.5n 187.5n)
Vintopn intopn inmid pulse(0 -0.075 119.5n 1n 1n 61.5n 187.5n)
Vinn innsrc intopn pulse(0 0.075 182n 1n 1n 61.5n 187.5n)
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
save v(inp) v(inn) v(outp) v(outn) v(xdut.p2)
set wr_singlescale
set wr_vecnames

* run two clock periods to settle and then exactly two ripple periods, which the fit takes
* Two ripple periods give each level 10 or 11 holds spread over the ripple's phase.
* The step stays at most 0.25 ns: at 0.5 ns two of ten tt mismatch samples stopped on a timestep too small.
tran 0.1n 2.08u 0 0.25n
wrdata stage_ripple.txt v(inp) v(inn) v(outp) v(outn) v(xdut.p2)
.endc
.end
