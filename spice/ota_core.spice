* OTA core with common-mode feedback

.subckt ota_core vdd vss xp xn outp outn sensep sensen vocm vbp vbpc vfold vbn icm
Xota vdd vss xp xn outp outn tail sinkp sinkn vbp vbpc vfold vbn ota
Xcmfb vdd vss sensep sensen vocm tail sinkp sinkn icm cmfb
.ends ota_core
