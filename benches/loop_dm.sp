incline-hold differential loop gain in hold
.param vdd=1.2
.param sample_phase=0
.include stage_loop.inc

.options method=gear reltol=1e-4
.control
set num_threads=1

* find hold levels
tran 0.1n 75n
meas tran xp_hold find v(xp) at=70n
meas tran xn_hold find v(xn) at=70n
meas tran bottom_hold find v(xsample.bsp) at=70n
alter vfeedxp dc=$&xp_hold
alter vfeedxn dc=$&xn_hold
alter vfeedbottom dc=$&bottom_hold

* print operating point
op
let tail_v = v(tail)
let xp_v = v(xp)
let bottom_v = v(xsample.bsp)
print tail_v xp_v bottom_v

* inject voltage, then current
alter @vbreakp[acmag]=1
alter @vbreakn[acmag]=1
alter @vbreakn[acphase]=180
ac dec 40 10k 10G
alter @vbreakp[acmag]=0
alter @vbreakn[acmag]=0
alter @ibreakp[acmag]=1
alter @ibreakn[acmag]=1
alter @ibreakn[acphase]=180
ac dec 40 10k 10G

* combine by Tian and Middlebrook
let voltage_gain = -(ac1.v(drivep)-ac1.v(driven))/(ac1.v(outp)-ac1.v(outn))
let driver_current = ac2.i(vbreakn)-ac2.i(vbreakp)
let current_gain = -driver_current/(2+driver_current)
let loop = (voltage_gain*current_gain-1)/(voltage_gain+current_gain+2)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop_dm.txt loop_re loop_im
.endc
.end
