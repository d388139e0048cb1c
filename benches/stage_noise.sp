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
Vvrefp vrefpsrc 0 0.675
Rvrefp vrefpsrc vrefp 50
Vvrefn vrefnsrc 0 0.525
Rvrefn vrefnsrc vrefn 50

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
Xdut vdd 0 inp inn outp outn clk iref vocm 0 vrefp vrefn dhi dlo incline_hold
Cdhi dhi 0 10f
Cdlo dlo 0 10f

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
Xload vddload 0 outp outn loadxp loadxn loadoutp loadoutn loadcm vrefp vrefn l1 l1b l1e l1eb l2 l2b
+ l1 l1b l2 l2b 0 vddload 0 vddload sampling

* sampling network frozen as its top switches open
* A copy of the stage's blocks on its own supply, in p1 with p1e already low, gives the
* capacitance on the top plate and the share of it that holds the signal (Cs and Cf) at the
* corner, for the sampled kT/C. It does not reach the stage's outputs.
Vprobesupply probe_vdd 0 {vdd}
Vprobeon probe_on 0 {vdd}
Vprobeoff probe_off 0 0
Iprobeiref probe_iref 0 10u
Rprobeiref probe_iref 0 1meg
Xprobebias probe_vdd 0 probe_iref probe_vbn probe_vbp probe_vbpc probe_vfold probe_vcmi probe_icm bias
Xprobesample probe_vdd 0 probe_inp probe_inn probe_xp probe_xn probe_outp probe_outn probe_vcmi vrefp vrefn
+ probe_on probe_off probe_off probe_on probe_off probe_on
+ probe_on probe_off probe_off probe_on probe_off probe_on probe_off probe_on sampling
Xprobecore probe_vdd 0 probe_xp probe_xn probe_outp probe_outn probe_outp probe_outn vocm
+ probe_vbp probe_vbpc probe_vfold probe_vbn probe_icm ota_core
Vprobeinp probe_inp 0 0.6
Vprobeinn probe_inn 0 0.6
Vprobexp probe_xp 0 dc 0.7 ac 0
Rprobexn probe_vcmi probe_xn 1G noisy=0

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
* The Cs plates' switches leak enough at ff_hot that each pass removes only a quarter
* of the error, so 24 passes are run to bring it under 0.1 mV.
set hxp = "$&xp_hold"
set hxn = "$&xn_hold"
set hbottom = "$&bottom_hold"
set fxp = "$&xp_hold"
set fxn = "$&xn_hold"
set fbottom = "$&bottom_hold"
repeat 24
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

* measure the sampling capacitance at 1 MHz
* The top plate is held at the level that the top switch leaves, and Cs and Cf return
* their current through the input switches to the input source.
let probe_level = v(probe_vcmi)
alter vprobexp dc=$&probe_level
alter @vprobexp[acmag]=1
ac lin 1 1meg 1meg
let top_plate_ff = -1e15*imag(i(vprobexp))/(2*pi*real(frequency))
let signal_ff = 1e15*imag(i(vprobeinp))/(2*pi*real(frequency))
print top_plate_ff signal_ff
print top_plate_ff signal_ff > sampling_capacitance.txt
alter @vprobexp[acmag]=0

* integrate output noise
noise v(outp,outn) vinp dec 20 1k 10G 1
* the integrated noise is now the current plot
let output_noise_uv = 1e6*onoise_total
print output_noise_uv
print all > noise_contributions.txt
.endc
.end
