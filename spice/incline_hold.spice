* incline-hold residue stage

.subckt incline_hold vdd vss inp inn outp outn clk iref vocm mdac vrefp vrefn dhi dlo
Xclock vdd vss clk p1 p1b p1e p1eb p2 p2b clockgen
Xbias vdd vss iref vbn vbp vbpc vfold vcmi icm bias
Xsubadc vdd vss inp inn vrefp vrefn mdac p1e p1eb p2 p2b dhi dlo ezero ezerob eplus eplusb eminus eminusb subadc
Xsample vdd vss inp inn xp xn outp outn vcmi vrefp vrefn p1 p1b p1e p1eb p2 p2b
+ p1 p1b ezero ezerob eplus eplusb eminus eminusb sampling
Xcore vdd vss xp xn outp outn outp outn vocm vbp vbpc vfold vbn icm ota_core

* clock wire loads
* Estimated at 0.1 fF/um of Metal2 over 100 um from the clock generator to the switches.
Cwp1 p1 vss 10f
Cwp1b p1b vss 10f
Cwp1e p1e vss 10f
Cwp1eb p1eb vss 10f
Cwp2 p2 vss 10f
Cwp2b p2b vss 10f

* enable wire loads
* Estimated at 0.1 fF/um of Metal2 over 50 um, with the sub-converter placed beside the Cs switches.
Cwezero ezero vss 5f
Cwezerob ezerob vss 5f
Cweplus eplus vss 5f
Cweplusb eplusb vss 5f
Cweminus eminus vss 5f
Cweminusb eminusb vss 5f
.ends incline_hold
