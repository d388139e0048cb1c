* Sub-converter

* Latched comparator
* The two input pairs share the drains, so the decision is on (sig - sigb) - (refb - ref).
.subckt subadc_comparator vdd vss sig sigb ref refb clk outa outb

* Integrate both pairs when clk rises
XMtailsig tailsig clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ own tail for each pair, so a pair cannot take the other's current
XMtailref tailref clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ matches XMtailsig
XMsig da sig tailsig vss sg13_lv_nmos w=24u l=0.6u ng=12 as=4.76e-12 ad=4.08e-12 ps=3.276e-05 pd=2.808e-05 $ 14.4 um2 keeps the threshold sigma near 4 mV with the latch
XMsigb db sigb tailsig vss sg13_lv_nmos w=24u l=0.6u ng=12 as=4.76e-12 ad=4.08e-12 ps=3.276e-05 pd=2.808e-05 $ matches XMsig
XMref da ref tailref vss sg13_lv_nmos w=24u l=0.6u ng=12 as=4.76e-12 ad=4.08e-12 ps=3.276e-05 pd=2.808e-05 $ equal to the signal pair for a unit threshold gain
XMrefb db refb tailref vss sg13_lv_nmos w=24u l=0.6u ng=12 as=4.76e-12 ad=4.08e-12 ps=3.276e-05 pd=2.808e-05 $ matches XMref

* Regenerate
XMlatna outa outb da vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04e-12 ad=1.02e-12 ps=1.336e-05 pd=6.68e-06 $ short and wide, fast regeneration on 0.78 um2 of matching area
XMlatnb outb outa db vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04e-12 ad=1.02e-12 ps=1.336e-05 pd=6.68e-06 $ matches XMlatna
XMlatpa outa outb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36e-12 ad=6.8e-13 ps=9.36e-06 pd=4.68e-06 $ returns the losing output to vdd quickly
XMlatpb outb outa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36e-12 ad=6.8e-13 ps=9.36e-06 pd=4.68e-06 $ matches XMlatpa

* Reset every inner node in p1
XMresa outa clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ resets within a nanosecond, small clock load
XMresb outb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ matches XMresa
XMresda da clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ clears the pair drains, so no decision is remembered
XMresdb db clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ matches XMresda
.ends subadc_comparator

* Inverter
.subckt subadc_inv a y vdd vss
XMn y a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 $ small logic gate
XMp y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ twice the NMOS for even edges
.ends subadc_inv

* Inverter with a high threshold
* Its output falls only once the input is well above the comparator's metastable level.
.subckt subadc_inv_high a y vdd vss
XMn y a vss vss sg13_lv_nmos w=0.22u l=3u ng=1 as=7.48e-14 ad=7.48e-14 ps=1.12e-06 pd=1.12e-06 $ weak pull-down, threshold near 0.65 V at ss_cold and 0.9 V at ff_hot
XMp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ strong pull-up against it
.ends subadc_inv_high

* Two-input NAND
.subckt subadc_nand2 a b y vdd vss
XMna y a stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ stacked pair, wider than the inverter
XMnb stack b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ stacked pair, wider than the inverter
XMpa y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ parallel pull-up, as the inverter
XMpb y b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ parallel pull-up, as the inverter
.ends subadc_nand2

* Two-input NOR
.subckt subadc_nor2 a b y vdd vss
XMna y a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 $ parallel pull-down, as the inverter
XMnb y b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=1.36e-13 ad=1.36e-13 ps=1.48e-06 pd=1.48e-06 $ parallel pull-down, as the inverter
XMpa y a stack vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 $ stacked pair, twice the inverter PMOS
XMpb stack b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 $ stacked pair, twice the inverter PMOS
.ends subadc_nor2

* Three-input NAND
.subckt subadc_nand3 a b c y vdd vss
XMna y a stack1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ stack of three, twice the inverter NMOS
XMnb stack1 b stack2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ stack of three, twice the inverter NMOS
XMnc stack2 c vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ stack of three, twice the inverter NMOS
XMpa y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ parallel pull-up, as the inverter
XMpb y b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ parallel pull-up, as the inverter
XMpc y c vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ parallel pull-up, as the inverter
.ends subadc_nand3

* AND-OR-invert, y = not((a and b) or (c and d))
.subckt subadc_aoi22 a b c d y vdd vss
XMna y a stacka vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ stacked pair, as the NAND
XMnb stacka b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ stacked pair, as the NAND
XMnc y c stackc vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ stacked pair, as the NAND
XMnd stackc d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 $ stacked pair, as the NAND
XMpa y a pstack vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 $ series with the c-d pair, twice the inverter PMOS
XMpb y b pstack vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 $ series with the c-d pair, twice the inverter PMOS
XMpc pstack c vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 $ series with the a-b pair, twice the inverter PMOS
XMpd pstack d vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 $ series with the a-b pair, twice the inverter PMOS
.ends subadc_aoi22

* Enable driver with its complement
.subckt subadc_enable on ready en enb vdd vss
Xgate on ready gate vdd vss subadc_nand2
Xsplit gate drive vdd vss subadc_inv
XMoutn en gate vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=2.38e-13 ad=2.38e-13 ps=2.08e-06 pd=2.08e-06 $ 0.3 ns edges into 60 fF at tt
XMoutp en gate vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 $ balances the NMOS edge
XMoutbn enb drive vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=2.38e-13 ad=2.38e-13 ps=2.08e-06 pd=2.08e-06 $ same as the true output
XMoutbp enb drive vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 $ same as the true output
.ends subadc_enable

* Clock gate
* Wide stacked pull-ups give the comparator clocks a fast rising edge, which starts the decision.
.subckt subadc_clock_gate a b y vdd vss
XMna y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ resets both comparators within the p1e lead
XMnb y b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ holds the clock low in the gain-of-two mode
XMpa y a stack vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36e-12 ad=6.8e-13 ps=9.36e-06 pd=4.68e-06 $ about 50 ps into the two comparators' clock gates
XMpb stack b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36e-12 ad=6.8e-13 ps=9.36e-06 pd=4.68e-06 $ stacked pair, equal to XMpa
.ends subadc_clock_gate

.subckt subadc vdd vss inp inn vrefp vrefn mdac p1e p1eb p2 p2b dhi dlo ezero ezerob eplus eplusb eminus eminusb

* Divide the references 3:2:3
* Eight equal units keep the tap ratio to their matching.
XRl1 vrefn ladder1 vss rhigh w=0.5e-6 l=2.43e-6 m=1 b=0 $ 8.2 kOhm unit, 65 kOhm in all for 2.3 uA from the references
XRl2 ladder1 ladder2 vss rhigh w=0.5e-6 l=2.43e-6 m=1 b=0 $ same unit
XRl3 ladder2 tapl vss rhigh w=0.5e-6 l=2.43e-6 m=1 b=0 $ same unit
XRl4 tapl ladder4 vss rhigh w=0.5e-6 l=2.43e-6 m=1 b=0 $ same unit
XRl5 ladder4 taph vss rhigh w=0.5e-6 l=2.43e-6 m=1 b=0 $ same unit
XRl6 taph ladder6 vss rhigh w=0.5e-6 l=2.43e-6 m=1 b=0 $ same unit
XRl7 ladder6 ladder7 vss rhigh w=0.5e-6 l=2.43e-6 m=1 b=0 $ same unit
XRl8 ladder7 vrefp vss rhigh w=0.5e-6 l=2.43e-6 m=1 b=0 $ same unit

* Hold the taps against kickback
* The taps see 15 kOhm, and the reference pairs draw channel charge from them at every
* decision. The capacitor between the taps holds their difference, which sets the thresholds.
XCtapl tapl vss cap_cmim w=18.2u l=18.2u $ 500 fF
XCtaph taph vss cap_cmim w=18.2u l=18.2u $ matches XCtapl
XCtaps tapl taph cap_cmim w=25.8u l=25.8u $ 1 pF keeps the kick on the difference under 0.5 mV

* Stop the comparators in the gain-of-two mode
* With mdac low they stay in reset, so they draw nothing and kick nothing back.
Xmdacb mdac mdacb vdd vss subadc_inv
Xclockgate p1e mdacb clock vdd vss subadc_clock_gate

* Compare against both thresholds when p1e falls
Xcomphi vdd vss inp inn tapl taph clock hia hib subadc_comparator
Xcomplo vdd vss inp inn taph tapl clock loa lob subadc_comparator

* Qualify each decision
* A side is set only when its output is low and the other output is back above the
* high threshold. Both outputs fall together to near mid-rail before they part, and
* that state must set nothing. The gates load both outputs alike whatever was decided before.
Xhighhia hia hiah vdd vss subadc_inv_high
Xhighhib hib hibh vdd vss subadc_inv_high
Xsethi hia hibh sethi vdd vss subadc_nor2
Xresethi hib hiah resethi vdd vss subadc_nor2
Xhighloa loa loah vdd vss subadc_inv_high
Xhighlob lob lobh vdd vss subadc_inv_high
Xsetlo loa lobh setlo vdd vss subadc_nor2
Xresetlo lob loah resetlo vdd vss subadc_nor2

* Hold each decision
Xlatchhi resethi highb high vdd vss subadc_nor2
Xlatchhib sethi high highb vdd vss subadc_nor2
Xlatchlo resetlo lowb low vdd vss subadc_nor2
Xlatchlob setlo low lowb vdd vss subadc_nor2

* Decode the code
* Every term needs a qualified decision from both comparators, so a term is the
* valid code itself and no ready node rises while either comparator is undecided.
* The terms clear when p1e resets the comparators, after p2 has fallen.
Xplus sethi setlo mdac plusn vdd vss subadc_nand3
Xreadyplus plusn readyplus vdd vss subadc_inv
Xminus resethi resetlo mdac minusn vdd vss subadc_nand3
Xreadyminus minusn readyminus vdd vss subadc_inv
Xzero resethi setlo sethi resetlo zeron vdd vss subadc_aoi22
Xreadyzero zeron mdac readyzero vdd vss subadc_nand2

* Drive the code outputs
Xdhigate high mdac dhib vdd vss subadc_nand2
Xdhi dhib dhi vdd vss subadc_inv
Xdlo lowb mdac dlo vdd vss subadc_nand2

* Enable the bottom-plate switches in p2
Xezero p2 readyzero ezero ezerob vdd vss subadc_enable
Xeplus p2 readyplus eplus eplusb vdd vss subadc_enable
Xeminus p2 readyminus eminus eminusb vdd vss subadc_enable

.ends subadc
