* Extracted core without wiring capacitance
.subckt ota_core vdd vss xp xn outp outn sensep sensen vocm vbp vbpc vfold vbn icm
X0 xota_foldp xp tail vss sg13_lv_nmos w=5u l=0.3u
X1 xota_foldn xn tail vss sg13_lv_nmos w=5u l=0.3u
.ends ota_core
