incline-hold differential loop gain in hold
.param vdd=1.2
.param sample_phase=0
.param residue_state=0
.include ../spice/ota_core.spice
.include stage_loop.inc

* core, broken at its outputs
* Every load of the outputs, the common-mode sense ports too, sits past the break.
Xcore vdd 0 xp xn drivep driven outp outn vocm vbp vbpc vfold vbn icm ota_core
Vbreakp outp drivep dc 0 ac 0
Vbreakn outn driven dc 0 ac 0
Ibreakp 0 outp dc 0 ac 0
Ibreakn 0 outn dc 0 ac 0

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

  * print operating point
  let tail{$suffix}_v = v(xcore.tail)
  let xp{$suffix}_v = v(xp)
  let bottom{$suffix}_v = v(xsample.bsp)
  print tail{$suffix}_v xp{$suffix}_v bottom{$suffix}_v

  * inject voltage, then current
  alter @ibreakp[acmag]=0
  alter @ibreakn[acmag]=0
  alter @vbreakp[acmag]=1
  alter @vbreakn[acmag]=1
  alter @vbreakn[acphase]=180
  ac dec 40 10k 10G
  set voltage_plot = $curplot
  alter @vbreakp[acmag]=0
  alter @vbreakn[acmag]=0
  alter @ibreakp[acmag]=1
  alter @ibreakn[acmag]=1
  alter @ibreakn[acphase]=180
  ac dec 40 10k 10G
  set current_plot = $curplot

  * combine by Tian and Middlebrook
  let voltage_gain = -({$voltage_plot}.v(drivep)-{$voltage_plot}.v(driven))/({$voltage_plot}.v(outp)-{$voltage_plot}.v(outn))
  let driver_current = {$current_plot}.i(vbreakn)-{$current_plot}.i(vbreakp)
  let current_gain = -driver_current/(2+driver_current)
  let loop = (voltage_gain*current_gain-1)/(voltage_gain+current_gain+2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata loop_dm{$suffix}.txt loop_re loop_im
end
.endc
.end
