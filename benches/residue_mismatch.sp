incline-hold residue error under mismatch, short staircase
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

* input staircase
* Twelve levels from -0.15 to 0.15 V, one clock period each and changed in mid-hold: both
* ends of the full scale, where the residue is largest, and levels 7.5 to 12.5 mV to each
* side of both thresholds, where a threshold moved by mismatch may pick either code. Each
* hold is judged against the code that the stage decided, so a moved threshold is no error.
Vinp inpsrc 0 pwl(0 0.5250 180.5n 0.5250 181.5n 0.5400 243.0n 0.5400 244.0n 0.5600
+ 305.5n 0.5600 306.5n 0.5750 368.0n 0.5750 369.0n 0.5850 430.5n 0.5850 431.5n 0.5950
+ 493.0n 0.5950 494.0n 0.6050 555.5n 0.6050 556.5n 0.6150 618.0n 0.6150 619.0n 0.6250
+ 680.5n 0.6250 681.5n 0.6400 743.0n 0.6400 744.0n 0.6600 805.5n 0.6600 806.5n 0.6750
+ )
Vinn innsrc 0 pwl(0 0.6750 180.5n 0.6750 181.5n 0.6600 243.0n 0.6600 244.0n 0.6400
+ 305.5n 0.6400 306.5n 0.6250 368.0n 0.6250 369.0n 0.6150 430.5n 0.6150 431.5n 0.6050
+ 493.0n 0.6050 494.0n 0.5950 555.5n 0.5950 556.5n 0.5850 618.0n 0.5850 619.0n 0.5750
+ 680.5n 0.5750 681.5n 0.5600 743.0n 0.5600 744.0n 0.5400 805.5n 0.5400 806.5n 0.5250
+ )
Rinp inpsrc inp 50
Rinn innsrc inn 50

* stage in residue mode
Xdut vdd 0 inp inn outp outn clk iref vocm mdac vrefp vrefn dhi dlo incline_hold
Cdhi dhi 0 10f
Cdlo dlo 0 10f

* next-stage load on the opposite phase
Vsupplyload supplyload 0 {vdd}
Rsupplyload supplyload vddload 1
Vclkload clkloadsrc 0 pulse({vdd} 0 10n 1n 1n 30.25n 62.5n)
Rclkload clkloadsrc clkload 50
Xloadclock vddload 0 clkload l1 l1b l1e l1eb l2 l2b clockgen
Xresidue residuep residuen residue_transfer
Rloadoutp residuep loadoutp 1k
Rloadoutn residuen loadoutn 1k
Xload vddload 0 outp outn loadxp loadxn loadoutp loadoutn vrefp vrefn l1 l1b l1e l1eb l2 l2b
+ l1 l1b l2 l2b 0 vddload 0 vddload sampling

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.p2) i(vsupply) v(dhi) v(dlo)
set wr_singlescale
set wr_vecnames

* run the staircase
tran 0.1n 900n 0 0.2n
wrdata residue_mismatch.txt v(inp) v(inn) v(outp) v(outn) v(xdut.p2) i(vsupply) v(dhi) v(dlo)
.endc
.end
