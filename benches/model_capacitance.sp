incline-hold sampling and feedback capacitance for the model
.include ../spice/ota_core.spice
.include ../spice/bias.spice
.include ../spice/sampling.spice
.param vdd=1.2
.param input_common=0.72

* supply, switch levels and references
Vsupply vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
Vvocm vocm 0 0.70
Vvrefp vrefpsrc 0 0.675
Rvrefp vrefpsrc vrefp 50
Vvrefn vrefnsrc 0 0.525
Rvrefn vrefnsrc vrefn 50

* sampling copy in p1 with its top switches open
* The top plate of the p side is driven, and Cs and Cf return their current through the
* input switches to the input source, so the source current holds Cs plus Cf alone.
Irefsample irefsample 0 10u
Rrefsample irefsample 0 1meg
Xbiassample vdd 0 irefsample vbnsample vbpsample vbpcsample vfoldsample vcmisample icmsample bias
Xsample vdd 0 inpsample innsample xpsample xnsample outpsample outnsample vcmisample vrefp vrefn
+ on off off on off on
+ on off off on off on off on sampling
Xcoresample vdd 0 xpsample xnsample outpsample outnsample outpsample outnsample vocm
+ vbpsample vbpcsample vfoldsample vbnsample icmsample ota_core
Vinpsample inpsample 0 0.6
Vinnsample innsample 0 0.6
Blevelsample levelsample 0 v=v(vcmisample)
Vxpsample xpsample levelsample dc 0 ac 1
Rxnsample vcmisample xnsample 1G

* hold copy, top plates driven apart
* The Cs plates are shorted, so they sit at signal ground, and the Cf plates close on
* held outputs, so the output source current holds Cf alone. The core drives outputs of
* its own, so its transconductance stays out of that current.
Irefhold irefhold 0 10u
Rrefhold irefhold 0 1meg
Xbiashold vdd 0 irefhold vbnhold vbphold vbpchold vfoldhold vcmihold icmhold bias
Xhold vdd 0 inphold innhold xphold xnhold outphold outnhold vcmihold vrefp vrefn
+ off on off on on off
+ off on on off off on off on sampling
Xcorehold vdd 0 xphold xnhold coreoutp coreoutn coreoutp coreoutn vocm
+ vbphold vbpchold vfoldhold vbnhold icmhold ota_core
Vinphold inphold 0 0.6
Vinnhold innhold 0 0.6
Vcoreoutp coreoutp 0 0.70
Vcoreoutn coreoutn 0 0.70
Voutphold outphold 0 0.70
Voutnhold outnhold 0 0.70
Vlevelhold levelhold 0 {input_common}
Vxphold xphold levelhold dc 0 ac 1
Vxnhold xnhold levelhold dc 0 ac 1 180

.options method=gear reltol=1e-4
.control
set num_threads=1

* find the top-plate level that sampling leaves
op
let sample_level = v(vcmihold)
set operating = $curplot

* drive the top plates apart at 1 MHz
ac lin 1 1meg 1meg
let omega = 2*pi*real(frequency)
let sample_top_ff = -1e15*imag(i(vxpsample))/omega
let sample_signal_ff = 1e15*imag(i(vinpsample))/omega
let hold_top_ff = -1e15*imag(i(vxphold))/omega
let hold_feedback_ff = 1e15*imag(i(voutphold))/omega
set differential = $curplot

* drive the top plates together
* Any difference between the two currents is charge that a common-mode shift of the top
* plates puts on one side only.
alter @vxnhold[acphase]=0
ac lin 1 1meg 1meg
let hold_imbalance_ff = 1e15*(imag(i(vxnhold))-imag(i(vxphold)))/{$differential}.omega
let sample_top_ff = {$differential}.sample_top_ff
let sample_signal_ff = {$differential}.sample_signal_ff
let hold_top_ff = {$differential}.hold_top_ff
let hold_feedback_ff = {$differential}.hold_feedback_ff
let sample_level = {$operating}.sample_level
print sample_top_ff sample_signal_ff hold_top_ff hold_feedback_ff hold_imbalance_ff sample_level
print sample_top_ff sample_signal_ff hold_top_ff hold_feedback_ff hold_imbalance_ff sample_level > model_capacitance.txt
.endc
.end
