* Sampling network

* Input switch
.subckt sampling_switch_input line plate on onb vdd vss
XN plate on line vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 $ carries the low half of the input range
XP plate onb line vdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.04e-12 ad=1.02e-12 ps=1.336e-05 pd=6.68e-06 $ twice the NMOS width to flatten the resistance from 0.6 to 0.675 V at ss_cold
.ends sampling_switch_input

* Top-plate switch
.subckt sampling_switch_top line plate on onb vdd vss
XN plate on line vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04e-12 ad=1.02e-12 ps=1.336e-05 pd=6.68e-06 $ top plate sits at vcmi near 0.69 V, where Vgs is only about 0.5 V
XP plate onb line vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72e-12 ad=1.36e-12 ps=1.736e-05 pd=8.68e-06 $ does most of the work at vcmi, sized for a 6 kOhm series path at ss_cold
.ends sampling_switch_top

* Hold switch
.subckt sampling_switch_hold line plate on onb vdd vss
XN plate on line vss sg13_lv_nmos w=5u l=0.4u ng=2 as=1.7e-12 ad=8.5e-13 ps=1.136e-05 pd=5.68e-06 $ carries the shorted Cs plates near 0.63 V and the low output swing, 0.4 um conducts better there than 0.3 um
XP plate onb line vdd sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05 $ does the work at 0.70 V and above
.ends sampling_switch_hold

* Reference switch
.subckt sampling_switch_reference line plate on onb vdd vss
XN plate on line vss sg13_lv_nmos w=5u l=0.4u ng=2 as=1.7e-12 ad=8.5e-13 ps=1.136e-05 pd=5.68e-06 $ does the work at vrefn (0.525 V), 1.2 kOhm with the PMOS at ss_cold
XP plate onb line vdd sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4e-12 ad=1.7e-12 ps=2.136e-05 pd=1.068e-05 $ does the work at vrefp (0.675 V), 1.8 kOhm at ss_cold against 2 kOhm
.ends sampling_switch_reference

* Output reset switch
.subckt sampling_switch_reset line plate on onb vdd vss
XN plate on line vss sg13_lv_nmos w=2u l=0.3u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ only clears the outputs within a 30 ns phase
XP plate onb line vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36e-12 ad=6.8e-13 ps=9.36e-06 pd=4.68e-06 $ outputs sit near 0.70 V where the PMOS conducts
.ends sampling_switch_reset

.subckt sampling vdd vss inp inn xp xn outp outn vcmi vrefp vrefn p1 p1b p1e p1eb p2 p2b
+ rst rstb ezero ezerob eplus eplusb eminus eminusb

* Track the input on p1
Xinsp inp bsp p1 p1b vdd vss sampling_switch_input
Xinfp inp bfp p1 p1b vdd vss sampling_switch_input
Xinsn inn bsn p1 p1b vdd vss sampling_switch_input
Xinfn inn bfn p1 p1b vdd vss sampling_switch_input

* Hold the top plates at vcmi until p1e falls
Xtopp vcmi xp p1e p1eb vdd vss sampling_switch_top
Xtopn vcmi xn p1e p1eb vdd vss sampling_switch_top

* Sampling and feedback capacitors
* PLUS is the TopMetal1 plate, which sits over its own larger Metal5 plate (MINUS), so PLUS goes to the OTA input.
XCsp xp bsp cap_cmim w=9.95u l=9.95u $ 150 fF at cap_typ
XCfp xp bfp cap_cmim w=9.95u l=9.95u $ equal to Cs for a gain of two
XCsn xn bsn cap_cmim w=9.95u l=9.95u $ mirror of XCsp
XCfn xn bfn cap_cmim w=9.95u l=9.95u $ mirror of XCfp

* Close the loop on p2
Xholdp outp bfp p2 p2b vdd vss sampling_switch_hold
Xholdn outn bfn p2 p2b vdd vss sampling_switch_hold

* Short the Cs plates for D = 0
Xshort bsp bsn ezero ezerob vdd vss sampling_switch_hold

* Drive the Cs plates for D = +1
Xplusp vrefp bsp eplus eplusb vdd vss sampling_switch_reference
Xplusn vrefn bsn eplus eplusb vdd vss sampling_switch_reference

* Drive the Cs plates for D = -1
Xminusp vrefn bsp eminus eminusb vdd vss sampling_switch_reference
Xminusn vrefp bsn eminus eminusb vdd vss sampling_switch_reference

* Reset the outputs
Xreset outp outn rst rstb vdd vss sampling_switch_reset

* Load the outputs on p1 only
* With the outputs shorted in sampling, only these keep the common-mode loop stable. In hold
* the next stage loads the outputs, so the capacitors are let float and slow neither loop.
XCcompp outp compp cap_cmim w=11.5u l=11.5u $ 200 fF
XCcompn outn compn cap_cmim w=11.5u l=11.5u $ matches XCcompp
XMcompp compp p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ 1 kOhm, small for little injection into the floating plate
XMcompn compn p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ matches XMcompp

* Bottom-plate parasitics
* The cap_cmim model has no plate parasitics. Each Metal5 plate is 11.15 um square (0.6 um past the MIM layer),
* which gives 0.9 fF of area and 1.2 fF of fringe to substrate at 7.1 aF/um2 and 27.5 aF/um (kit extraction table),
* and 20 um of Metal2 to the switches adds 1.5 fF at 0.075 fF/um. Each Cs plate has 20 um more to its two
* reference switches.
Cbsp bsp vss 5.1f
Cbfp bfp vss 3.6f
Cbsn bsn vss 5.1f
Cbfn bfn vss 3.6f
Ccompp compp vss 4f
Ccompn compn vss 4f

* Wire loads
* Estimated as 0.075 fF per um of Metal2, with 40 um on each top plate net and 60 um on each output net.
Cwxp xp vss 3f
Cwxn xn vss 3f
Cwoutp outp vss 4.5f
Cwoutn outn vss 4.5f

* Reference wire loads
* Estimated at 0.075 fF/um, with 60 um of Metal2 on each reference net past the four reference switches.
Cwvrefp vrefp vss 4.5f
Cwvrefn vrefn vss 4.5f

.ends sampling
