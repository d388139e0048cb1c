Clock generator testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include $ROOT/spice/clockgen.spice
.csparam vdd={vdd}

* feed supply
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vground vss 0 0

* drive clock at 16 MHz through 50 Ohm
Vclock clock_source 0 pulse(0 {vdd} 2n 1n 1n 30.25n 62.5n)
Rclock clock_source clk 50

* place block
Xclockgen vdd vss clk p1 p1b p1e p1eb p2 p2b clockgen

* load with switch gates and wiring
Cp1 p1 vss 150f
Cp1b p1b vss 150f
Cp2 p2 vss 150f
Cp2b p2b vss 150f
Cp1e p1e vss 60f
Cp1eb p1eb vss 60f

.options method=gear reltol=1e-4
.save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) i(Vsupply)

.control
set num_threads=1

* run four periods
tran 5p 257n

* set thresholds
let half = vdd/2
let low = 0.1*vdd
let high = 0.9*vdd
let failures = 0

* measure the last two periods
let nonoverlap_12 = vector(2)
let nonoverlap_21 = vector(2)
let p1e_lead = vector(2)
let p1e_after_p2 = vector(2)
let p2_high = vector(2)
let skew = vector(2)
let edge = vector(2)
let k = 0
foreach start 127.5e-9 190e-9
  * measure crossings and edges of every output
  * The meas lines go to /dev/null because their own `name = value` echo would be read as figures.
  foreach node p1 p1b p1e p1eb p2 p2b
    let t_{$node}_rise = -1
    let t_{$node}_fall = -1
    let edge_{$node}_rise = -1
    let edge_{$node}_fall = -1
    meas tran t_{$node}_rise when v($node)=$&half rise=1 td=$start > /dev/null
    meas tran t_{$node}_fall when v($node)=$&half fall=1 td=$start > /dev/null
    meas tran edge_{$node}_rise trig v($node) val=$&low rise=1 td=$start targ v($node) val=$&high rise=1 td=$start > /dev/null
    meas tran edge_{$node}_fall trig v($node) val=$&high fall=1 td=$start targ v($node) val=$&low fall=1 td=$start > /dev/null
  end
  let t_p2_fall_next = -1
  meas tran t_p2_fall_next when v(p2)=$&half fall=2 td=$start > /dev/null

  * flag any measure that did not run
  foreach name t_p1_rise t_p1_fall t_p1b_rise t_p1b_fall t_p1e_rise t_p1e_fall t_p1eb_rise t_p1eb_fall t_p2_rise t_p2_fall t_p2b_rise t_p2b_fall edge_p1_rise edge_p1_fall edge_p1b_rise edge_p1b_fall edge_p1e_rise edge_p1e_fall edge_p1eb_rise edge_p1eb_fall edge_p2_rise edge_p2_fall edge_p2b_rise edge_p2b_fall t_p2_fall_next
    let value = $name
    if value < 0
      echo "error: measure $name failed in the period from $start"
      let failures = failures + 1
    end
  end

  * derive figures
  let nonoverlap_12[k] = t_p2_rise - t_p1_fall
  let nonoverlap_21[k] = t_p1_rise - t_p2_fall
  let p1e_lead[k] = t_p1_fall - t_p1e_fall
  let p1e_after_p2[k] = t_p1e_rise - t_p2_fall
  let p2_high[k] = t_p2_fall_next - t_p2_rise
  let s1 = abs(t_p1_rise - t_p1b_fall)
  let s2 = abs(t_p1_fall - t_p1b_rise)
  let s3 = abs(t_p1e_rise - t_p1eb_fall)
  let s4 = abs(t_p1e_fall - t_p1eb_rise)
  let s5 = abs(t_p2_rise - t_p2b_fall)
  let s6 = abs(t_p2_fall - t_p2b_rise)
  let skew[k] = max(max(max(s1, s2), max(s3, s4)), max(s5, s6))
  let e1 = max(max(edge_p1_rise, edge_p1_fall), max(edge_p1b_rise, edge_p1b_fall))
  let e2 = max(max(edge_p1e_rise, edge_p1e_fall), max(edge_p1eb_rise, edge_p1eb_fall))
  let e3 = max(max(edge_p2_rise, edge_p2_fall), max(edge_p2b_rise, edge_p2b_fall))
  let edge[k] = max(max(e1, e2), e3)
  let show_12 = 1e9*nonoverlap_12[k]
  let show_21 = 1e9*nonoverlap_21[k]
  let show_lead = 1e9*p1e_lead[k]
  let show_skew = 1e9*skew[k]
  echo "clockgen: period from $start s, non-overlap $&show_12 and $&show_21 ns, lead $&show_lead ns, skew $&show_skew ns"
  let k = k + 1
end

* check that the generator has settled
let drift = max(max(abs(nonoverlap_12[1] - nonoverlap_12[0]), abs(nonoverlap_21[1] - nonoverlap_21[0])), abs(p1e_lead[1] - p1e_lead[0]))
if drift > 5e-12
  echo "error: the two measured periods differ by $&drift s"
  let failures = failures + 1
end

* average supply current over both periods
let idd = 1
meas tran idd avg i(Vsupply) from=127.5n to=252.5n > /dev/null
if idd > 0
  echo "error: supply current measure failed"
  let failures = failures + 1
end

* report the worse period of each figure
if failures = 0
  let nonoverlap_12_ns = 1e9*vecmin(nonoverlap_12)
  let nonoverlap_21_ns = 1e9*vecmin(nonoverlap_21)
  let p1e_lead_ns = 1e9*vecmin(p1e_lead)
  let p1e_after_p2_ns = 1e9*vecmin(p1e_after_p2)
  let skew_ns = 1e9*vecmax(skew)
  let p2_high_ns = 1e9*vecmin(p2_high)
  let edge_ns = 1e9*vecmax(edge)
  let idd_ua = -1e6*idd
  print nonoverlap_12_ns nonoverlap_21_ns p1e_lead_ns p1e_after_p2_ns skew_ns p2_high_ns edge_ns idd_ua
end
.endc
.end
