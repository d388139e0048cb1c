Sub-converter testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=1.2
.temp 27
.include $ROOT/spice/clockgen.spice
.include $ROOT/spice/subadc.spice
.csparam vdd={vdd}

* feed the block and the clock generator apart, so the block's current is its own
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vclocksupply clocksupply 0 {vdd}
Rclocksupply clocksupply vddclock 1
Vground vss 0 0

* feed the references through 50 Ohm
Vvrefp vrefpsrc 0 dc 0.675 ac 1
Rvrefp vrefpsrc vrefp 50
Vvrefn vrefnsrc 0 0.525
Rvrefn vrefnsrc vrefn 50

* drive clock at 16 MHz through 50 Ohm
Vclock clocksrc 0 pulse({vdd} 0 2n 1n 1n 30.25n 62.5n)
Rclock clocksrc clk 50
Xclockgen vddclock vss clk p1 p1b p1e p1eb p2 p2b clockgen
Cp1 p1 vss 150f
Cp1b p1b vss 150f
Cp2 p2 vss 150f
Cp2b p2b vss 150f
Cp1e p1e vss 60f
Cp1eb p1eb vss 60f

* step the input through every code, one level a period
* Levels +100, 0, -100, +60, -20 and -60 mV in residue mode, then +100 and -100 mV with
* mdac low. Each level starts with the reset phase before its decision. mdac is a mode pin
* and falls in the middle of a reset phase, while no enable can be on.
Vdifference difference 0 pwl(0 0.1 34n 0.1 35n 0 96.5n 0 97.5n -0.1 159n -0.1 160n 0.06
+ 221.5n 0.06 222.5n -0.02 284n -0.02 285n -0.06 346.5n -0.06 347.5n 0.1 409n 0.1 410n -0.1)
Vmdac mdac 0 pwl(0 {vdd} 360n {vdd} 361n 0)
Binp inpsrc 0 V = 0.6 + v(difference)/2
Binn innsrc 0 V = 0.6 - v(difference)/2
Rinp inpsrc inp 50
Rinn innsrc inn 50

* place block
Xsubadc vdd vss inp inn vrefp vrefn mdac p1e p1eb p2 p2b dhi dlo ezero ezerob eplus eplusb eminus eminusb subadc

* load enables with two transmission gates each, codes with wiring
Cezero ezero vss 60f
Cezerob ezerob vss 60f
Ceplus eplus vss 60f
Ceplusb eplusb vss 60f
Ceminus eminus vss 60f
Ceminusb eminusb vss 60f
Cdhi dhi vss 10f
Cdlo dlo vss 10f

* read the circuit temperature for the expected resistor noise
Btemperature temperature vss V = temper

.options method=gear reltol=1e-4
.control
set num_threads=1

* create the vectors that outlive one analysis
let half = vdd/2
let failures = 0
let ladder = 0
let kelvin = 0
let total = 0
let rdiff = 0
let density = 0
let expected = 0

* take the ladder current and temperature from the operating point
op
let ladder = -i(Vvrefp)
let kelvin = v(temperature) + 273.15

* check that the ladder resistors make noise
* At 1 MHz, above the resistors' flicker corner and below the tap capacitors' corner near
* 10 MHz, the tap difference carries the thermal noise of two units in parallel with the
* other six units and the reference feeds.
let total = 0.15/ladder - 100
let rdiff = (total/4)*(3*total/4 + 100)/(total + 100)
let expected = sqrt(4*1.380649e-23*kelvin*rdiff)
noise v(xsubadc.taph, xsubadc.tapl) Vvrefp dec 10 1Meg 2Meg
setplot noise1
let density = onoise_spectrum[0]
if density < 0.5*expected
  echo "error: the ladder makes less than half its thermal noise"
  let failures = failures + 1
end

* run eight periods
save v(p1) v(p1e) v(p2) v(dhi) v(dlo) v(ezero) v(ezerob) v(eplus) v(eplusb) v(eminus) v(eminusb) v(xsubadc.readyplus) v(xsubadc.readyzero) v(xsubadc.readyminus) i(Vsupply)
tran 1n 505n

* check code, enables and decision in every hold
* The enable expected in each hold is 1 for eplus, 2 for ezero and 3 for eminus. With mdac
* low readyzero stays high, so the last two periods are not timed.
compose enable values 1 2 3 1 2 3 2 2
compose highcode values 1 0 0 1 0 0 0 0
compose lowcode values 1 1 0 1 1 0 1 1
let low10 = 0.1*vdd
let high90 = 0.9*vdd
let codeerrors = 0
let decision = 0*vector(6)
let k = 0
while k < 8
  let from = 62.5e-9*k + 8e-9
  let to = 62.5e-9*k + 30e-9
  let at = 62.5e-9*k + 20e-9
  let start = 62.5e-9*k
  let peakzero = -10
  let peakplus = -10
  let peakminus = -10
  let heldhigh = -10
  let heldlow = -10
  meas tran peakzero max v(ezero) from=$&from to=$&to > /dev/null
  meas tran peakplus max v(eplus) from=$&from to=$&to > /dev/null
  meas tran peakminus max v(eminus) from=$&from to=$&to > /dev/null
  meas tran heldhigh find v(dhi) at=$&at > /dev/null
  meas tran heldlow find v(dlo) at=$&at > /dev/null
  if (peakzero < -1) | (peakplus < -1) | (peakminus < -1) | (heldhigh < -1) | (heldlow < -1)
    echo "error: a measure failed in period $&k"
    let failures = failures + 1
  end
  let want = enable[k]
  let onzero = peakzero gt high90
  let onplus = peakplus gt high90
  let onminus = peakminus gt high90
  let offall = (peakzero lt low10) + (peakplus lt low10) + (peakminus lt low10)
  let right = (want eq 1)*onplus + (want eq 2)*onzero + (want eq 3)*onminus
  let codes = ((heldhigh gt half) eq highcode[k]) * ((heldlow gt half) eq lowcode[k])
  if (right = 0) | (offall < 2) | (codes = 0)
    echo "error: period $&k holds the wrong code or enables"
    let codeerrors = codeerrors + 1
  end
  if k < 6
    let edge = -1
    let ready = -1
    meas tran edge when v(p1e)=$&half fall=1 td=$&start > /dev/null
    if want = 1
      meas tran ready when v(xsubadc.readyplus)=$&half rise=1 td=$&start > /dev/null
    end
    if want = 2
      meas tran ready when v(xsubadc.readyzero)=$&half rise=1 td=$&start > /dev/null
    end
    if want = 3
      meas tran ready when v(xsubadc.readyminus)=$&half rise=1 td=$&start > /dev/null
    end
    if (edge < 0) | (ready < edge)
      echo "error: no decision timed in period $&k"
      let failures = failures + 1
    end
    let decision[k] = ready - edge
    let shown = 1e9*(ready - edge)
    echo "subadc: period $&k decided in $&shown ns"
  end
  let k = k + 1
end

* find instants with more than one enable on
let many = (v(ezero) gt 0.25*vdd) + (v(eplus) gt 0.25*vdd) + (v(eminus) gt 0.25*vdd)
let overlap = vecmax(many) gt 1

* measure the enable edges in the first hold of each enable
* eplus first rises in period 0, ezero in period 1 and eminus in period 2. The gap runs
* from the enable falling to p1 rising, when the input switches close again.
let rises = 0*vector(6)
let falls = 0*vector(6)
let gaps = 0*vector(3)
let index = 0
foreach node ezero eplus eminus ezerob eplusb eminusb
  let first = 62.5e-9*((index eq 0) + 2*(index eq 2) + (index eq 3) + 2*(index eq 5))
  let rise10 = -1
  let fall90 = -1
  meas tran rise10 trig v($node) val=$&low10 rise=1 td=$&first targ v($node) val=$&high90 rise=1 td=$&first > /dev/null
  meas tran fall90 trig v($node) val=$&high90 fall=1 td=$&first targ v($node) val=$&low10 fall=1 td=$&first > /dev/null
  if (rise10 < 0) | (fall90 < 0)
    echo "error: an edge measure of $node failed"
    let failures = failures + 1
  end
  let rises[index] = rise10
  let falls[index] = fall90
  if index < 3
    let gapfall = -1
    let gaprise = -1
    meas tran gapfall when v($node)=$&half fall=1 td=$&first > /dev/null
    let after = gapfall
    meas tran gaprise when v(p1)=$&half rise=1 td=$&after > /dev/null
    if (gapfall < 0) | (gaprise < gapfall)
      echo "error: the gap after $node failed"
      let failures = failures + 1
    end
    let gaps[index] = gaprise - gapfall
  end
  let index = index + 1
end

* average the block and ladder current over six residue-mode periods
let block = 1
meas tran block avg i(Vsupply) from=2n to=377n > /dev/null
if block > 0
  echo "error: supply current measure failed"
  let failures = failures + 1
end

* report
if failures = 0
  let idd_ua = -1e6*block
  let ladder_ua = 1e6*ladder
  let ladder_noise_nv = 1e9*density
  let ladder_noise_ratio = density/expected
  let decision_ns = 1e9*vecmax(decision)
  let edge_ns = 1e9*max(vecmax(rises), vecmax(falls))
  let enable_gap_ns = 1e9*vecmin(gaps)
  let code_errors = codeerrors
  let overlap_found = overlap
  print idd_ua ladder_ua ladder_noise_nv ladder_noise_ratio decision_ns edge_ns enable_gap_ns code_errors overlap_found
end
.endc
.end
