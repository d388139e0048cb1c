* incline-hold built from its blocks, core and loop break left to the deck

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

* clock held after one sampling phase, in hold unless sample_phase=1
Vclk clksrc 0 pwl(0 {vdd*sample_phase} 10n {vdd*sample_phase} 11n {vdd} 41.25n {vdd} 42.25n {vdd*sample_phase})
Rclk clksrc clk 50
Vclkload clkloadsrc 0 pwl(0 {vdd*(1-sample_phase)} 10n {vdd*(1-sample_phase)} 11n 0 41.25n 0 42.25n {vdd*(1-sample_phase)})
Rclkload clkloadsrc clkload 50

* inputs held at mid-scale, or at 0.1 V differential for D = +1
Vinp inpsrc 0 {0.6+0.05*residue_state}
Vinn innsrc 0 {0.6-0.05*residue_state}
Rinp inpsrc inp 50
Rinn innsrc inn 50

* stage blocks
Xclock vdd 0 clk p1 p1b p1e p1eb p2 p2b clockgen
Xbias vdd 0 iref vbn vbp vbpc vfold vcmi icm bias

* sampling network in the hold state of one code
* The sub-converter is left out, so its enables are tied to the clock as a decision leaves them.
.if (residue_state == 1)
Xsample vdd 0 inp inn xp xn outp outn vcmi vrefp vrefn p1 p1b p1e p1eb p2 p2b
+ p1 p1b 0 vdd p2 p2b 0 vdd sampling
.else
Xsample vdd 0 inp inn xp xn outp outn vcmi vrefp vrefn p1 p1b p1e p1eb p2 p2b
+ p1 p1b p2 p2b 0 vdd 0 vdd sampling
.endif

* clock wire loads
Cwp1 p1 0 10f
Cwp1b p1b 0 10f
Cwp1e p1e 0 10f
Cwp1eb p1eb 0 10f
Cwp2 p2 0 10f
Cwp2b p2b 0 10f

* hold levels fed through 1 GOhm
* The nodes touch only capacitors and open switches in hold, so .op alone cannot find them.
* For D = +1 the Cs plates are driven from the references and their feed only sees that.
* A 1 TOhm feed lost to device leakage (xp sat 0.16 V below its hold level). 1 GOhm puts
* its pole near 0.5 kHz, far below the analysis band, and the .control block corrects the
* feed levels for the leakage that is left.
Vfeedxp feedxp 0 0.6
Rfeedxp feedxp xp 1G
Vfeedxn feedxn 0 0.6
Rfeedxn feedxn xn 1G
Vfeedbottom feedbottom 0 0.6
Rfeedbottom feedbottom xsample.bsp 1G

* next-stage load on the opposite phase
Vsupplyload supplyload 0 {vdd}
Rsupplyload supplyload vddload 1
Xloadclock vddload 0 clkload l1 l1b l1e l1eb l2 l2b clockgen
Vloadcm loadcm 0 0.6
Vloadout loadout 0 0.70
Rloadoutp loadout loadoutp 1k
Rloadoutn loadout loadoutn 1k
Xload vddload 0 outp outn loadxp loadxn loadoutp loadoutn loadcm vrefp vrefn l1 l1b l1e l1eb l2 l2b
+ l1 l1b l2 l2b 0 vddload 0 vddload sampling
