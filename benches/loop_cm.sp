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
alter vfeedxp dc=$&xp_hold
alter vfeedxn dc=$&xn_hold
alter vfeedbottom dc=$&bottom_hold

* print hold operating point
op
let tail_hold_v = v(tail)
let xp_hold_v = v(xp)
print tail_hold_v xp_hold_v

* inject in hold
alter @vbreakp[acmag]=1
alter @vbreakn[acmag]=1
ac dec 40 10k 10G
alter @vbreakp[acmag]=0
alter @vbreakn[acmag]=0
alter @ibreakp[acmag]=1
alter @ibreakn[acmag]=1
ac dec 40 10k 10G
let voltage_gain = -(ac1.v(drivep)+ac1.v(driven))/(ac1.v(outp)+ac1.v(outn))
let driver_current = -(ac2.i(vbreakp)+ac2.i(vbreakn))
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
alter @vbreakp[acmag]=0
alter @vbreakn[acmag]=0
alter @ibreakp[acmag]=1
alter @ibreakn[acmag]=1
ac dec 40 10k 10G
let voltage_gain = -(ac3.v(drivep)+ac3.v(driven))/(ac3.v(outp)+ac3.v(outn))
let driver_current = -(ac4.i(vbreakp)+ac4.i(vbreakn))
let current_gain = -driver_current/(2+driver_current)
let loop = (voltage_gain*current_gain-1)/(voltage_gain+current_gain+2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_cm_sample.txt loop_re loop_im
.endc
.end
