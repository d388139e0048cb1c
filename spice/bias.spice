* Bias generator

.subckt bias vdd vss iref vbn vbp vbpc vfold vcmi icm

* PMOS reference
* folding-source density at 10 uA
XMP1 vfold vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44e-12 ad=2.72e-12 ps=3.336e-05 pd=1.668e-05
* cascode at 10 uA, its source is vfold, the level the OTA boosters hold the folding nodes at
XMP2 vbp vbpc vfold vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08e-12 ad=2.72e-12 ps=2.604e-05 pd=1.736e-05
* Link the reference pin to vbp. The port list keeps them apart, and the
* device carries the pin current below vbp, so vbp sees no drop.
XML vbp vdd iref vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06

* NMOS reference
* twice XMP1, 20 uA, so the sink reference is large enough to match
XMP3 nref_top vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.16e-12 ad=5.44e-12 ps=5.004e-05 pd=3.336e-05
* twice XMP2
XMP4 nref_high vbpc nref_top vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=6.8e-12 ad=5.44e-12 ps=4.34e-05 pd=3.472e-05
* OTA NMOS cascode density at 20 uA
XMN2 nref_high nboost nref_mid vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04e-12 ad=1.02e-12 ps=1.336e-05 pd=6.68e-06
* Hold the reference sink drain with a copy of the OTA's cascode booster, so that
* the reference and the OTA sinks see the same drain voltage.
XMNB nboost nref_mid vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ copy of the OTA booster XM11
XMPB nboost vbp vdd vdd sg13_lv_pmos w=4.8u l=1u ng=1 as=1.632e-12 ad=1.632e-12 ps=1.028e-05 pd=1.028e-05 $ 3 uA, copy of the booster load XM13
* output-sink density at 20 uA, 24 um2 of gate
* Its threshold spread sets both sink currents, so it is sized for matching.
XMN1 nref_mid vbn vss vss sg13_lv_nmos w=12u l=2u ng=4 as=3.06e-12 ad=2.04e-12 ps=2.004e-05 pd=1.336e-05
* Drive vbn from a follower so that XMN2 drains near 0.7 V like the OTA cascode.
* With vbn on XMN2 drain directly, its DIBL put the OTA sinks 1% high.
XMN3 vdd nref_high vbn vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
* follower load, about 15 uA
* The follower drives every sink gate, about 1 pF, so its pole must sit well above the loop crossover.
XMN4 vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
* 1.2 pF, dominant pole of the follower loop
XC2 nref_high vss cap_cmim w=28u l=28u

* NMOS cascode gate
* about 2 uA
XMP5 vbnc vbp vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
* weak diode, sink Vds 50 to 120 mV over Vdsat
XMN5 vbnc vbnc vss vss sg13_lv_nmos w=0.4u l=7u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06

* PMOS cascode gate
* Ten times XMN5 at twice its length, so that vbpc sits on a low impedance and
* its drain barely moves the current. vbpc then rides on vdd at 1 MHz, and so do
* vfold and the folding nodes, which keeps supply ripple out of mismatched sources.
XMN6 vbpc vbnc vss vss sg13_lv_nmos w=4u l=14u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
* diode, sets the folding-source replica drain 0.12 to 0.16 V under vdd
XMP6 vbpc vbpc vdd vdd sg13_lv_pmos w=5.8u l=3u ng=1 as=1.972e-12 ad=1.972e-12 ps=1.228e-05 pd=1.228e-05

* CMFB reference current
* copy of one folding source, 60 uA
XMP7 icm_mid vbp vdd vdd sg13_lv_pmos w=96u l=1u ng=12 as=1.904e-11 ad=1.632e-11 ps=0.0001168 pd=0.0001001
* twice the OTA cascode, because it carries the full 60 uA
XMP8 icm vbpc icm_mid vdd sg13_lv_pmos w=96u l=0.5u ng=24 as=1.768e-11 ad=1.632e-11 ps=0.0001128 pd=0.0001042
* Hold icm still against the sense node. The CMFB devices on icm are 192 um wide, and
* without the capacitor their gate follows the sense node above 100 MHz and the
* common-mode loop loses phase in sampling.
XC3 icm vss cap_cmim w=25.8u l=25.8u $ 1 pF

* Input common-mode replica
* about 20 uA, set by the kick settling and not by the replica
XMP9 vcmi vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.16e-12 ad=5.44e-12 ps=5.004e-05 pd=3.336e-05
* input-pair finger width and density at 21 uA
XMN9 vcmi vcmi cmi_tail vss sg13_lv_nmos w=14u l=0.3u ng=3 as=3.173e-12 ad=3.173e-12 ps=2.003e-05 pd=2.003e-05
* Copy the CMFB tail device as a diode at its own density. The OTA tail then sits at the
* drain level of the CMFB reference device at every corner, so the two carry equal currents.
XMN10 cmi_tail cmi_tail vss vss sg13_lv_nmos w=30u l=2u ng=5 as=6.12e-12 ad=6.12e-12 ps=3.804e-05 pd=3.804e-05

* Wire loads
* 0.1 fF per um of Metal2, 200 um guessed from the bias block to the core
C_vbp vbp vss 20f
C_vbpc vbpc vss 20f
C_vbn vbn vss 20f
C_vfold vfold vss 20f
C_vcmi vcmi vss 20f
C_icm icm vss 20f

* XC2 and XC3 have their bottom plates on vss, so their plate parasitics need no element.

.ends bias
