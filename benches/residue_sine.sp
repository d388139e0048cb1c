incline-hold residue of a full-scale sine near Nyquist
.include ../spice/ota_core.spice
.include ../spice/incline_hold.spice
.include residue_load.inc
.param vdd=1.2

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
Vmdac mdac 0 {vdd}

* clock, p1 while high
Vclk clksrc 0 pulse({vdd} 0 41.25n 1n 1n 30.25n 62.5n)
Rclk clksrc clk 50

* input sine, 0.15 V peak differential at 19/40 of the clock
* A sample on a peak holds a residue of exactly Vref, so no sample may sit on one. The
* samples fall 9 degrees apart on the sine, and the sampling instant moves by 2.9 degrees
* between the corners (fitted from the held residues). This phase keeps the nearest sample
* at least 3 degrees off every peak at every corner, where the ideal residue is 99.73 % of Vref.
Vinp inpsrc 0 sin(0.6 0.075 7.6meg 0 0 -19.6)
Vinn innsrc 0 sin(0.6 -0.075 7.6meg 0 0 -19.6)
Rinp inpsrc inp 50
Rinn innsrc inn 50

* stage in residue mode
Xdut vdd 0 inp inn outp outn clk iref vocm mdac vrefp vrefn dhi dlo incline_hold
Cdhi dhi 0 10f
Cdlo dlo 0 10f

* next-stage load on the stage's phases, swapped
* A pipeline's next stage samples in this stage's hold on the same clock lines, so the load's switches
* hang on this stage's phases, p2 also standing in for the early phase that the stage does not make.
Vsupplyload supplyload 0 {vdd}
Rsupplyload supplyload vddload 1
Vloadcm loadcm 0 0.6
Xresidue residuep residuen residue_transfer
Rloadoutp residuep loadoutp 1k
Rloadoutn residuen loadoutn 1k
Xload vddload 0 outp outn loadxp loadxn loadoutp loadoutn loadcm vrefp vrefn xdut.p2 xdut.p2b xdut.p2 xdut.p2b xdut.p1 xdut.p1b
+ xdut.p2 xdut.p2b xdut.p1 xdut.p1b 0 vddload 0 vddload sampling
* The stage starts in p1, so the load starts in hold with its plates floating, and the operating
* point only converges with them held at a level.
.ic v(loadxp)=0.6 v(loadxn)=0.6 v(xload.bsp)=0.6 v(xload.bsn)=0.6 v(xload.compp)=0 v(xload.compn)=0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.p2) i(vsupply) v(dhi) v(dlo)
set wr_singlescale
set wr_vecnames

* run two warm-up periods and forty samples
tran 0.1n 2640n 0 0.2n
wrdata residue_sine.txt v(inp) v(inn) v(outp) v(outn) v(xdut.p2) i(vsupply) v(dhi) v(dlo)
.endc
.end
