* incline-hold on the full-scale staircase, with the next stage as its load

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

* clock, p1 while high
* It starts in p1, where every plate is driven, so the operating point has no floating node.
Vclk clksrc 0 pulse({vdd} 0 41.25n 1n 1n 30.25n 62.5n)
Rclk clksrc clk 50

* input staircase, 8 levels from -0.15 to 0.15 V, changed in mid-hold
Vinp inpsrc 0 pwl(0 0.525 181.5n 0.525 182.5n 0.546429 306.5n 0.546429 307.5n 0.567857
+ 431.5n 0.567857 432.5n 0.589286 556.5n 0.589286 557.5n 0.610714 681.5n 0.610714 682.5n 0.632143
+ 806.5n 0.632143 807.5n 0.653571 931.5n 0.653571 932.5n 0.675)
Vinn innsrc 0 pwl(0 0.675 181.5n 0.675 182.5n 0.653571 306.5n 0.653571 307.5n 0.632143
+ 431.5n 0.632143 432.5n 0.610714 556.5n 0.610714 557.5n 0.589286 681.5n 0.589286 682.5n 0.567857
+ 806.5n 0.567857 807.5n 0.546429 931.5n 0.546429 932.5n 0.525)
Rinp inpsrc inp 50
Rinn innsrc inn 50

* stage
Xdut vdd 0 inp inn outp outn clk iref vocm 0 vrefp vrefn dhi dlo incline_hold
Cdhi dhi 0 10f
Cdlo dlo 0 10f

* next-stage load on the opposite phase
* It has its own supply and clock generator, so the stage's supply current stays its own.
Vsupplyload supplyload 0 {vdd}
Rsupplyload supplyload vddload 1
Vclkload clkloadsrc 0 pulse({vdd} 0 10n 1n 1n 30.25n 62.5n)
Rclkload clkloadsrc clkload 50
Xloadclock vddload 0 clkload l1 l1b l1e l1eb l2 l2b clockgen
Vloadcm loadcm 0 0.6

* next-stage residue, seeded pseudo-random levels, new each time the load enters its hold
* residue_sign=-1 inverts every level, so two runs differ only in the residue that the load's Cf plates bring back.
Xresidue residuep residuen residue_transfer sign={residue_sign}
Rloadoutp residuep loadoutp 1k
Rloadoutn residuen loadoutn 1k
Xload vddload 0 outp outn loadxp loadxn loadoutp loadoutn loadcm vrefp vrefn l1 l1b l1e l1eb l2 l2b
+ l1 l1b l2 l2b 0 vddload 0 vddload sampling
