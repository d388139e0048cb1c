* Triode common-mode feedback

.subckt cmfb vdd vss sensep sensen vocm tail sinkp sinkn icm

* tail and output sinks over triode sense pair
* The sense devices share drain and source, so their summed conductance follows the output common mode alone.
* The output sinks sit on the same sense node as the tail, so the loop steers 120 uA where the tail
* alone steered 60 uA, which doubles the common-mode transconductance at no extra current.
XM1 tail icm sense vss sg13_lv_nmos w=96u l=2u ng=16 as=1.836e-11 ad=1.632e-11 ps=0.0001141 pd=0.0001014 $ 60 uA tail, wide for gm well above the triode conductance, 2 um long so its drain voltage moves the current less than the offset of XM4
XM6 sinkp icm sense vss sg13_lv_nmos w=48u l=2u ng=8 as=1.02e-11 ad=8.16e-12 ps=6.34e-05 pd=5.072e-05 $ 30 uA output sink, half of XM1
XM7 sinkn icm sense vss sg13_lv_nmos w=48u l=2u ng=8 as=1.02e-11 ad=8.16e-12 ps=6.34e-05 pd=5.072e-05 $ matches XM6
XM2 sense sensep vss vss sg13_lv_nmos w=4.8u l=1u ng=4 as=1.224e-12 ad=8.16e-13 ps=9.24e-06 pd=6.16e-06 $ long for low Vth, about 100 mV drop at 120 uA for more common-mode gain
XM3 sense sensen vss vss sg13_lv_nmos w=4.8u l=1u ng=4 as=1.224e-12 ad=8.16e-13 ps=9.24e-06 pd=6.16e-06 $ matches XM2

* reference branch
XM4 icm icm refsense vss sg13_lv_nmos w=96u l=2u ng=16 as=1.836e-11 ad=1.632e-11 ps=0.0001141 pd=0.0001014 $ copy of XM1 at icm
XM5 refsense vocm vss vss sg13_lv_nmos w=4.8u l=1u ng=4 as=1.224e-12 ad=8.16e-13 ps=9.24e-06 pd=6.16e-06 $ half of XM2 and XM3 together, at half their current

.ends cmfb
