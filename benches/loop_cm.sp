incline-hold common-mode loop gain in hold and in sampling
.param vdd=1.2
.param sample_phase=0
.include stage_loop.inc

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find hold levels
tran 0.1n 75n
meas tran xp_hold find v(xp) at=70n
meas tran xn_hold find v(xn) at=70n
meas tran bottom_hold find v(xsample.bsp) at=70n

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
  let fxp = $fxp + $hxp - v(xp)
  let fxn = $fxn + $hxn - v(xn)
  let fbottom = $fbottom + $hbottom - v(xsample.bsp)
  set fxp = "$&fxp"
  set fxn = "$&fxn"
  set fbottom = "$&fbottom"
end
let xp_error_mv = 1000*(v(xp) - $hxp)
let bottom_error_mv = 1000*(v(xsample.bsp) - $hbottom)
print xp_error_mv bottom_error_mv

* print hold operating point
let tail_hold_v = v(tail)
let xp_hold_v = v(xp)
print tail_hold_v xp_hold_v

* inject in hold
alter @vbreakp[acmag]=1
alter @vbreakn[acmag]=1
ac dec 40 10k 10G
set voltage_plot = $curplot
alter @vbreakp[acmag]=0
alter @vbreakn[acmag]=0
alter @ibreakp[acmag]=1
alter @ibreakn[acmag]=1
ac dec 40 10k 10G
set current_plot = $curplot
let voltage_gain = -({$voltage_plot}.v(drivep)+{$voltage_plot}.v(driven))/({$voltage_plot}.v(outp)+{$voltage_plot}.v(outn))
let driver_current = -({$current_plot}.i(vbreakp)+{$current_plot}.i(vbreakn))
let current_gain = -driver_current/(2+driver_current)
let loop = (voltage_gain*current_gain-1)/(voltage_gain+current_gain+2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_cm_hold.txt loop_re loop_im

* switch to the sampling phase, outputs shorted and lightly loaded
alterparam sample_phase=1
reset
alter @ibreakp[acmag]=0
alter @ibreakn[acmag]=0
op
let tail_sample_v = v(tail)
let xp_sample_v = v(xp)
print tail_sample_v xp_sample_v

* inject in sampling
alter @vbreakp[acmag]=1
alter @vbreakn[acmag]=1
ac dec 40 10k 10G
set voltage_plot = $curplot
alter @vbreakp[acmag]=0
alter @vbreakn[acmag]=0
alter @ibreakp[acmag]=1
alter @ibreakn[acmag]=1
ac dec 40 10k 10G
set current_plot = $curplot
let voltage_gain = -({$voltage_plot}.v(drivep)+{$voltage_plot}.v(driven))/({$voltage_plot}.v(outp)+{$voltage_plot}.v(outn))
let driver_current = -({$current_plot}.i(vbreakp)+{$current_plot}.i(vbreakn))
let current_gain = -driver_current/(2+driver_current)
let loop = (voltage_gain*current_gain-1)/(voltage_gain+current_gain+2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_cm_sample.txt loop_re loop_im
.endc
.end
