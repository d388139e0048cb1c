# incline-hold datasheet

incline-hold is a fully differential switched-capacitor stage on IHP SG13G2 with two modes: a gain of two, and the residue mode of a 1.5-bit MDAC. You place it as the first residue stage of a 7-bit pipeline ADC. It samples a 0.3 V peak-to-peak differential input at 16 MS/s with bottom-plate sampling onto 150 fF cap_cmim capacitors and, in the following hold phase, drives twice that input onto the next stage's sampling capacitors at a 0.70 V output common mode. The amplifier is an NMOS-input folded-cascode OTA with regulated cascodes, and its output common mode is held by triode common-mode feedback: each output is sensed on an NMOS device in triode, the two sense devices together match a reference device of their combined width on vocm, and their common node steers both the input-pair tail and the two output sinks.

In the residue mode (mdac at vdd) a 1.5-bit sub-converter resolves the sampled input vin into D = +1 above +37.5 mV, D = 0 between and D = -1 below -37.5 mV, the Cs bottom plates go to the references in hold for D = +-1, and the stage holds 2 vin - D Vref with Vref = 0.15 V, which stays within +-Vref while a threshold error and half the stage's output offset add up to less than 37.5 mV. Every row of the specification is judged in the gain-of-two mode.

Every hold sample is valid 28 ns after the hold phase begins. The figures below hold from 1.14 to 1.26 V and from 0 to 85 C.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | 0.35 mA at 1.2 V, typical |
| vss | supply | 0 V | |
| inp, inn | input | 0.6 V common mode, 0.3 V peak to peak differential | driven through 50 Ohm with 1 ns edges in every testbench |
| outp, outn | output | 0.70 V common mode, 0.6 V peak to peak differential in hold | valid 28 ns into hold; loaded by a copy of the stage's own sampling network (Cs and Cf of 150 fF a side), whose Cf plates hold a residue of up to 0.3 V differential from its last hold |
| clk | input | 0 V and vdd, 16 MHz | high for sampling (p1), low for hold (p2); 1 ns edges through 50 Ohm |
| iref | bias | 10 uA | sink 10 uA into the pin from the ADC's bias generator |
| vocm | input | 0.70 V | gate of the CMFB reference device only, so it draws no DC current |
| mdac | input | 0 or vdd, static | vdd selects the residue mode; 0 keeps the gain-of-two stage with D forced to 0 and the comparators held in reset; change it only between conversions, because when it falls in mid-hold the short and a reference pair conduct together for about one gate delay |
| vrefp, vrefn | reference | 0.675 V and 0.525 V | from the ADC's reference generator, through 50 Ohm in every testbench; the ladder draws 2.3 uA, which drops Vref by about 0.23 mV at tt through the two feeds, and each Cs plate takes about 10 fC a hold |
| dhi, dlo | output | 0 or vdd | thermometer code, valid from the decision through hold: dhi above +37.5 mV, dlo above -37.5 mV, D = dhi + dlo - 1; 10 fF load in every testbench |

The outputs are shorted together during sampling, so every hold starts from zero differential output. During sampling each output also carries 200 fF to vss, which the stage drops in hold. The clock generator makes the two phases with 0.65 to 1.16 ns of non-overlap and lets the top-plate switches open 0.47 to 0.67 ns before the input switches, measured in the stage with its own loads (`doc/design_notes.rst`, clock generator table).

## Operating conditions

| Corner | Process | VDD (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 | 27 | typical |
| ss_cold | slow | 1.14 | 0 | worst case |
| ss_hot | slow | 1.14 | 85 | worst case |
| ff_hot | fast | 1.26 | 85 | best case |

Mismatch is run at every corner with ten fixed seeds for supply rejection, gain error, the output common mode and offset, and the sub-converter's thresholds.

## Performance

In the runs below the OTA core is extracted from its drawn layout (capacitance only), and the bias generator, sampling network, clock generator and sub-converter are schematics with estimated junction areas and wire loads. The typical column is tt without mismatch unless the row is taken over mismatch samples. The worst figure is over the four corners and, where the row asks for it, over the mismatch samples.

The figures below come from `.ci/run` in a clean clone of commit f9ad75e with an empty HOME, read from its table and run folders. signoff's run of the stage ended with every gating row met except the two model rows that stand open in `signoff/pending` (unexplained_ratio and settling_ratio), and with the stretch row supply_rejection_stretch missed, which gates nothing; its verdict is SIGNOFF OPEN, which is not a sign-off.

| Row | Limit | Bench | Typical (tt) | Worst, where | Margin | Core |
|---|---|---|---|---|---|---|
| function_typical, hold-sample error | at most 0.39 % | stage_transfer | 0.024 % | 0.024 %, tt | 0.366 % | extracted |
| function, hold-sample error | at most 0.39 % | stage_transfer | 0.024 % | 0.047 %, ff_hot | 0.343 % | extracted |
| gain_error, with mismatch | at most 0.5 % | stage_transfer, 10 samples a corner | 0.138 % (worst of 10), 0.022 % without mismatch | 0.177 %, ff_hot sample 9 | 0.323 % | extracted |
| settling, 28 ns into hold, worst of five steps | at most 0.39 % | stage_step | 0.0021 % | 0.0353 %, ff_hot | 0.3547 % | extracted |
| supply_rejection, worst sample and level | at least 46 dB | stage_ripple, 10 samples at tt | 52.7 dB (worst of 10) | 52.7 dB, tt sample 9 | 6.7 dB | extracted |
| dm_phase_margin, lower of D = 0 and D = +1 | at least 60 deg | loop_dm | 80.5 deg | 78.7 deg, ff_hot | 18.7 deg | extracted |
| cm_phase_margin, lowest of hold (D = 0, D = +1) and p1 | at least 50 deg | loop_cm | 68.0 deg | 66.0 deg, ss_hot (p1) | 16.0 deg | extracted |
| output_cm | at most 40 mV | stage_transfer | 10.8 mV | 17.1 mV, ff_hot | 22.9 mV | extracted |
| input_noise, .noise estimate plus kT/C | at most 0.5 mV | stage_noise | 0.275 mV | 0.325 mV, ff_hot | 0.175 mV | extracted |
| supply_current (tt only) | at most 0.6 mA | stage_transfer | 0.352 mA | 0.352 mA, tt | 0.248 mA | extracted |
| cmfb_triode, sense-device triode margin | at least 0 mV | cmfb_triode | 179 mV | 123 mV, ss_cold | 123 mV | extracted |
| startup, supply ramp to first good hold | at most 3 us | stage_startup | 0.82 us | 0.95 us, ss_hot | 2.05 us | extracted |
| model_agreement, model against transistors | at most 0.1 % | model_agreement | 0.0020 % | 0.0193 %, ff_hot | 0.0807 % | model against extracted |
| settling_stretch | at most 0.1 % | stage_step | 0.0021 % | 0.0353 %, ff_hot | 0.0647 % | extracted, met (stretch) |
| supply_rejection_stretch | at least 60 dB | stage_ripple, 10 samples at tt | 52.7 dB (worst of 10) | 52.7 dB, tt sample 9 | -7.3 dB | extracted, missed (stretch, gates nothing) |
| local_loop_margin (own) | at least 60 deg | local_loops | 66.9 deg | 64.9 deg, ff_hot | 4.9 deg | schematic copies |
| output_cm_mismatch (own) | at most 40 mV | stage_transfer, 10 samples a corner | 14.6 mV (worst of 10) | 19.9 mV, ff_hot sample 6 | 20.1 mV | extracted |
| output_offset (own) | at most 18 mV | stage_transfer, 10 samples a corner | 10.45 mV (worst of 10), 0.08 mV without mismatch | 11.04 mV, ff_hot sample 10 | 6.96 mV | extracted |
| cm_settling (own), worst of five steps | at most 1 mV | stage_step | 0.38 mV | 0.64 mV, ff_hot | 0.36 mV | extracted |
| supply_rejection_corners (own) | at least 46 dB | stage_ripple, 10 samples a corner | 52.7 dB (worst of 10) | 50.1 dB, ss_hot sample 9 | 4.1 dB | extracted |
| residue_memory (own) | at most 0.01 % | stage_memory | 0.00021 % | 0.00024 %, ff_hot | 0.00976 % | extracted |
| unexplained_ratio (own) | at most 0.25 | model_agreement | 0.083 | 0.409, ff_hot (0.369 at ss_cold) | -0.159, missed | model against extracted, in `signoff/pending` |
| settling_ratio (own) | 0.5 to 2 | model_agreement | 0.169 | 0.0199, ff_hot (met only at ss_hot, 0.531) | missed | model against extracted, in `signoff/pending` |
| residue_error (own), residue mode, without mismatch | at most 2.34 mV | residue_transfer | 0.31 mV | 0.44 mV, ff_hot | 1.90 mV | extracted; its ten mismatch samples are not run, in `signoff/pending` |
| residue_step (own) | at most 2.34 mV | residue_transfer | 0.29 mV | 0.44 mV, ff_hot | 1.90 mV | extracted |
| code_errors (own), every hold 15 mV or more from both thresholds | 0 | residue_transfer | 0 | 0 at every corner |  | extracted |
| decision_slack (own), in the stage, 1 mV outside the running threshold | at least 0.3 ns | residue_transfer | 0.528 ns | 0.465 ns, ss_cold | 0.165 ns | extracted |
| residue_range (own), excess over the ideal residue | at most 100 % | residue_sine | 16.1 % | 29.5 %, ss_cold | 70.5 % | extracted |
| dynamic_threshold_error (own), on the pins | at most 13 mV | residue_sine | 0.87 mV | 1.26 mV, ff_hot | 11.74 mV | extracted |
| held_threshold_error (own), from the held residue | at most 13 mV | residue_sine | 5.32 mV | 10.24 mV, ss_cold | 2.76 mV | extracted |
| threshold_error (own), with mismatch | at most 15 mV | subadc_thresholds, 10 samples a corner | 10.25 mV (worst of 10) | 12.00 mV, ss_hot sample 2 | 3.00 mV | schematic |
| threshold_error_nominal (own) | at most 15 mV | subadc_thresholds | 2.00 mV | 2.75 mV, ss_cold | 12.25 mV | schematic |
| threshold_cm_shift (own), with mismatch | at most 5 mV | subadc_thresholds, 10 samples a corner | 1.75 mV (worst of 10) | 2.75 mV, ss_cold sample 3 | 2.25 mV | schematic |
| coupling_symmetry (own, core) | at most 0.5 fF | coupling_symmetry | 0.206 fF | 0.206 fF, sensep and sensen to vocm | 0.294 fF | extracted, corners do not apply |
| dm_phase_margin of the core alone | at least 60 deg | | 80.5 deg | 78.7 deg, ff_hot | 18.7 deg | extracted core |


The last two rows come from `signoff run signoff/ota_core.toml`, which also checks the core's DRC and LVS, in the CI run of commit f9ad75e, where it ended SIGNOFF PASS. The stretch row supply_rejection_stretch is missed and gates nothing. Rows unexplained_ratio and settling_ratio judge the model and are missed; they stay open in `signoff/pending`. Every locked row was met at every corner in that run. The noise figure is an estimate: .noise of the stage in hold, plus the kT/C that the top plates sample at the corner's capacitance, because ngspice has no periodic noise analysis and its devices are silent in transient. local_loop_margin breaks the bias follower loop and the four cascode booster loops in device copies of the schematic, because the booster loops lie inside the drawn cell and cannot be broken in its extraction.

### Residue mode and its redundancy

residue_transfer finds both thresholds in the running stage by halving them in one transient to 2.4 uV, judges every staircase code at least 15 mV from both thresholds (D = 0 included), requires a late decision (within 0.3 ns of p2 or after it) beside each threshold with its residue judged, and times the decision 1 mV outside each threshold in the stage. residue_sine walks a sine just below 8 MHz through both thresholds at 7.3 mV/ns and reads each input on the pins where p1e falls. On the pins the comparators decide within 1.3 mV of +-37.5 mV at every corner. Against the input that the held residue implies they decide up to 10.2 mV inside (ss_cold), because the Cs bottom plates lag the pins by up to 1.25 ns through their switches. residue_range is the largest excess of a residue over its ideal value 2 vin - D Vref, as a share of what the ideal leaves to Vref, so a wrong decision reads 100 %.

| Share of the 37.5 mV redundancy | Budget (mV, at the input) | Row | Worst in the CI run of f9ad75e |
|---|---|---|---|
| comparator mismatch | 15 | threshold_error | 12.0 mV, ss_hot sample 2 |
| stage output offset | 9 (18 at the output) | output_offset | 5.5 mV (11.04 mV at the output), ff_hot sample 10 |
| nominal threshold, sampling skew, common mode, kickback | 13 | held_threshold_error | 10.24 mV, ss_cold |

The worst figures add up to 27.7 mV. mdac is a static pin: change it only between conversions.

## The model

A Python model (`model/stage.py`) gives the differential output at the hold instant for any sequence of sampled inputs. Its parameters come from block runs that the bench model_agreement makes at each corner through the corner's header and the same netlist as the stage rows, with the OTA core extracted.

The charge that sampling leaves on the top plates fixes the settled output,

    vout = G vin + x(vout) / beta + dC dV / Cf,   G = (Cs + Cf) / Cf,   beta = Cf / Ctop,

where x(vout) is the OTA input that holds vout, read from the OTA's DC transfer across the swing, so the finite gain is that of the output's own level. The last term is the offset that top plates of unequal parasitic capacitance (dC, p side over n side) take when both move by dV from their sampling level to their hold level. The hold starts from the reset output and settles towards vout in a two-pole loop: the output integrates a drive at the loop crossover wu, the drive follows the OTA's output current through the non-dominant pole p2 = wu / tan(90 deg - PM), and the current saturates as the OTA's measured current does, which gives the slewing. The output common mode starts each hold off its level and is still recovering at the hold instant; the model adds (s + k vout) vcm(t), with vcm(t) = vcm(thold) exp(-(t - thold) / tcm), where s and k are the fixed and per-volt shares of the common-mode error that reach the differential output. Capacitor mismatch draws the four capacitors from the kit's cap_cmim mismatch (a relative sigma of 0.01 over the root of the area in um2). kT/C and the hold-phase noise enter as white noise referred to the input, and the supply ripple as its input-referred coupling.

| Parameter | Symbol | Source |
|---|---|---|
| sampling and feedback capacitors | Cs, Cf | model_capacitance, .ac currents at 1 MHz with the top plates driven |
| top plate in hold | Ctop | model_capacitance |
| OTA transfer across the swing | x(vout) | model_ota, DC sweep closed through 1 GOhm with the inputs at the hold level of the top plates |
| OTA output current against input | i(vid) | model_ota, outputs held at 0.70 V |
| loop crossover and margin | wu, PM | loop_dm, the deck of row dm_phase_margin |
| top-plate imbalance and its move | dC, dV | model_capacitance with both top plates driven together, and the hold level that loop_dm finds |
| capacitor sigma | | the kit's cap_cmim mismatch model and the drawn size of Cs in the netlist |
| hold-phase noise | | stage_noise at the corner |
| output common mode at the hold instant and its recovery | vcm(thold), tcm | model_common, a stretched hold at the top and bottom of the full scale |
| common mode into differential output | s, k | model_common, the settled differential output against a 10 mV shift of vocm, at both ends of the full scale |
| supply coupling | | stage_ripple, the worst of its ten mismatch samples and three input levels at the corner itself |

`make budget` prints the parameters of the last sign-off run. The table below is its output for the run that the performance table quotes.

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Cs, Cf (fF) | 150.1, 150.1 | 164.9, 164.9 | 165.0, 165.0 | 135.3, 135.3 |
| Ctop in hold (fF) | 357.9 | 388.6 | 387.3 | 327.5 |
| OTA gain at rest, at 0.3 V (dB) | 80.6, 80.2 | 79.3, 78.5 | 76.2, 74.4 | 78.1, 77.8 |
| OTA peak current, transconductance (uA, uS) | 32.1, 337 | 31.7, 356 | 31.5, 287 | 32.4, 300 |
| crossover, phase margin (MHz, deg) | 59.6, 80.5 | 64.7, 85.7 | 49.7, 83.4 | 54.2, 78.7 |
| non-dominant pole, slew rate (MHz, V/us) | 355, 84.9 | 850, 85.1 | 433, 80.4 | 271, 89.0 |
| output common mode at 28 ns, recovery (mV, ns) | -0.01, 3.8 | 0.06, 3.1 | -0.08, 4.4 | -0.65, 6.1 |
| common mode into differential, fixed and per volt (1, 1/V) | 0.0008, -0.0004 | 0.0007, -0.0008 | 0.0007, -0.0022 | 0.0008, 0.0007 |
| top-plate imbalance, move (fF, mV) | 0.176, 70.8 | 0.176, 74.9 | 0.176, 72.2 | 0.176, 61.4 |
| capacitor sigma (%) | 0.101 | 0.101 | 0.101 | 0.101 |
| hold-phase noise (mV rms) | 0.209 | 0.218 | 0.244 | 0.250 |
| supply coupling (dB) | -52.7 | -52.4 | -50.1 | -54.2 |

The bench model_agreement then runs the full-scale staircase of stage_transfer and the stretched full-scale step of stage_step on the transistors, feeds the sampled inputs to the model and prints max_error_pct, the largest difference between the model's and the transistors' hold samples in percent of the 0.6 V output full scale. It also prints unexplained_ratio, that difference over the largest difference between the transistors and an ideal gain of two, staircase and step together, and settling_ratio, the model's settling error 28 ns into hold over the transistors', for the -FS to +FS step.

| Corner | max_error_pct | staircase | step | ideal gain of two | unexplained_ratio | model settling at 28 ns | stage_step settling at 28 ns | settling_ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 0.0020 % | 0.0020 % | 0.0005 % | 0.0244 % | 0.083 | 0.00032 % | 0.0019 % | 0.169 |
| ss_cold | 0.0076 % | 0.0076 % | 0.0028 % | 0.0205 % | 0.369 | 0.00058 % | 0.0017 % | 0.348 |
| ss_hot | 0.0045 % | 0.0021 % | 0.0045 % | 0.0388 % | 0.116 | 0.0061 % | 0.012 % | 0.531 |
| ff_hot | 0.0193 % | 0.0185 % | 0.0193 % | 0.0471 % | 0.409 | 0.00064 % | 0.032 % | 0.0199 |

The staircase, step and ideal columns are in percent of the output full scale, and the two settling columns in percent of the final value, as row settling takes it. The figures are printed by model_agreement in the sign-off run.

At tt and ss_hot the model explains about nine tenths of the transistors' hold error, which is the finite gain and the top-plate offset, so rows unexplained_ratio (at most 0.25) and model_agreement hold there. At ss_cold the transistors lose a gain of 1.4e-4 less than the OTA's DC transfer gives, and at ff_hot their hold samples carry a slow settling part that grows with the swing, about 40 uV at full scale 28 ns into hold, which decays over 60 to 80 ns and is absent from the small-signal loop at mid-scale (`doc/failures/model-unexplained-corners.md`). The model's settling is weaker everywhere: the transistors settle after each hold start more slowly than the two-pole loop, through the common-mode recovery at every corner and the slow part at ff_hot, and row settling_ratio is met only at ss_hot (`doc/failures/model-settling-tail.md`). Both rows stay open in `signoff/pending`. For settling, use rows settling and settling_stretch, which are measured on the transistors. The model takes its capacitors from the p side of the sampling network, and the difference between the sides enters only through the capacitor-mismatch term.

### Residue mode in the model

In the residue mode the model decides each code from two thresholds, D = [vin > th] + [vin > tl] - 1 (+-37.5 mV unless a run gives them), and takes D Vref Cs / Cf off the charge before the finite-gain and settling terms, with Cs and Cf drawn together for the signal and the reference term under mismatch:

    vout = G vin - D Vref Cs / Cf + x(vout) / beta + dC dV / Cf.

model_agreement fits the output common mode at the hold instant of each code from model_common, which holds the top and bottom of the full scale in the residue mode too (D = +1 and D = -1; D = 0 switches as the gain-of-two stage and takes its error), and takes the thresholds that residue_transfer finds in the running stage at the corner. It then prints, beside the gain-of-two figures, residue_max_error_pct (the model against the transistors' residue staircase of residue_transfer, each hold taken with the transistors' own code), residue_ideal_error_pct (2 vin - D Vref against the transistors) and residue_code_mismatches (holds whose code the model decides differently). The locked row model_agreement stays on the gain-of-two mode. From the CI run of commit f9ad75e, over the 41 holds of residue_transfer (its staircase and both threshold searches):

| Corner | Thresholds (mV) | Common mode at 28 ns for D = -1, 0, +1 (mV) | residue_max_error_pct (model against transistors) | residue_ideal_error_pct (2 vin - D Vref against transistors) | code mismatches |
|---|---|---|---|---|---|
| tt | +37.604, -37.604 | +0.074, -0.005, +0.075 | 0.045 % | 0.051 % | 0 |
| ss_cold | +37.916, -37.916 | +0.116, +0.061, +0.118 | 0.041 % | 0.042 % | 0 |
| ss_hot | +37.916, -37.916 | +0.028, -0.077, +0.030 | 0.041 % | 0.050 % | 0 |
| ff_hot | +36.981, -36.979 | -0.533, -0.653, -0.535 | 0.065 % | 0.073 % | 0 |

The error columns are in percent of the 0.6 V output full scale. The model's residue is nearer the transistors' than 2 vin - D Vref at every corner, and no code differs, even for the search trials a few microvolts from each threshold. The model's Vref is the nominal 0.15 V, so it leaves out the drop of about 0.23 mV (tt) that the ladder's current makes across the reference feeds, which the transistors' residue carries.

## Error budget

`make budget` prints each error of a full-scale hold sample from the model at every corner, with the parameters of the last sign-off run.

| Hold-sample error (% of output full scale) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| finite gain | 0.0117 | 0.0139 | 0.0224 | 0.0156 |
| settling and slewing at 28 ns | 0.0002 | 0.0003 | 0.0031 | 0.0002 |
| output common mode at 28 ns | 0.0000 | 0.0000 | 0.0000 | 0.0001 |
| top-plate offset | 0.0138 | 0.0133 | 0.0128 | 0.0133 |
| capacitor mismatch, 3 sigma | 0.0753 | 0.0753 | 0.0753 | 0.0753 |
| supply ripple, worst sample | 0.0154 | 0.0160 | 0.0209 | 0.0130 |
| total | 0.1164 | 0.1189 | 0.1344 | 0.1175 |
| margin to 0.39 % | 0.2736 | 0.2711 | 0.2556 | 0.2725 |

| Input-referred noise (mV rms) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| kT/C | 0.1788 | 0.1618 | 0.1852 | 0.2074 |
| hold phase | 0.2091 | 0.2179 | 0.2445 | 0.2498 |
| total | 0.2751 | 0.2714 | 0.3067 | 0.3247 |
| margin to 0.5 mV | 0.2249 | 0.2286 | 0.1933 | 0.1753 |

The errors of a hold sample are added as magnitudes at the full-scale input, and set against the 0.39 % of rows function and settling, half an LSB of the converter. The noise adds in power and is set against row input_noise. The settling term is the model's and is smaller than what stage_step finds (see above), so at ff_hot the transistors' 0.016 % (0.032 % of the final value, up step) takes its place in your own budget. The common-mode term is the model's static share of the common-mode error at the hold instant, which the sign-off run puts at 0.0001 % or less at every corner; the dynamic part that slows settling is not in it. The supply ripple term takes each corner's own worst mismatch sample. The capacitor mismatch term is three sigma of the differential gain over 20,000 draws of the kit's mismatch, against row gain_error, whose worst mismatch sample is 0.177 %.

| Term | Parameter from | Row it feeds |
|---|---|---|
| finite gain | OTA transfer (model_ota), Ctop and Cf (model_capacitance) | function, gain_error |
| settling and slewing | loop crossover and margin (loop_dm), OTA output current (model_ota) | settling |
| output common mode | common-mode error, recovery and shares (model_common) | settling, cm_settling |
| top-plate offset | top-plate imbalance (model_capacitance), hold level (loop_dm) | function |
| capacitor mismatch | the kit's cap_cmim mismatch and the drawn Cs | gain_error |
| supply ripple | stage_ripple, worst mismatch sample at the corner | supply_rejection, supply_rejection_corners |
| kT/C | top-plate and signal capacitance (model_capacitance), temperature | input_noise |
| hold-phase noise | stage_noise | input_noise |

## Spectra and linearity

`make spectra` runs a coherent record of 4096 hold samples through the model at each corner, with a -1 dBFS tone at bin 1021 (3.988 MHz), 20 mV of 1 MHz ripple on the supply (bin 256) and white input noise of the corner's kT/C and hold-phase noise. The spectrum is taken without a window. The effective bits are set against the 7 bits of the converter, whose ideal SNDR is 43.9 dB.

| Corner | supply coupling (dB), worst stage_ripple run | SNDR (dB) | SFDR (dB) | ripple spur (dBc) | ENOB | margin over 7 bits (dB) |
|---|---|---|---|---|---|---|
| tt | -52.7, tt sample 9 | 50.7 | 68.6 | -68.6 | 8.13 | 6.8 |
| ss_cold | -52.4, ss_cold sample 9 | 50.8 | 68.3 | -68.3 | 8.15 | 6.9 |
| ss_hot | -50.1, ss_hot sample 9 | 49.7 | 66.0 | -66.0 | 7.97 | 5.8 |
| ff_hot | -54.2, ff_hot sample 9 | 49.3 | 69.8 | -69.8 | 7.90 | 5.4 |

The table is the output of `make spectra` on the sign-off run that the performance table quotes. The largest spur at every corner is the ripple, so SFDR equals it, and the SNDR is set by the noise. Each corner takes the ripple coupling of its own worst mismatch sample of stage_ripple. The record leaves out capacitor mismatch, which changes only the gain.

`make linearity` sweeps 4097 inputs across the full scale through the model without noise or ripple and gives the integral nonlinearity against the end-point line, in LSB of 7 bits at the output (4.69 mV).

| Corner | INL (LSB) | at input (mV) | end-point gain error (%) |
|---|---|---|---|
| tt | 0.0003 | 90.0 | -0.024 |
| ss_cold | 0.0007 | 95.0 | -0.030 |
| ss_hot | 0.0028 | 100.0 | -0.051 |
| ff_hot | 0.0003 | 89.9 | -0.031 |

The table is the output of `make linearity` on the same run. The OTA's gain falls by at most 1.8 dB from rest to the edge of the swing (ss_hot), so the stage is linear far below an LSB of 7 bits, and its end-point gain error is that of the finite gain.

## The converter that the stage feeds

`make converter` runs a 7-bit pipeline from the model: this stage in the residue mode, an ideal 6-bit back end over the next stage's +-Vref input range, and the digital correction that adds the codes with their overlap (output code 32 (D + 1) + b, clipped to 0 to 127, with b the back end's code). It runs a coherent full-scale sine of 4096 samples at bin 1021 with each corner's kT/C and hold-phase noise for SNDR and ENOB, and the code density of a slow noiseless ramp (100 points an LSB) for DNL and INL against the end-point line. It runs with the thresholds as found, with them moved to the four edge settings of the 37.5 mV redundancy (0 or +75 mV high, 0 or -75 mV low), and then again with the stage's output offset of the worst mismatch sample, which it takes from the run's stage_transfer samples unless you give `OFFSET_MV`, with the thresholds at the edges of what that offset leaves of the redundancy. It counts the codes that a ramp over +-Vref never reaches, which is the clipping at full scale. It reads the model parameters of a sign-off run, whose thresholds come from residue_transfer. The table is its output for the CI run of commit f9ad75e (`make converter RUNS=...` on that run's folder), whose worst offset is -11.04 mV at the output (ff_hot sample 10).

| Corner | Thresholds (mV) | SNDR (dB) | ENOB | DNL (LSB) | INL (LSB) | Missing codes | Codes lost at full scale |
|---|---|---|---|---|---|---|---|
| tt | +37.6, -37.6 as found | 43.14 | 6.87 | -0.010 | +0.008 | 0 | 0 |
| tt | worst of the four edge settings | 43.14 | 6.87 | -0.030 | +0.025 | 0 | 0 |
| ss_cold | +37.9, -37.9 as found | 43.17 | 6.88 | -0.010 | -0.013 | 0 | 0 |
| ss_cold | worst of the four edge settings | 43.15 | 6.87 | -0.030 | +0.020 | 0 | 0 |
| ss_hot | +37.9, -37.9 as found | 43.02 | 6.85 | -0.020 | -0.014 | 0 | 0 |
| ss_hot | worst of the four edge settings | 43.03 | 6.85 | -0.030 | +0.020 | 0 | 0 |
| ff_hot | +37.0, -37.0 as found | 42.95 | 6.84 | -0.010 | -0.013 | 0 | 0 |
| ff_hot | worst of the four edge settings | 42.95 | 6.84 | -0.030 | +0.020 | 0 | 0 |
| every corner | offset -11.0 mV, thresholds at the edges of what it leaves (high +5.5 to +80.5, low -69.5 to +5.5) | 37.07 (ff_hot) | 5.86 | -0.030 | +0.025 | 0 | 2 |

SNDR moves by at most 0.02 dB between the edge settings, so the digital correction holds the code across the whole redundancy. An ideal 7-bit converter gives 43.9 dB, and the 0.8 dB less comes from the stage's noise. The largest residue of the model's sine is 100.9 to 101.1 % of Vref, because a full-scale sample plus noise can pass Vref; the back end clips it by one code. With the offset of the worst mismatch sample (2.35 LSB at the input) no code is missing and DNL and INL stay within 0.03 LSB at every threshold setting, but the whole transfer moves, so a full-scale input clips: two codes at one end are never reached, the largest residue is 107.9 to 108.1 % of Vref, and the SNDR of the full-scale sine falls to 37.1 dB at every corner. Keeping the full-scale SNDR takes an input range about 3 LSB smaller or a trim of the offset; neither was run. The last line is the converter's summary: `converter: output offset -11.0 mV, thresholds at the edges of what it leaves of the redundancy (high +5.5 to +80.5 mV, low -69.5 to +5.5 mV): SNDR 37.07 dB (ff_hot), DNL -0.030 LSB (ss_cold), INL +0.025 LSB (tt), missing codes 0, codes lost at full scale 2`.

## Area, power and energy

The drawn OTA core measures 81.4 by 183.9 um, 14,961 um2 (`signoff run signoff/ota_core.toml`). Only the core is drawn, so the area of the sampling network, bias generator and clock generator is not counted. At tt the stage draws 0.352 mA from 1.2 V, 0.422 mW (row supply_current), which at 16 MS/s is 0.206 pJ per conversion step of 7 bits (power over the sample rate times 2 to the 7).

| Figure | incline-hold | Reference design |
|---|---|---|
| Supply current | 0.352 mA at tt | 270.4 uA |
| Power | 0.422 mW at tt | 486.72 uW |
| Energy per conversion step | 0.206 pJ | 0.238 pJ |
| Settling error | 0.035 % at 28 ns, worst corner and step | 0.09 % |
| Gain error | 0.177 %, worst corner and mismatch sample | 0.2856 % |
| Amplifier loop phase margin | 78.7 deg, worst corner | 69.2 deg |
| Area | 14,961 um2 (OTA core) | not given |

The reference design is the one described in "Design of a Fully Differential Switched-Capacitor Amplifier in CMOS 0.18 um Technology" (section III-D and Table II), a gain-of-two stage at the same 16 MS/s.

## Plots

![Stage transfer at tt](plots/stage_transfer_tt.png)

The differential output over the full-scale staircase at tt with its hold samples (`make plot`).

![Full-scale step settling](plots/stage_step.png)

The error of the full-scale step against its final value through the stretched hold, at each corner, from the last sign-off run (`make plot-step`).

![Loop gains at tt](plots/loop_gain_tt.png)

The amplifier loop and the common-mode loop in hold and in sampling at tt, each with its crossover and phase margin, from the last sign-off run (`make plot-loops`).

![Output spectrum at tt](plots/output_spectrum_tt.png)

The model's output spectrum at tt with 20 mV of 1 MHz supply ripple (`make spectra`).

![OTA core layout](plots/ota_core_layout.png)

The drawn OTA core (`make layout-plot`).
