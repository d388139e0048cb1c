* Extracted core, xp off by 0.4 fF and foldp off by 0.3 fF
.subckt ota_core vdd vss xp xn outp outn sensep sensen vocm vbp vbpc vfold vbn icm
X0 xota_foldp xp tail vss sg13_lv_nmos w=5u l=0.3u
Cw0 xp vss 9.7e-15
Cw1 vss xn 9.7e-15
Cw2 xp vfold 0.17e-15
Cw3 xn vfold 0.17e-15
Cw4 xp outn 0.6e-15
Cw5 xn outp 0.2e-15
Cw6 xp xn 1.5e-15
Cw7 outp vdd 11e-15
Cw8 outn vdd 11e-15
Cw9 sensep vocm 2.2f
Cw10 sensen vocm 2.2e-15
Cw11 xota_foldp vdd 19.5e-15
Cw12 xota_foldn vdd 19.5e-15
Cw13 xota_foldp xota_xboostp_sidea 0.13e-15
Cw14 xota_foldn xota_xboostn_sidea 0.43e-15
Cw15 xota_gatep vss 8e-15
Cw16 xota_gaten vss 8e-15
Cw17 xota_sinkp vss 15e-15
Cw18 xota_sinkn vss 15e-15
Cw19 xota_boostp vss 8.6e-15
Cw20 xota_boostn
+ vss 8.6e-15
.ends ota_core
