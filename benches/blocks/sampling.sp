sampling
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include $ROOT/spice/sampling.spice
.options method=gear reltol=1e-4

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
vss vss 0 0

* Full-scale input step, -75 mV to +75 mV differential
vinp inpsource 0 pwl(0 0.525 2n 0.525 3n 0.675)
vinn innsource 0 pwl(0 0.675 2n 0.675 3n 0.525)
rinp inpsource inp 50
rinn innsource inn 50
vcmi vcmi 0 0.55
vvrefp vrefpsource 0 0.675
vvrefn vrefnsource 0 0.525
rvrefp vrefpsource vrefp 50
rvrefn vrefnsource vrefn 50

* Phases
* p1e falls 0.6 ns ahead of p1, and p2 follows p1 after 1 ns.
.param p1fall=30n
vp1 p1 0 pwl(0 {vdd} {p1fall} {vdd} {p1fall+0.3n} 0)
vp1b p1b 0 pwl(0 0 {p1fall} 0 {p1fall+0.3n} {vdd})
vp1e p1e 0 pwl(0 {vdd} 29.4n {vdd} 29.7n 0)
vp1eb p1eb 0 pwl(0 0 29.4n 0 29.7n {vdd})
vp2 p2 0 pwl(0 0 {p1fall+1n} 0 {p1fall+1.3n} {vdd} 61.5n {vdd} 61.8n 0)
vp2b p2b 0 pwl(0 {vdd} {p1fall+1n} {vdd} {p1fall+1.3n} 0 61.5n 0 61.8n {vdd})

* Network under test
Xsampling vdd vss inp inn xp xn outp outn vcmi vrefp vrefn p1 p1b p1e p1eb p2 p2b
+ p1 p1b p2 p2b vss vdd vss vdd sampling

* OTA input estimate
cotap xp vss 60f
cotan xn vss 60f

* Output ties
voutcm outcm 0 0.7
routp outp outcm 1k
routn outn outcm 1k

.control
set num_threads=1
save v(inpsource) v(innsource) v(xp) v(xn) v(xsampling.bsp) v(xsampling.bsn) v(xsampling.bfp) v(xsampling.bfn) v(outp) v(outn)

* Run one sample and one hold
echo "sampling: transient to 62 ns"
tran 10p 62n

* Take the sampled differential just before p1e falls
meas tran inp_sample find v(inpsource) at=29.35n
meas tran inn_sample find v(innsource) at=29.35n
meas tran bsp_sample find v(xsampling.bsp) at=29.35n
meas tran bsn_sample find v(xsampling.bsn) at=29.35n
meas tran bfp_sample find v(xsampling.bfp) at=29.35n
meas tran bfn_sample find v(xsampling.bfn) at=29.35n
let input_sample = inp_sample - inn_sample
let cs_error = 100 * (bsp_sample - bsn_sample - input_sample) / input_sample
let cf_error = 100 * (bfp_sample - bfn_sample - input_sample) / input_sample
let track_error = cs_error
if abs(cf_error) > abs(cs_error)
  let track_error = cf_error
end

* Time the Cs plates to 0.1% of the step
let cs_differential = v(xsampling.bsp) - v(xsampling.bsn)
meas tran cs_settled when cs_differential=0.1497 rise=1
let track_settle = (cs_settled - 2.5n) * 1e9

* Step the top plates through p1e and p1
meas tran xp_before find v(xp) at=29.35n
meas tran xn_before find v(xn) at=29.35n
meas tran xp_after_p1e find v(xp) at=29.95n
meas tran xn_after_p1e find v(xn) at=29.95n
meas tran xp_after_p1 find v(xp) at=30.95n
meas tran xn_after_p1 find v(xn) at=30.95n
let inject_p1e = 1000 * ((xp_after_p1e - xn_after_p1e) - (xp_before - xn_before))
let inject = 1000 * ((xp_after_p1 - xn_after_p1) - (xp_before - xn_before))
let inject_cm = 1000 * ((xp_after_p1 + xn_after_p1) - (xp_before + xn_before)) / 2

* Report the figures
echo "sampling: sample taken at 29.35 ns, injection read at 29.95 and 30.95 ns"
echo track_error_pct = $&track_error
echo track_error_cs_pct = $&cs_error
echo track_error_cf_pct = $&cf_error
echo track_settle_ns = $&track_settle
echo inject_p1e_mv = $&inject_p1e
echo inject_mv = $&inject
echo inject_cm_mv = $&inject_cm

* Hold p1 for 10 ns more and read the settled top plates
* The bottom plates are still recovering from the p1e kick 0.3 ns after it, so the reading at 29.95 ns is
* not the held charge. With p1 late the bottom plates return to the input and xp - xn shows the charge error alone.
echo "sampling: transient with p1 falling at 40 ns"
alterparam p1fall=40n
reset
tran 10p 40n
meas tran xp_start find v(xp) at=29.35n
meas tran xn_start find v(xn) at=29.35n
meas tran xp_held find v(xp) at=39.9n
meas tran xn_held find v(xn) at=39.9n
let inject_held = 1000 * ((xp_held - xn_held) - (xp_start - xn_start))
echo inject_held_mv = $&inject_held

.endc

.end
