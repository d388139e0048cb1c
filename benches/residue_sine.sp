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

* input sine, 0.15 V peak differential, 1/3600 of the clock below 8 MHz
* Each sample lands 180 - 0.1 degrees of the sine after the one before, so the samples
* alternate in sign and their magnitude walks 0.25 mV a sample, 0.5 mV between the samples
* at one threshold, at 7.3 mV/ns, outward (the input moving away from zero at each instant).
* The phase puts the first measured sample (the third falling edge of p1e, 167.2 ns) at
* 51.6 mV and the last at 22.8 mV at tt. p1e falls 0.27 ns apart over the corners, which
* moves the walk by 2 mV, so it covers 37.5 +- 13.2 mV or more at every corner and brackets
* any threshold that meets its row. No sample sits near a peak.
Vinp inpsrc 0 sin(0.6 0.075 7.99555556meg 0 0 -101.20)
Vinn innsrc 0 sin(0.6 -0.075 7.99555556meg 0 0 -101.20)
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
Vloadcm loadcm 0 0.6
Xresidue residuep residuen residue_transfer
Rloadoutp residuep loadoutp 1k
Rloadoutn residuen loadoutn 1k
Xload vddload 0 outp outn loadxp loadxn loadoutp loadoutn loadcm vrefp vrefn l1 l1b l1e l1eb l2 l2b
+ l1 l1b l2 l2b 0 vddload 0 vddload sampling

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.p2) v(xdut.p1e) v(dhi) v(dlo)
set wr_singlescale
set wr_vecnames

* run two warm-up periods and the 115 samples of the walk
* The walk sets the length, and the last hold instant is 7322.1 ns at ss_hot.
tran 0.1n 7325n 0 0.2n
wrdata residue_sine.txt v(inp) v(inn) v(outp) v(outn) v(xdut.p2) v(xdut.p1e) v(dhi) v(dlo)
.endc
.end
