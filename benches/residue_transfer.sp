incline-hold residue transfer over a full-scale staircase
.include ../spice/ota_core.spice
.include ../spice/incline_hold.spice
.include residue_load.inc
.param vdd=1.2
.param high_below=0.0375 high_above=0.0376 low_below=-0.0376 low_above=-0.0375
.param clock_start=11.25n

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
* The threshold search starts its first hold 30 ns early to keep each trial short.
Vclk clksrc 0 pulse({vdd} 0 {clock_start} 1n 1n 30.25n 62.5n)
Rclk clksrc clk 50

* input staircase
* Sixteen levels from -0.15 to 0.15 V, then one level on each side of each threshold
* that the search below finds, one clock period each and changed in mid-hold.
Vstairp inpstair 0 pwl(0 0.5250 180.5n 0.5250 181.5n 0.5350 243.0n 0.5350
+ 244.0n 0.5450 305.5n 0.5450 306.5n 0.5550 368.0n 0.5550
+ 369.0n 0.5650 430.5n 0.5650 431.5n 0.5750 493.0n 0.5750
+ 494.0n 0.5850 555.5n 0.5850 556.5n 0.5950 618.0n 0.5950
+ 619.0n 0.6050 680.5n 0.6050 681.5n 0.6150 743.0n 0.6150
+ 744.0n 0.6250 805.5n 0.6250 806.5n 0.6350 868.0n 0.6350
+ 869.0n 0.6450 930.5n 0.6450 931.5n 0.6550 993.0n 0.6550
+ 994.0n 0.6650 1055.5n 0.6650 1056.5n 0.6750 1118.0n 0.6750
+ 1119.0n {0.6+high_below/2} 1180.5n {0.6+high_below/2} 1181.5n {0.6+high_above/2} 1243.0n {0.6+high_above/2}
+ 1244.0n {0.6+low_below/2} 1305.5n {0.6+low_below/2} 1306.5n {0.6+low_above/2}
+ )
Vstairn innstair 0 pwl(0 0.6750 180.5n 0.6750 181.5n 0.6650 243.0n 0.6650
+ 244.0n 0.6550 305.5n 0.6550 306.5n 0.6450 368.0n 0.6450
+ 369.0n 0.6350 430.5n 0.6350 431.5n 0.6250 493.0n 0.6250
+ 494.0n 0.6150 555.5n 0.6150 556.5n 0.6050 618.0n 0.6050
+ 619.0n 0.5950 680.5n 0.5950 681.5n 0.5850 743.0n 0.5850
+ 744.0n 0.5750 805.5n 0.5750 806.5n 0.5650 868.0n 0.5650
+ 869.0n 0.5550 930.5n 0.5550 931.5n 0.5450 993.0n 0.5450
+ 994.0n 0.5350 1055.5n 0.5350 1056.5n 0.5250 1118.0n 0.5250
+ 1119.0n {0.6-high_below/2} 1180.5n {0.6-high_below/2} 1181.5n {0.6-high_above/2} 1243.0n {0.6-high_above/2}
+ 1244.0n {0.6-low_below/2} 1305.5n {0.6-low_below/2} 1306.5n {0.6-low_above/2}
+ )
Vsearchp inpsrc inpstair dc 0
Vsearchn innsrc innstair dc 0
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

* search the high threshold
* Each trial holds a differential level from the start and reads the code 20 ns in,
* inside the first hold. Nine halvings of 40 mV leave both ends within 0.08 mV of the
* threshold. The staircase sits at -0.15 V meanwhile, so the search source adds 0.15 V.
set below = 0.0175
set above = 0.0575
repeat 9
  let middle = ($below + $above)/2
  let half = (middle + 0.15)/2
  let opposite = -half
  alter vsearchp dc = $&half
  alter vsearchn dc = $&opposite
  set middle = "$&middle"
  tran 0.1n 20n 0 0.2n
  let decided = v(dhi)[length(v(dhi))-1]
  if decided > 0.55
    set above = $middle
  else
    set below = $middle
  end
  destroy all
end
set high_below = $below
set high_above = $above

* search the low threshold
set below = -0.0575
set above = -0.0175
repeat 9
  let middle = ($below + $above)/2
  let half = (middle + 0.15)/2
  let opposite = -half
  alter vsearchp dc = $&half
  alter vsearchn dc = $&opposite
  set middle = "$&middle"
  tran 0.1n 20n 0 0.2n
  let decided = v(dlo)[length(v(dlo))-1]
  if decided > 0.55
    set above = $middle
  else
    set below = $middle
  end
  destroy all
end
set low_below = $below
set low_above = $above

* print the thresholds and whether each search saw both codes
* A search that never changed its code ends on the edge of its range.
let threshold_high_mv = 500*($high_below + $high_above)
let threshold_low_mv = 500*($low_below + $low_above)
let threshold_edges = ($high_below lt 0.0176) + ($high_above gt 0.0574) + ($low_below lt -0.0574) + ($low_above gt -0.0176)
print threshold_high_mv threshold_low_mv threshold_edges

* run the staircase with the levels around each threshold
alterparam high_below = $high_below
alterparam high_above = $high_above
alterparam low_below = $low_below
alterparam low_above = $low_above
alterparam clock_start = 41.25n
reset
tran 0.1n 1400n 0 0.2n
wrdata residue_transfer.txt v(inp) v(inn) v(outp) v(outn) v(xdut.p2) i(vsupply) v(dhi) v(dlo)
.endc
.end
