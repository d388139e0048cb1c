* OTA core with common-mode feedback

.subckt ota_core vdd vss xp xn outp outn vocm vbp vbpc vbnc vbn icm
Xota vdd vss xp xn outp outn tail vbp vbpc vbnc vbn ota
Xcmfb vdd vss outp outn vocm tail icm cmfb
.ends ota_core
