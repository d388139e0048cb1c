* Two-phase clock generator

.subckt clockgen vdd vss clk p1 p1b p1e p1eb p2 p2b

* invert clock
XMclkinvn clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 $ small, keeps the clock input load low
XMclkinvp clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ twice the NMOS for even edges

* gate phase 1
* The feedback comes from the loaded complement output, so a phase cannot start
* before the other phase has crossed its 50% point at the switches.
XMnand1na nand1 clk nand1_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ stacked pair, doubled to match the PMOS
XMnand1nb nand1_stack p2b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ stacked pair, doubled to match the PMOS
XMnand1pa nand1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ parallel pull-up, minimum drive is enough
XMnand1pb nand1 p2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ parallel pull-up, minimum drive is enough
XMearly1n early1 nand1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 $ drives the delay line and the p1e gate
XMearly1p early1 nand1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ twice the NMOS for even edges

* delay phase 1
* Long channels set the p1e lead and most of the non-overlap time.
XMslowa1n mid1 early1 vss vss sg13_lv_nmos w=0.3u l=0.75u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 $ long channel for about 0.25 ns per stage
XMslowa1p mid1 early1 vdd vdd sg13_lv_pmos w=0.6u l=0.75u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ long channel, twice the NMOS width
XMslowb1n late1 mid1 vss vss sg13_lv_nmos w=0.3u l=0.75u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 $ long channel for about 0.25 ns per stage
XMslowb1p late1 mid1 vdd vdd sg13_lv_pmos w=0.6u l=0.75u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ long channel, twice the NMOS width
XMsharp1n drive1b late1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 $ restores a fast edge after the delay line
XMsharp1p drive1b late1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ twice the NMOS for even edges
XMsplit1n drive1 drive1b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 $ makes the true polarity for the phase buffer
XMsplit1p drive1 drive1b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ twice the NMOS for even edges

* gate phase 2
XMnand2na nand2 clkb nand2_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ stacked pair, doubled to match the PMOS
XMnand2nb nand2_stack p1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ stacked pair, doubled to match the PMOS
XMnand2pa nand2 clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ parallel pull-up, minimum drive is enough
XMnand2pb nand2 p1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ parallel pull-up, minimum drive is enough
XMearly2n early2 nand2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 $ drives the delay line
XMearly2p early2 nand2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ twice the NMOS for even edges

* delay phase 2
XMslowa2n mid2 early2 vss vss sg13_lv_nmos w=0.3u l=0.75u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 $ long channel for about 0.25 ns per stage
XMslowa2p mid2 early2 vdd vdd sg13_lv_pmos w=0.6u l=0.75u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ long channel, twice the NMOS width
XMslowb2n late2 mid2 vss vss sg13_lv_nmos w=0.3u l=0.75u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 $ long channel for about 0.25 ns per stage
XMslowb2p late2 mid2 vdd vdd sg13_lv_pmos w=0.6u l=0.75u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ long channel, twice the NMOS width
XMsharp2n drive2b late2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 $ restores a fast edge after the delay line
XMsharp2p drive2b late2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ twice the NMOS for even edges
XMsplit2n drive2 drive2b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 $ makes the true polarity for the phase buffer
XMsplit2p drive2 drive2b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ twice the NMOS for even edges

* buffer p1 and p1b
XMpre1n p1_pre drive1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ fanout of about 3 into the output stage
XMpre1p p1_pre drive1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ wider for even edges (weaker PMOS)
XMpre1bn p1b_pre drive1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ matches the true pre-driver
XMpre1bp p1b_pre drive1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ matches the true pre-driver

* align complements
* A weak cross-coupled pair ties the pre-driver outputs, so the complement
* chain, which starts one gate earlier, waits for the true chain.
XMalign1n p1b_pre p1_pre vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06 $ weak, loses to the pre-driver
XMalign1p p1b_pre p1_pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ weak, loses to the pre-driver
XMalign1bn p1_pre p1b_pre vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06 $ weak, loses to the pre-driver
XMalign1bp p1_pre p1b_pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ weak, loses to the pre-driver

* drive p1 and p1b
XMout1n p1 p1_pre vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=5.44e-13 ad=2.72e-13 ps=4.56e-06 pd=2.28e-06 $ 0.3 ns edges into 150 fF at tt
XMout1p p1 p1_pre vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 as=1.224e-12 ad=6.12e-13 ps=8.56e-06 pd=4.28e-06 $ balances the NMOS edge
XMout1bn p1b p1b_pre vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=5.44e-13 ad=2.72e-13 ps=4.56e-06 pd=2.28e-06 $ same as the true output
XMout1bp p1b p1b_pre vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 as=1.224e-12 ad=6.12e-13 ps=8.56e-06 pd=4.28e-06 $ same as the true output

* buffer p2 and p2b
XMpre2n p2_pre drive2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ fanout of about 3 into the output stage
XMpre2p p2_pre drive2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ wider for even edges (weaker PMOS)
XMpre2bn p2b_pre drive2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ matches the true pre-driver
XMpre2bp p2b_pre drive2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06 $ matches the true pre-driver

* align complements
XMalign2n p2b_pre p2_pre vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06 $ weak, loses to the pre-driver
XMalign2p p2b_pre p2_pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ weak, loses to the pre-driver
XMalign2bn p2_pre p2b_pre vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=8.5e-14 ad=8.5e-14 ps=1.18e-06 pd=1.18e-06 $ weak, loses to the pre-driver
XMalign2bp p2_pre p2b_pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 $ weak, loses to the pre-driver

* drive p2 and p2b
XMout2n p2 p2_pre vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=5.44e-13 ad=2.72e-13 ps=4.56e-06 pd=2.28e-06 $ 0.3 ns edges into 150 fF at tt
XMout2p p2 p2_pre vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 as=1.224e-12 ad=6.12e-13 ps=8.56e-06 pd=4.28e-06 $ balances the NMOS edge
XMout2bn p2b p2b_pre vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=5.44e-13 ad=2.72e-13 ps=4.56e-06 pd=2.28e-06 $ same as the true output
XMout2bp p2b p2b_pre vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 as=1.224e-12 ad=6.12e-13 ps=8.56e-06 pd=4.28e-06 $ same as the true output

* gate early phase
* p1e is high only while both ends of the delay line are high. It falls with
* early1, ahead of p1, and rises with late1, together with p1.
XMenandna early_drive_b early1 enand_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ stacked pair, doubled to match the PMOS
XMenandnb enand_stack late1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ stacked pair, doubled to match the PMOS
XMenandpa early_drive_b early1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ parallel pull-up, minimum drive is enough
XMenandpb early_drive_b late1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ parallel pull-up, minimum drive is enough
XMesplitn early_drive early_drive_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 $ makes the true polarity for the p1e buffer
XMesplitp early_drive early_drive_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ twice the NMOS for even edges

* buffer p1e and p1eb
XMepren p1e_pre early_drive vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 $ scaled to the 60 fF load
XMeprep p1e_pre early_drive vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=2.38e-13 ad=2.38e-13 ps=2.08e-06 pd=2.08e-06 $ wider for even edges (weaker PMOS)
XMeprebn p1eb_pre early_drive_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 $ matches the true pre-driver
XMeprebp p1eb_pre early_drive_b vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 as=2.38e-13 ad=2.38e-13 ps=2.08e-06 pd=2.08e-06 $ matches the true pre-driver

* align p1e complements
XMealignn p1eb_pre p1e_pre vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=6.8e-14 ad=6.8e-14 ps=1.08e-06 pd=1.08e-06 $ weak, loses to the pre-driver
XMealignp p1eb_pre p1e_pre vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 $ weak, loses to the pre-driver
XMealignbn p1e_pre p1eb_pre vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=6.8e-14 ad=6.8e-14 ps=1.08e-06 pd=1.08e-06 $ weak, loses to the pre-driver
XMealignbp p1e_pre p1eb_pre vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 $ weak, loses to the pre-driver

* drive p1e and p1eb
XMeoutn p1e p1e_pre vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=2.38e-13 ad=2.38e-13 ps=2.08e-06 pd=2.08e-06 $ 0.3 ns edges into 60 fF at tt
XMeoutp p1e p1e_pre vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 $ balances the NMOS edge
XMeoutbn p1eb p1eb_pre vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=2.38e-13 ad=2.38e-13 ps=2.08e-06 pd=2.08e-06 $ same as the true output
XMeoutbp p1eb p1eb_pre vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 $ same as the true output

.ends clockgen
