* Folded-cascode OTA

* PMOS cascode booster
* The booster input sits near the folding node, 0.1 to 0.2 V under vdd, so an NMOS pair
* takes it and folds into PMOS sources, leaving the output low enough for the cascode gate.
.subckt ota_booster vdd vss fold ref gate vbp vbpc vbn
XB1 sidea fold btail vss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 $ 7.5 uA, weak inversion for gm
XB2 sideb ref btail vss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05 $ matches XB1
XB3 btail vbn vss vss sg13_lv_nmos w=9u l=2u ng=3 as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05 $ 15 uA, output-sink density
XB4 sidea vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=3 as=5.44e-12 ad=5.44e-12 ps=3.336e-05 pd=3.336e-05 $ 15 uA, folding-source density
XB5 sideb vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=3 as=5.44e-12 ad=5.44e-12 ps=3.336e-05 pd=3.336e-05 $ matches XB4
XB6 gate vbpc sidea vdd sg13_lv_pmos w=12u l=0.5u ng=3 as=2.72e-12 ad=2.72e-12 ps=1.736e-05 pd=1.736e-05 $ 7.5 uA, bias-cascode density
XB7 mirror vbpc sideb vdd sg13_lv_pmos w=12u l=0.5u ng=3 as=2.72e-12 ad=2.72e-12 ps=1.736e-05 pd=1.736e-05 $ matches XB6
XB8 mirror mirror vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 $ 7.5 uA, short to keep the mirror pole above the booster loop crossover
XB9 gate mirror vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 $ matches XB8
XC1 gate vss cap_cmim w=11.5u l=11.5u $ 200 fF, sets the booster loop crossover below the folding-node pole
.ends ota_booster

.subckt ota vdd vss xp xn outp outn tail sinkp sinkn vbp vbpc vfold vbn

* input pair
* xp drives the outp side, so outp falls as xp rises
XM1 foldp xp tail vss sg13_lv_nmos w=20u l=0.3u ng=4 as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05 $ gm/Id near 20 at 30 uA, small gate for feedback factor
XM2 foldn xn tail vss sg13_lv_nmos w=20u l=0.3u ng=4 as=5.1e-12 ad=3.4e-12 ps=3.204e-05 pd=2.136e-05 $ matches XM1

* folding sources
XM3 foldp vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=12 as=1.904e-11 ad=1.632e-11 ps=0.0001168 pd=0.0001001 $ 60 uA, long for output resistance, wide for headroom
XM4 foldn vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=12 as=1.904e-11 ad=1.632e-11 ps=0.0001168 pd=0.0001001 $ matches XM3

* regulated PMOS cascodes
* Each booster holds its folding node on vfold, the bias block's replica of a folding source,
* so the sources copy the replica current at its own drain voltage even with little headroom.
XM5 outp gatep foldp vdd sg13_lv_pmos w=48u l=0.3u ng=12 as=9.52e-12 ad=8.16e-12 ps=6.076e-05 pd=5.208e-05 $ 30 uA, weak inversion for low Vdsat
XM6 outn gaten foldn vdd sg13_lv_pmos w=48u l=0.3u ng=12 as=9.52e-12 ad=8.16e-12 ps=6.076e-05 pd=5.208e-05 $ matches XM5
Xboostp vdd vss foldp vfold gatep vbp vbpc vbn ota_booster
Xboostn vdd vss foldn vfold gaten vbp vbpc vbn ota_booster

* regulated NMOS cascodes
* Each cascode gate is driven by a one-transistor booster that holds its source, because the kit's short devices give a gain per stage near 20 only.
XM7 outp boostp sinkp vss sg13_lv_nmos w=9u l=0.5u ng=3 as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05 $ 30 uA
XM8 outn boostn sinkn vss sg13_lv_nmos w=9u l=0.5u ng=3 as=2.04e-12 ad=2.04e-12 ps=1.336e-05 pd=1.336e-05 $ matches XM7
XM11 boostp sinkp vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 $ booster, long to hold the sink drain near 0.33 V, so the CMFB sinks stay saturated at ff_hot
XM12 boostn sinkn vss vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 $ matches XM11
XM13 boostp vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1 as=1.632e-12 ad=1.632e-12 ps=1.028e-05 pd=1.028e-05 $ 3 uA booster load, a slice of XM3
XM14 boostn vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1 as=1.632e-12 ad=1.632e-12 ps=1.028e-05 pd=1.028e-05 $ matches XM13
XC4 boostp vss cap_cmim w=5u l=5u $ 40 fF, keeps the booster loop crossover under the sink-node pole
XC5 boostn vss cap_cmim w=5u l=5u $ matches XC4

.ends ota
