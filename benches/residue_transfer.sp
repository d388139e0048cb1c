incline-hold residue transfer over a staircase and both running thresholds
.include ../spice/ota_core.spice
.include ../spice/incline_hold.spice
.include residue_load.inc
.param vdd=1.2
.csparam vdd={vdd}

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
* Its first hold starts 31.25 ns after the next-stage load's, so the load holds in this stage's p1.
Vclk clksrc 0 pulse({vdd} 0 41.25n 1n 1n 30.25n 62.5n)
Rclk clksrc clk 50

* input level
* The control script alters vlevel in mid-hold, for the next sample. A 2 ns filter turns
* each change into a smooth edge instead of a jump between two time points, and settles it
* to far below a microvolt in the 45 ns before p1e falls.
Vlevel level 0 dc -0.15
Rlevel level smooth 1k
Clevel smooth 0 2p
Vcommon common 0 0.6
Einp inpsrc common smooth 0 0.5
Einn innsrc common smooth 0 -0.5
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
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(inp) v(inn) v(outp) v(outn) v(xdut.p2) i(vsupply) v(dhi) v(dlo) v(xdut.p1) v(xdut.p1e) v(xdut.xsubadc.readyplus) v(xdut.xsubadc.readyzero) v(xdut.xsubadc.readyminus)

* list the staircase in V of differential input
* Every level lies more than 15 mV from both ideal thresholds, so row code_errors judges
* each one: D = 0 at 0 and +-20 mV, and each outer code just beyond its band at +-55 mV.
* The list is given in mV above -150 mV, because compose reads "0 -1" as one entry.
compose staircase values 0 20 40 60 80 95 130 150 170 205 220 240 260 280 300
let staircase = 1e-3*staircase - 0.15

* size the run
* Each threshold is halved 12 times from +-5 mV around its ideal value in the running stage,
* which leaves a bracket of 2.4 uV. A hold decides within 0.3 ns of p2 only within about
* 50 uV of its threshold at tt. Each trial follows the one before it: two holds at 0 V ahead
* of every trial moved the threshold found at tt by 24 uV, so the last trials, a few uV
* apart, see the same threshold to far below a microvolt.
let half = vdd/2
let trials = 12
let span = 5e-3
let period = 62.5n
let first = 57.25n
let holds = 2 + length(staircase) + 2*(trials + 1)
let finish = first + period*(holds - 1) + 30n
let found = vector(2)
let edges = 0
let hold = 0
let level = staircase[0]
let next = first
let index = 0
let kind = 0
let ideal = 0
let low = 0
let high = 0
let havelow = 0
let havehigh = 0
let trial = 0
let decided = 0
let shown = 0

* run to the middle of the first hold
* One transient runs the staircase and both searches, so a trial costs one period and no
* operating point. It stops in mid-hold, once the hold's code is on dhi and dlo, sets the
* level of the next sample and resumes to the middle of the next hold.
stop when time > $&next
tran 0.1n $&finish 0 0.2n

* hold two warm-up periods, then the staircase
let index = -1
while index < length(staircase)
  if index >= 0
    let level = staircase[index]
  end
  alter vlevel dc = $&level
  let hold = hold + 1
  let next = first + period*hold
  delete all
  stop when time > $&next
  resume
  let index = index + 1
end
echo "residue_transfer: staircase done after $&hold holds"

* search each threshold by halving, then hold 1 mV outside it
let kind = 0
while kind < 2
  let ideal = 0.0375 - 0.075*kind
  let low = ideal - span
  let high = ideal + span
  let havelow = 0
  let havehigh = 0
  let trial = 0
  while trial <= trials
    if trial < trials
      let level = (low + high)/2
    else
      let level = (low + high)/2 + 1e-3*(1 - 2*kind)
    end
    alter vlevel dc = $&level
    let hold = hold + 1
    let next = first + period*hold
    delete all
    stop when time > $&next
    resume
    if trial < trials
      let decided = v(dhi)[length(v(dhi)) - 1]*(1 - kind) + v(dlo)[length(v(dlo)) - 1]*kind
      if decided > half
        let high = level
        let havehigh = 1
      else
        let low = level
        let havelow = 1
      end
    end
    let trial = trial + 1
  end
  let found[kind] = (low + high)/2
  let edges = edges + 2 - havelow - havehigh
  let shown = 1000*found[kind]
  echo "residue_transfer: threshold $&kind at $&shown mV after $&hold holds"
  let kind = kind + 1
end

* finish the last hold
delete all
resume

* print the thresholds and whether each search saw both codes
* A search that never changed its code ends on the edge of its range.
let threshold_high_mv = 1000*found[0]
let threshold_low_mv = 1000*found[1]
let threshold_edges = edges
print threshold_high_mv threshold_low_mv threshold_edges
wrdata residue_transfer.txt v(inp) v(inn) v(outp) v(outn) v(xdut.p2) i(vsupply) v(dhi) v(dlo) v(xdut.p1) v(xdut.p1e) v(xdut.xsubadc.readyplus) v(xdut.xsubadc.readyzero) v(xdut.xsubadc.readyminus)
.endc
.end
