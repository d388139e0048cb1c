incline-hold local loop gains in hold
.param vdd=1.2
.param sample_phase=0
.param residue_state=0
.include stage_loop.inc

* copies of the core and the bias follower branch
* The follower and booster loops close on nets inside the bias and core cells, which no port
* reaches, so this deck carries copies of their devices, equal to spice/ota.spice,
* spice/cmfb.spice and the vbn branch of spice/bias.spice except that one gate net of each
* loop is renamed break_LOOP and brought out. Each loop is broken at that gate, where the
* break carries no DC current. tests/test_copies.py fails when a copy differs from its cell.

* bias follower branch
.subckt copied_follower vdd vss vbp vbpc vbn nref_high break_follower
XMP3 nref_top vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.16e-12 ad=5.44e-12 ps=5.004e-05 pd=3.336e-05
XMP4 nref_high vbpc nref_top vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=6.8e-12 ad=5.44e-12 ps=4.34e-05 pd=3.472e-05
XMN2 nref_high nboost nref_mid vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04e-12 ad=1.02e-12 ps=1.336e-05 pd=6.68e-06
XMNB nboost nref_mid vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
XMPB nboost vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1 as=1.632e-12 ad=1.632e-12 ps=1.028e-05 pd=1.028e-05
XMN1 nref_mid vbn vss vss sg13_lv_nmos w=12u l=2u ng=4 as=3.06e-12 ad=2.04e-12 ps=2.004e-05 pd=1.336e-05
XMN3 vdd break_follower vbn vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
XMN4 vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
XC2 nref_high vss cap_cmim w=28u l=28u
C_vbn vbn vss 20f
.ends copied_follower

* PMOS cascode booster
.subckt copied_booster vdd vss fold ref gate vbp vbpc vbn
XB1 sidea fold btail vss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05
XB2 sideb ref btail vss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05
XB3 btail vbn vss vss sg13_lv_nmos w=9u l=2u ng=3 as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05
XB4 sidea vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=3 as=5.44e-12 ad=5.44e-12 ps=3.336e-05 pd=3.336e-05
XB5 sideb vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=3 as=5.44e-12 ad=5.44e-12 ps=3.336e-05 pd=3.336e-05
XB6 gate vbpc sidea vdd sg13_lv_pmos w=12u l=0.5u ng=3 as=2.72e-12 ad=2.72e-12 ps=1.736e-05 pd=1.736e-05
XB7 mirror vbpc sideb vdd sg13_lv_pmos w=12u l=0.5u ng=3 as=2.72e-12 ad=2.72e-12 ps=1.736e-05 pd=1.736e-05
XB8 mirror mirror vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
XB9 gate mirror vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
XC1 gate vss cap_cmim w=11.5u l=11.5u
.ends copied_booster

* OTA
.subckt copied_ota vdd vss xp xn outp outn tail sinkp sinkn vbp vbpc vfold vbn
+ boostp break_nboostp boostn break_nboostn gatep break_pboostp gaten break_pboostn
XM1 foldp xp tail vss sg13_lv_nmos w=20u l=0.3u ng=4 as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05
XM2 foldn xn tail vss sg13_lv_nmos w=20u l=0.3u ng=4 as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05
XM3 foldp vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=12 as=1.904e-11 ad=1.632e-11 ps=0.0001168 pd=0.0001001
XM4 foldn vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=12 as=1.904e-11 ad=1.632e-11 ps=0.0001168 pd=0.0001001
XM5 outp break_pboostp foldp vdd sg13_lv_pmos w=48u l=0.3u ng=12 as=9.52e-12 ad=8.16e-12 ps=6.076e-05 pd=5.208e-05
XM6 outn break_pboostn foldn vdd sg13_lv_pmos w=48u l=0.3u ng=12 as=9.52e-12 ad=8.16e-12 ps=6.076e-05 pd=5.208e-05
Xboostp vdd vss foldp vfold gatep vbp vbpc vbn copied_booster
Xboostn vdd vss foldn vfold gaten vbp vbpc vbn copied_booster
XM7 outp break_nboostp sinkp vss sg13_lv_nmos w=9u l=0.5u ng=3 as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05
XM8 outn break_nboostn sinkn vss sg13_lv_nmos w=9u l=0.5u ng=3 as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05
XM11 boostp sinkp vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
XM12 boostn sinkn vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06
XM13 boostp vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1 as=1.632e-12 ad=1.632e-12 ps=1.028e-05 pd=1.028e-05
XM14 boostn vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1 as=1.632e-12 ad=1.632e-12 ps=1.028e-05 pd=1.028e-05
XC4 boostp vss cap_cmim w=5u l=5u
XC5 boostn vss cap_cmim w=5u l=5u
.ends copied_ota

* common-mode feedback
.subckt copied_cmfb vdd vss sensep sensen vocm tail sinkp sinkn icm
XM1 tail icm sense vss sg13_lv_nmos w=96u l=2u ng=16 as=1.836e-11 ad=1.632e-11 ps=0.0001141 pd=0.0001014
XM6 sinkp icm sense vss sg13_lv_nmos w=48u l=2u ng=8 as=1.02e-11 ad=8.16e-12 ps=6.34e-05 pd=5.072e-05
XM7 sinkn icm sense vss sg13_lv_nmos w=48u l=2u ng=8 as=1.02e-11 ad=8.16e-12 ps=6.34e-05 pd=5.072e-05
XM2 sense sensep vss vss sg13_lv_nmos w=4.8u l=1u ng=4 as=1.224e-12 ad=8.16e-13 ps=9.24e-06 pd=6.16e-06
XM3 sense sensen vss vss sg13_lv_nmos w=4.8u l=1u ng=4 as=1.224e-12 ad=8.16e-13 ps=9.24e-06 pd=6.16e-06
XM4 icm icm refsense vss sg13_lv_nmos w=96u l=2u ng=16 as=1.836e-11 ad=1.632e-11 ps=0.0001141 pd=0.0001014
XM5 refsense vocm vss vss sg13_lv_nmos w=4.8u l=1u ng=4 as=1.224e-12 ad=8.16e-13 ps=9.24e-06 pd=6.16e-06
.ends copied_cmfb

* core in the hold network, its booster tails biased by the copied follower
Xfollower vdd 0 vbp vbpc copy_vbn nref_high break_follower copied_follower
Xota vdd 0 xp xn outp outn tail sinkp sinkn vbp vbpc vfold copy_vbn
+ boostp break_nboostp boostn break_nboostn gatep break_pboostp gaten break_pboostn copied_ota
Xcmfb vdd 0 outp outn vocm tail sinkp sinkn icm copied_cmfb

* loop breaks, load side on the plus terminal
Vbreak_follower break_follower nref_high dc 0 ac 0
Ibreak_follower 0 break_follower dc 0 ac 0
Vbreak_nboostp break_nboostp boostp dc 0 ac 0
Ibreak_nboostp 0 break_nboostp dc 0 ac 0
Vbreak_nboostn break_nboostn boostn dc 0 ac 0
Ibreak_nboostn 0 break_nboostn dc 0 ac 0
Vbreak_pboostp break_pboostp gatep dc 0 ac 0
Ibreak_pboostp 0 break_pboostp dc 0 ac 0
Vbreak_pboostn break_pboostn gaten dc 0 ac 0
Ibreak_pboostn 0 break_pboostn dc 0 ac 0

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
* The bottom plate leaks through its switches at 85 C, so a feed step moves it by only about
* a quarter of the step at ff_hot. Its correction divides by the slope that the last two
* operating points show, which settles it in a few passes.
set hxp = "$&xp_hold"
set hxn = "$&xn_hold"
set hbottom = "$&bottom_hold"
set fxp = "$&xp_hold"
set fxn = "$&xn_hold"
set fbottom = "$&bottom_hold"
set slope = 1
set last_feed = 0
set last_bottom = 0
repeat 6
  alter vfeedxp dc=$fxp
  alter vfeedxn dc=$fxn
  alter vfeedbottom dc=$fbottom
  op
  let moved = $fbottom - $last_feed
  if abs(moved) > 1e-6
    let slope = (v(xsample.bsp) - $last_bottom)/moved
    set slope = "$&slope"
  end
  let bottom = v(xsample.bsp)
  set last_feed = $fbottom
  set last_bottom = "$&bottom"
  let fxp = $fxp + $hxp - v(xp)
  let fxn = $fxn + $hxn - v(xn)
  let fbottom = $fbottom + ($hbottom - v(xsample.bsp))/$slope
  set fxp = "$&fxp"
  set fxn = "$&fxn"
  set fbottom = "$&fbottom"
end
let xp_error_mv = 1000*(v(xp) - $hxp)
let bottom_error_mv = 1000*(v(xsample.bsp) - $hbottom)
print xp_error_mv bottom_error_mv

* print operating point
* The copied follower must give the bias block's own vbn, or the copy has drifted.
let tail_v = v(tail)
let vbn_copy_error_mv = 1000*(v(copy_vbn) - v(vbn))
let sinkp_v = v(sinkp)
let foldp_v = v(xota.foldp)
print tail_v vbn_copy_error_mv sinkp_v foldp_v

* break each loop in turn
foreach loop follower nboostp nboostn pboostp pboostn
  alter @vbreak_{$loop}[acmag]=1
  ac dec 40 1k 30G
  set voltage_plot = $curplot
  alter @vbreak_{$loop}[acmag]=0
  alter @ibreak_{$loop}[acmag]=1
  ac dec 40 1k 30G
  set current_plot = $curplot
  alter @ibreak_{$loop}[acmag]=0

  * combine by Tian and Middlebrook
  let load_voltage = {$voltage_plot}.v(break_{$loop})
  let voltage_gain = -(load_voltage - 1)/load_voltage
  let driver_current = -{$current_plot}.i(vbreak_{$loop})
  let current_gain = -driver_current/(1+driver_current)
  let loop_gain = (voltage_gain*current_gain-1)/(voltage_gain+current_gain+2)
  let loop_re = real(loop_gain)
  let loop_im = imag(loop_gain)
  wrdata local_loop_{$loop}.txt loop_re loop_im
end
.endc
.end
