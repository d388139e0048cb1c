incline-hold common-mode loop gain in hold and in sampling
.param vdd=1.2
.param sample_phase=0
.param residue_state=0
.include ../spice/ota_core.spice
.include stage_loop.inc

* core, broken between its outputs and its sense ports
Xcore vdd 0 xp xn outp outn sensep sensen vocm vbp vbpc vfold vbn icm ota_core
Vbreakp sensep outp dc 0 ac 0
Vbreakn sensen outn dc 0 ac 0
Ibreakp 0 sensep dc 0 ac 0
Ibreakn 0 sensen dc 0 ac 0

* next-stage load levels fed through 1 GOhm
* In sampling the load holds, and its top plates and shorted Cs plates touch only
* capacitors and open switches, like the stage's own in hold. In hold the load samples
* and its switches drive these nodes, so the feeds do not load them.
Vfeedloadxp feedloadxp 0 0.6
Rfeedloadxp feedloadxp loadxp 1G
Vfeedloadxn feedloadxn 0 0.6
Rfeedloadxn feedloadxn loadxn 1G
Vfeedloadbottom feedloadbottom 0 0.6
Rfeedloadbottom feedloadbottom xload.bsp 1G

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the hold of D = 0, then of D = +1
* The D = +1 figures carry a _plus suffix, so the D = 0 names keep their meaning.
foreach state 0 1
  alterparam residue_state=$state
  reset
  set suffix = ""
  if $state = 1
    set suffix = "_plus"
  end

  * find hold levels
  tran 0.1n 75n
  meas tran xp_hold find v(xp) at=70n
  meas tran xn_hold find v(xn) at=70n
  meas tran bottom_hold find v(xsample.bsp) at=70n

  * find the load's hold levels, late in the stage's sampling phase
  if $state = 0
    meas tran loadxp_hold find v(loadxp) at=40n
    meas tran loadxn_hold find v(loadxn) at=40n
    meas tran loadbottom_hold find v(xload.bsp) at=40n
    set hloadxp = "$&loadxp_hold"
    set hloadxn = "$&loadxn_hold"
    set hloadbottom = "$&loadbottom_hold"
  end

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
    let fxp = $fxp + $hxp - v(xp)
    let fxn = $fxn + $hxn - v(xn)
    let fbottom = $fbottom + $hbottom - v(xsample.bsp)
    set fxp = "$&fxp"
    set fxn = "$&fxn"
    set fbottom = "$&fbottom"
  end
  let xp_error{$suffix}_mv = 1000*(v(xp) - $hxp)
  let bottom_error{$suffix}_mv = 1000*(v(xsample.bsp) - $hbottom)
  print xp_error{$suffix}_mv bottom_error{$suffix}_mv

  * print hold operating point
  let tail_hold{$suffix}_v = v(xcore.tail)
  let xp_hold{$suffix}_v = v(xp)
  print tail_hold{$suffix}_v xp_hold{$suffix}_v

  * inject in hold
  alter @ibreakp[acmag]=0
  alter @ibreakn[acmag]=0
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
  let voltage_gain = -({$voltage_plot}.v(outp)+{$voltage_plot}.v(outn))/({$voltage_plot}.v(sensep)+{$voltage_plot}.v(sensen))
  let driver_current = -({$current_plot}.i(vbreakp)+{$current_plot}.i(vbreakn))
  let current_gain = -driver_current/(2+driver_current)
  let loop = (voltage_gain*current_gain-1)/(voltage_gain+current_gain+2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_cm_hold{$suffix}.txt loop_re loop_im
end

* switch to the sampling phase, outputs shorted and lightly loaded
alterparam residue_state=0
alterparam sample_phase=1
reset
alter @ibreakp[acmag]=0
alter @ibreakn[acmag]=0

* feed the load's hold levels, corrected for leakage
set floadxp = $hloadxp
set floadxn = $hloadxn
set floadbottom = $hloadbottom
repeat 24
  alter vfeedloadxp dc=$floadxp
  alter vfeedloadxn dc=$floadxn
  alter vfeedloadbottom dc=$floadbottom
  op
  let floadxp = $floadxp + $hloadxp - v(loadxp)
  let floadxn = $floadxn + $hloadxn - v(loadxn)
  let floadbottom = $floadbottom + $hloadbottom - v(xload.bsp)
  set floadxp = "$&floadxp"
  set floadxn = "$&floadxn"
  set floadbottom = "$&floadbottom"
end
let loadxp_error_mv = 1000*(v(loadxp) - $hloadxp)
let loadbottom_error_mv = 1000*(v(xload.bsp) - $hloadbottom)
let loadxp_v = v(loadxp)
print loadxp_error_mv loadbottom_error_mv loadxp_v
let tail_sample_v = v(xcore.tail)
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
let voltage_gain = -({$voltage_plot}.v(outp)+{$voltage_plot}.v(outn))/({$voltage_plot}.v(sensep)+{$voltage_plot}.v(sensen))
let driver_current = -({$current_plot}.i(vbreakp)+{$current_plot}.i(vbreakn))
let current_gain = -driver_current/(2+driver_current)
let loop = (voltage_gain*current_gain-1)/(voltage_gain+current_gain+2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_cm_sample.txt loop_re loop_im
.endc
.end
