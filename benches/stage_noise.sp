incline-hold output noise in hold
.include ../spice/ota_core.spice
.include ../spice/incline_hold.spice
.param vdd=1.2

* supply and references
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Iref iref 0 10u
Rref iref 0 1meg
Vvocm vocmsrc 0 0.70
Rvocm vocmsrc vocm 1k

* clock held in hold after one sampling phase
Vclk clksrc 0 pwl(0 0 10n 0 11n {vdd} 41.25n {vdd} 42.25n 0)
Rclk clksrc clk 50
Vclkload clkloadsrc 0 pwl(0 {vdd} 10n {vdd} 11n 0 41.25n 0 42.25n {vdd})
Rclkload clkloadsrc clkload 50

* inputs held at mid-scale
Vinp inpsrc 0 dc 0.6 ac 1
Vinn innsrc 0 0.6
Rinp inpsrc inp 50
Rinn innsrc inn 50

* stage
Xdut vdd 0 inp inn outp outn clk iref vocm incline_hold

* hold levels fed through 1 GOhm
* 1 TOhm loses to device leakage; 1 GOhm puts its pole near 0.5 kHz, below the band.
* The feeds stand in for charge that the circuit holds, so they are noiseless.
Vfeedxp feedxp 0 0.6
Rfeedxp feedxp xdut.xp 1G noisy=0
Vfeedxn feedxn 0 0.6
Rfeedxn feedxn xdut.xn 1G noisy=0
Vfeedbottom feedbottom 0 0.6
Rfeedbottom feedbottom xdut.xsample.bsp 1G noisy=0

* next-stage load on the opposite phase
Vsupplyload supplyload 0 {vdd}
Rsupplyload supplyload vddload 1
Xloadclock vddload 0 clkload l1 l1b l1e l1eb l2 l2b clockgen
Vloadcm loadcm 0 0.6
Vloadout loadout 0 0.70
Rloadoutp loadout loadoutp 1k
Rloadoutn loadout loadoutn 1k
Xload vddload 0 outp outn loadxp loadxn loadoutp loadoutn loadcm l1 l1b l1e l1eb l2 l2b sampling

.options method=gear reltol=1e-4
.control
set num_threads=1

* find hold levels
tran 0.1n 75n
meas tran xp_hold find v(xdut.xp) at=70n
meas tran xn_hold find v(xdut.xn) at=70n
meas tran bottom_hold find v(xdut.xsample.bsp) at=70n

* feed the hold levels, corrected for leakage
* Switch leakage through 1 GOhm pulls the fed nodes off their hold levels, by tens of mV
* at 85 C. Each pass moves each feed by the error that the last operating point left.
set hxp = "$&xp_hold"
set hxn = "$&xn_hold"
set hbottom = "$&bottom_hold"
set fxp = "$&xp_hold"
set fxn = "$&xn_hold"
set fbottom = "$&bottom_hold"
repeat 12
  alter vfeedxp dc=$fxp
  alter vfeedxn dc=$fxn
  alter vfeedbottom dc=$fbottom
  op
  let fxp = $fxp + $hxp - v(xdut.xp)
  let fxn = $fxn + $hxn - v(xdut.xn)
  let fbottom = $fbottom + $hbottom - v(xdut.xsample.bsp)
  set fxp = "$&fxp"
  set fxn = "$&fxn"
  set fbottom = "$&fbottom"
end
let xp_error_mv = 1000*(v(xdut.xp) - $hxp)
let bottom_error_mv = 1000*(v(xdut.xsample.bsp) - $hbottom)
print xp_error_mv bottom_error_mv

* print operating point
let tail_v = v(xdut.xcore.tail)
let xp_v = v(xdut.xp)
print tail_v xp_v

* integrate output noise
noise v(outp,outn) vinp dec 20 1k 10G 1
* the integrated noise is now the current plot
let output_noise_uv = 1e6*onoise_total
print output_noise_uv
print all > noise_contributions.txt
.endc
.end
