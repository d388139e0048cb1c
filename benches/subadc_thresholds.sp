incline-hold sub-converter thresholds and decision time
.param vdd=1.2
.csparam vdd={vdd}

* feed supply and references
* The supply comes straight from the source. Through 1 Ohm onto 1 pF, a node of 1 ps,
* some runs stopped on a timestep too small at a clock edge.
Vsupply vdd 0 {vdd}
Vvrefp vrefpsrc 0 0.675
Rvrefp vrefpsrc vrefp 50
Vvrefn vrefnsrc 0 0.525
Rvrefn vrefnsrc vrefn 50
Vmdac mdac 0 {vdd}

* drive clock at 16 MHz through 50 Ohm
* It starts high, so every run opens in a reset phase and its first decision comes at 2.5 ns.
Vclock clocksrc 0 pulse({vdd} 0 2n 1n 1n 30.25n 62.5n)
Rclock clocksrc clk 50
Xclockgen vdd 0 clk p1 p1b p1e p1eb p2 p2b clockgen

* load the phases with the stage's switch gates
Cp1 p1 0 150f
Cp1b p1b 0 150f
Cp2 p2 0 150f
Cp2b p2b 0 150f
Cp1e p1e 0 60f
Cp1eb p1eb 0 60f

* set one differential input level a period
* Each level is applied from the rising clock edge that opens its reset phase.
Vlevel0 level0 0 0
Vlevel1 level1 0 0
Vperiod0 period0 0 pwl(0 1 34n 1 35n 0)
Vperiod1 period1 0 pwl(0 0 34n 0 35n 1 96.5n 1 97.5n 0)
Vcommon common 0 0.6
Binp inpsrc 0 V = v(common) + 0.5*(v(level0)*v(period0) + v(level1)*v(period1))
Binn innsrc 0 V = v(common) - 0.5*(v(level0)*v(period0) + v(level1)*v(period1))
Rinp inpsrc inp 50
Rinn innsrc inn 50

* load the pins as the stage does
* Cs and Cf track each input through their switches in p1, and the reference switches and
* their wiring sit on each reference. Without a load, the 50 Ohm feeds left nodes of a few
* picoseconds, and decisions near a threshold stopped on a timestep too small.
Cinp inp 0 300f
Cinn inn 0 300f
Cvrefp vrefp 0 50f
Cvrefn vrefn 0 50f

* place block
Xsubadc vdd 0 inp inn vrefp vrefn mdac p1e p1eb p2 p2b dhi dlo ezero ezerob eplus eplusb eminus eminusb subadc

* load the enables with the reference switch gates and the codes with wiring
Cezero ezero 0 60f
Cezerob ezerob 0 60f
Ceplus eplus 0 60f
Ceplusb eplusb 0 60f
Ceminus eminus 0 60f
Ceminusb eminusb 0 60f
Cdhi dhi 0 10f
Cdlo dlo 0 10f

.options method=gear reltol=1e-4
.save v(p1e) v(p2) v(dhi) v(dlo) v(xsubadc.readyplus) v(xsubadc.readyzero) v(xsubadc.readyminus)
+ v(ezero) v(ezerob) v(eplus) v(eplusb) v(eminus) v(eminusb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Loosen the truncation-error factor from 7 to 20. It saves a fifth of the run
* and moved no threshold by more than 0.05 mV at tt and ss_hot.
option trtol=20

* go straight to gmin stepping for each operating point
* The direct Newton start fails at every trial and costs about a second each time;
* the thresholds found at tt sample 1 stay the same to the 0.25 mV step.
option noopiter

* create every vector before the first analysis
* A vector made later belongs to that analysis's plot and is lost at the next one.
let half = vdd/2
let resolution = 0.5e-3
let trials = 0
let failures = 0
let found = 0*vector(12)
let lows = 0*vector(12)
let highs = 0*vector(12)
let case = 0
let kind = 0
let side = 0
let common = 0
let start = 0
let ideal = 0
let before = 0
let level = 0
let step = 0
let havelow = 0
let havehigh = 0
let low = 0
let high = 0
let count = 0
let searching = 0
let decidedhigh = -10
let decidedlow = -10
let decided = 0
let shown = 0
let middle = 0
echo "case kind side common low high transients" > thresholds.txt
echo "file trial code overdrive" > decisions.txt

* list the searches
* Each search starts from the result of the search numbered one less than its entry in
* starts, or from the ideal threshold where that entry is 0. The entries are kept positive
* because compose reads "4 -1" as 3. Side 0 holds the period before each trial well below
* the threshold, side 1 well above it, so a comparator that remembers its decision shows it.
compose kinds values 0 0 0 0 0 0 1 1 1 1 1 1
compose sides values 0 1 0 1 0 1 0 1 0 1 0 1
compose commons values 0.6 0.6 0.57 0.57 0.63 0.63 0.6 0.6 0.57 0.57 0.63 0.63
compose starts values 0 1 1 3 1 5 0 7 7 9 7 11

* search each threshold
* The level steps away from the start by 0.5 mV (1 mV from the ideal), doubling each time,
* until the decision flips, and is then halved down to 0.5 mV. Both ends of the final
* interval have been decided, so nothing outside the steps is assumed.
let case = 0
while case < 12
  let kind = kinds[case]
  let side = sides[case]
  let common = commons[case]
  let start = starts[case] - 1
  let ideal = 0.0375 - 0.075*kind
  let before = ideal - 0.05 + 0.1*side
  if start < 0
    let level = ideal
    let step = 1e-3
  else
    let level = found[start]
    let step = 0.5e-3
  end
  alter vcommon dc = $&common
  alter vlevel0 dc = $&before
  let havelow = 0
  let havehigh = 0
  let count = 0
  let searching = 1
  while searching
    alter vlevel1 dc = $&level
    tran 1n 69n
    let trials = trials + 1
    let count = count + 1
    let decidedhigh = -10
    let decidedlow = -10
    meas tran decidedhigh find v(dhi) at=68.5n > /dev/null
    meas tran decidedlow find v(dlo) at=68.5n > /dev/null
    if (decidedhigh < -1) | (decidedlow < -1)
      echo "error: decision measure failed in case $&case"
      let failures = failures + 1
    end
    let decided = decidedhigh*(1 - kind) + decidedlow*kind
    if decided > half
      let high = level
      let havehigh = 1
    else
      let low = level
      let havelow = 1
    end
    if havelow & havehigh
      if high - low < 1.01*resolution
        let searching = 0
      else
        let level = (low + high)/2
      end
    else
      if decided > half
        let level = level - step
      else
        let level = level + step
      end
      let step = 2*step
    end
    if count >= 16
      let searching = 0
    end
  end
  if (havelow = 0) | (havehigh = 0)
    echo "error: case $&case found no change of decision in $&count transients"
    let failures = failures + 1
  end
  let found[case] = (low + high)/2
  let lows[case] = low
  let highs[case] = high
  let shown = 1000*(low + high)/2
  echo "subadc_thresholds: case $&case, kind $&kind, side $&side, common $&common V, threshold $&shown mV after $&count transients"
  echo "$&case $&kind $&side $&common $&low $&high $&count" >> thresholds.txt
  let case = case + 1
end

* narrow the high threshold at 0.60 V down to 8 uV
alter vcommon dc = 0.6
let before = -0.0125
alter vlevel0 dc = $&before
let low = lows[0]
let high = highs[0]
let count = 0
while count < 6
  let level = (low + high)/2
  alter vlevel1 dc = $&level
  tran 1n 69n
  let trials = trials + 1
  let decidedhigh = -10
  meas tran decidedhigh find v(dhi) at=68.5n > /dev/null
  if decidedhigh < -1
    echo "error: decision measure failed while narrowing"
    let failures = failures + 1
  end
  if decidedhigh > half
    let high = level
  else
    let low = level
  end
  let count = count + 1
end

* decide at 10 uV on either side through a whole hold
* Near the metastable point the decision can come late or not at all. The enables must
* then stay low, and never two at once. These runs keep the step at 0.1 ns to resolve the
* late decision.
let middle = (low + high)/2
let level = middle + 1e-5
alter vlevel1 dc = $&level
tran 0.1n 99n 0 0.1n
let trials = trials + 1
wrdata decide_10uv_above.txt v(p1e) v(p2) v(xsubadc.readyplus) v(xsubadc.readyzero) v(xsubadc.readyminus) v(ezero) v(ezerob) v(eplus) v(eplusb) v(eminus) v(eminusb)
echo "decide_10uv_above.txt 1 1 1e-5" >> decisions.txt
let before = 0.0875
alter vlevel0 dc = $&before
let level = middle - 1e-5
alter vlevel1 dc = $&level
tran 0.1n 99n 0 0.1n
let trials = trials + 1
wrdata decide_10uv_below.txt v(p1e) v(p2) v(xsubadc.readyplus) v(xsubadc.readyzero) v(xsubadc.readyminus) v(ezero) v(ezerob) v(eplus) v(eplusb) v(eminus) v(eminusb)
echo "decide_10uv_below.txt 1 0 1e-5" >> decisions.txt

echo "subadc_thresholds: $&trials transients, $&failures failures"
if failures > 0
  echo "error: subadc_thresholds had $&failures failed steps"
end
.endc
.end
