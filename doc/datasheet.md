# incline-hold datasheet

incline-hold is a fully differential switched-capacitor stage with a gain of two, on IHP SG13G2. You place it as the first residue stage of a 7-bit pipeline ADC. It samples a 0.3 V peak-to-peak differential input at 16 MS/s with bottom-plate sampling onto 150 fF cap_cmim capacitors and, in the following hold phase, drives twice that input onto the next stage's sampling capacitors at a 0.70 V output common mode. The amplifier is an NMOS-input folded-cascode OTA with regulated cascodes, and its output common mode is held by triode common-mode feedback: each output is sensed on an NMOS device in triode, and the two sense devices together match a reference device of their combined width on vocm.

Every hold sample is valid 28 ns after the hold phase begins. The figures below hold from 1.14 to 1.26 V and from 0 to 85 C.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | 0.35 mA at 1.2 V, typical |
| vss | supply | 0 V | |
| inp, inn | input | 0.6 V common mode, 0.3 V peak to peak differential | driven through 50 Ohm with 1 ns edges in every testbench |
| outp, outn | output | 0.70 V common mode, 0.6 V peak to peak differential in hold | valid 28 ns into hold; loaded by a copy of the stage's own sampling network (Cs and Cf of 150 fF a side) |
| clk | input | 0 V and vdd, 16 MHz | high for sampling (p1), low for hold (p2); 1 ns edges through 50 Ohm |
| iref | bias | 10 uA | sink 10 uA into the pin from the ADC's bias generator |
| vocm | input | 0.70 V | gate of the CMFB reference device only, so it draws no DC current |

The outputs are shorted together during sampling, so every hold starts from zero differential output. The clock generator makes the two phases with 0.7 to 1.3 ns of non-overlap and lets the top-plate switches open 0.5 to 0.75 ns before the input switches (`doc/design_notes.rst`, clock generator table).

## Operating conditions

| Corner | Process | VDD (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 | 27 | typical |
| ss_cold | slow | 1.14 | 0 | worst case |
| ss_hot | slow | 1.14 | 85 | worst case |
| ff_hot | fast | 1.26 | 85 | best case |

Mismatch is run at tt with ten fixed seeds for supply rejection, and at every corner with ten seeds for gain error and the output common mode.

## Performance

Every figure in this table comes from one run of `signoff run signoff/incline_hold.toml` (the run that CI makes), unless the run column names another. In that run the OTA core is extracted from its drawn layout (capacitance only), and the bias generator, sampling network and clock generator are schematics with estimated junction areas and wire loads. The typical column is tt without mismatch unless the row is taken over mismatch samples. The worst figure is over the four corners and, where the row asks for it, over the mismatch samples.

| Row | Limit | Typical (tt) | Worst, where | Margin | Circuit | Run |
|---|---|---|---|---|---|---|
| function_typical, hold-sample error | at most 0.39 % | 0.021 % | 0.021 %, tt | 0.369 % | extracted core | stage |
| function, hold-sample error | at most 0.39 % | 0.021 % | 0.044 %, ss_hot | 0.346 % | extracted core | stage |
| gain_error, with mismatch | at most 0.5 % | 0.109 % (worst of 10) | 0.154 %, ss_hot sample 1 | 0.346 % | extracted core | stage |
| settling, 28 ns into hold | at most 0.39 % | 0.0052 % | 0.045 %, ss_hot | 0.345 % | extracted core | stage |
| supply_rejection, worst sample | at least 46 dB | 49.9 to 54.3 dB | 49.9 dB, tt sample 8 | 3.9 dB | extracted core | stage |
| dm_phase_margin | at least 60 deg | 81.3 deg | 80.0 deg, ff_hot | 20.0 deg | extracted core | stage |
| cm_phase_margin | at least 50 deg | 68.0 deg | 63.1 deg, ss_hot | 13.1 deg | extracted core | stage |
| output_cm | at most 40 mV | 5.0 mV | 8.8 mV, ff_hot | 31.2 mV | extracted core | stage |
| input_noise, estimate | at most 0.5 mV | 0.260 mV | 0.312 mV, ff_hot | 0.188 mV | extracted core | stage |
| supply_current (tt only) | at most 0.6 mA | 0.352 mA | 0.352 mA, tt | 0.248 mA | extracted core | stage |
| cmfb_triode, sense-device margin | at least 0 mV | 201 mV | 156 mV, ss_cold | 156 mV | extracted core | stage |
| startup | at most 3 us | 0.82 us | 0.89 us, ss_hot | 2.11 us | extracted core | stage |
| model_agreement | at most 0.1 % | 0.0061 % | 0.0133 %, ss_hot | 0.0867 % | model against the extracted core | stage |
| local_loop_margin (own row) | at least 60 deg | 66.8 deg | 64.8 deg, ff_hot | 4.8 deg | schematic copies | stage |
| output_cm_mismatch (own row) | at most 40 mV | 20.5 mV (worst of 10) | 22.7 mV, ff_hot sample 2 | 17.3 mV | extracted core | stage |
| settling_stretch (stretch) | at most 0.1 % | 0.0052 % | 0.045 %, ss_hot | 0.055 % | extracted core | stage |
| supply_rejection_stretch (stretch) | at least 60 dB | 49.9 to 54.3 dB | 49.9 dB, tt sample 8 | missed by 10.1 dB | extracted core | stage |
| dm_phase_margin of the core alone | at least 60 deg | 81.3 deg | 80.0 deg, ff_hot | 20.0 deg | extracted core | core |

In the run column, "stage" is `signoff run signoff/incline_hold.toml` and "core" is `signoff run signoff/ota_core.toml`, which also checks the core's DRC and LVS. The stretch row supply_rejection_stretch is missed and gates nothing. The noise figure is an estimate: .noise of the stage in hold, plus the kT/C that the top plates sample at the corner's capacitance, because ngspice has no periodic noise analysis and its devices are silent in transient. local_loop_margin breaks the bias follower loop and the four cascode booster loops in device copies of the schematic, because the booster loops lie inside the drawn cell and cannot be broken in its extraction.

## The model

A Python model (`model/stage.py`) gives the differential output at the hold instant for any sequence of sampled inputs. Its parameters come from block runs that the bench model_agreement makes at each corner through the corner's header and the same netlist as the stage rows, with the OTA core extracted.

The charge that sampling leaves on the top plates fixes the settled output,

    vout = G vin + x(vout) / beta + dC dV / Cf,   G = (Cs + Cf) / Cf,   beta = Cf / Ctop,

where x(vout) is the OTA input that holds vout, read from the OTA's DC transfer across the swing, so the finite gain is that of the output's own level. The last term is the offset that top plates of unequal parasitic capacitance (dC, p side over n side) take when both move by dV from their sampling level to their hold level. The hold starts from the reset output and settles towards vout in a two-pole loop: the output integrates a drive at the loop crossover wu, the drive follows the OTA's output current through the non-dominant pole p2 = wu / tan(90 deg - PM), and the current saturates as the OTA's measured current does, which gives the slewing. Capacitor mismatch draws the four capacitors from the kit's cap_cmim mismatch (a relative sigma of 0.01 over the root of the area in um2). kT/C and the hold-phase noise enter as white noise referred to the input, and the supply ripple as its input-referred coupling.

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
| supply coupling | | stage_ripple, the worst of its ten mismatch samples and three input levels at tt |

`make budget` prints the parameters of the last sign-off run. The table below is its output for the run that the performance table quotes.

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Cs, Cf (fF) | 150.1, 150.1 | 164.9, 164.9 | 165.0, 165.0 | 135.3, 135.3 |
| Ctop in hold (fF) | 359.6 | 390.4 | 389.0 | 329.2 |
| OTA gain at rest, at 0.3 V (dB) | 81.8, 81.3 | 80.7, 79.9 | 77.8, 75.7 | 79.4, 79.1 |
| OTA peak current, transconductance (uA, uS) | 32.1, 336 | 31.7, 355 | 31.1, 286 | 32.1, 298 |
| crossover, phase margin (MHz, deg) | 55.4, 81.3 | 58.9, 85.4 | 45.7, 83.5 | 51.0, 80.0 |
| non-dominant pole, slew rate (MHz, V/us) | 362, 79.6 | 727, 78.2 | 402, 73.7 | 288, 83.9 |
| top-plate imbalance, move (fF, mV) | 0.181, 70.3 | 0.181, 75.9 | 0.181, 73.4 | 0.181, 59.3 |
| capacitor sigma (%) | 0.101 | 0.101 | 0.101 | 0.101 |
| hold-phase noise (mV rms) | 0.188 | 0.189 | 0.216 | 0.233 |
| supply coupling (dB) | -49.9 | -49.9 | -49.9 | -49.9 |

The bench model_agreement then runs the full-scale staircase of stage_transfer and the stretched full-scale step of stage_step on the transistors, feeds the sampled inputs to the model and prints max_error_pct, the largest difference between the model's and the transistors' hold samples in percent of the 0.6 V output full scale.

| Corner | max_error_pct | staircase | step | ideal gain of two | model settling at 28 ns | stage_step settling at 28 ns |
|---|---|---|---|---|---|---|
| tt | 0.0061 % | 0.0061 % | 0.0013 % | 0.0208 % | 0.0011 % | 0.0052 % |
| ss_cold | 0.0091 % | 0.0091 % | 0.0011 % | 0.0209 % | 0.0017 % | 0.0167 % |
| ss_hot | 0.0133 % | 0.0058 % | 0.0133 % | 0.0439 % | 0.0140 % | 0.0447 % |
| ff_hot | 0.0041 % | 0.0015 % | 0.0041 % | 0.0300 % | 0.0016 % | 0.0176 % |

The staircase, step and ideal columns are in percent of the output full scale, and the two settling columns in percent of the final value, as row settling takes it. The figures are printed by model_agreement in the sign-off run.

The ideal column is the same difference for an ideal gain of two. On the staircase the model comes two to twenty times closer to the transistors, so it explains most of their hold error, which is the finite gain and the top-plate offset. Its settling is weaker. After a full-scale step the transistors settle with a slow tail (the step plot below, from about 22 ns on), and the two-pole model gives three to eleven times less error 28 ns into hold than stage_step finds. The tail is not in the small-signal loop at mid-scale, whose loop gain times jf/fc stays within 3 % of one from 0.1 to 40 MHz at tt, ss_cold and ss_hot (read from the loop_dm tables of the sign-off run). Its cause has not been isolated. For settling, use row settling, which is measured on the transistors. The supply coupling is the worst mismatch sample at tt at every corner, because stage_ripple runs only there. The model takes its capacitors from the p side of the sampling network, and the difference between the sides enters only through the capacitor-mismatch term.

## Error budget

`make budget` prints each error of a full-scale hold sample from the model at every corner, with the parameters of the last sign-off run.

| Hold-sample error (% of output full scale) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| finite gain | 0.0103 | 0.0120 | 0.0194 | 0.0136 |
| settling and slewing at 28 ns | 0.0005 | 0.0008 | 0.0070 | 0.0008 |
| top-plate offset | 0.0141 | 0.0139 | 0.0134 | 0.0132 |
| capacitor mismatch, 3 sigma | 0.0753 | 0.0753 | 0.0753 | 0.0753 |
| supply ripple, worst sample | 0.0214 | 0.0214 | 0.0214 | 0.0214 |
| total | 0.1217 | 0.1235 | 0.1365 | 0.1243 |
| margin to 0.39 % | 0.2683 | 0.2665 | 0.2535 | 0.2657 |

| Input-referred noise (mV rms) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| kT/C | 0.1792 | 0.1621 | 0.1856 | 0.2079 |
| hold phase | 0.1880 | 0.1894 | 0.2158 | 0.2332 |
| total | 0.2597 | 0.2493 | 0.2846 | 0.3124 |
| margin to 0.5 mV | 0.2403 | 0.2507 | 0.2154 | 0.1876 |

The errors of a hold sample are added as magnitudes at the full-scale input, and set against the 0.39 % of rows function and settling, half an LSB of the converter. The noise adds in power and is set against row input_noise. The settling term is the model's and is smaller than what stage_step finds (see above), so at ss_hot the transistors' 0.022 % (0.045 % of the final value) takes its place in your own budget. The capacitor mismatch term is three sigma of the differential gain over 20,000 draws of the kit's mismatch, against row gain_error, whose worst mismatch sample is 0.154 %.

| Term | Parameter from | Row it feeds |
|---|---|---|
| finite gain | OTA transfer (model_ota), Ctop and Cf (model_capacitance) | function, gain_error |
| settling and slewing | loop crossover and margin (loop_dm), OTA output current (model_ota) | settling |
| top-plate offset | top-plate imbalance (model_capacitance), hold level (loop_dm) | function |
| capacitor mismatch | the kit's cap_cmim mismatch and the drawn Cs | gain_error |
| supply ripple | stage_ripple, worst mismatch sample | supply_rejection |
| kT/C | top-plate and signal capacitance (model_capacitance), temperature | input_noise |
| hold-phase noise | stage_noise | input_noise |

## Spectra and linearity

`make spectra` runs a coherent record of 4096 hold samples through the model at each corner, with a -1 dBFS tone at bin 1021 (3.988 MHz), 20 mV of 1 MHz ripple on the supply (bin 256) and white input noise of the corner's kT/C and hold-phase noise. The spectrum is taken without a window. The effective bits are set against the 7 bits of the converter, whose ideal SNDR is 43.9 dB.

| Corner | SNDR (dB) | SFDR (dB) | ripple spur (dBc) | ENOB | margin over 7 bits (dB) |
|---|---|---|---|---|---|
| tt | 51.1 | 65.9 | -65.9 | 8.20 | 7.2 |
| ss_cold | 51.5 | 65.9 | -65.9 | 8.26 | 7.6 |
| ss_hot | 50.4 | 65.9 | -65.9 | 8.07 | 6.5 |
| ff_hot | 49.6 | 65.8 | -65.8 | 7.94 | 5.7 |

The table is the output of `make spectra` on the sign-off run that the performance table quotes. The largest spur at every corner is the ripple, so SFDR equals it, and the SNDR is set by the noise. The ripple coupling is the worst mismatch sample of stage_ripple at tt, used at every corner. The record leaves out capacitor mismatch, which changes only the gain.

`make linearity` sweeps 4097 inputs across the full scale through the model without noise or ripple and gives the integral nonlinearity against the end-point line, in LSB of 7 bits at the output (4.69 mV).

| Corner | INL (LSB) | at input (mV) | end-point gain error (%) |
|---|---|---|---|
| tt | 0.0004 | 90.0 | -0.026 |
| ss_cold | 0.0008 | 94.9 | -0.030 |
| ss_hot | 0.0034 | 96.5 | -0.058 |
| ff_hot | 0.0004 | 90.0 | -0.033 |

The table is the output of `make linearity` on the same run. The OTA's gain falls by at most 2.2 dB from rest to the edge of the swing (ss_hot), so the stage is linear far below an LSB of 7 bits, and its end-point gain error is that of the finite gain.

## Area, power and energy

The drawn OTA core measures 74.24 by 183.36 um, 13,615 um2 (`signoff run signoff/ota_core.toml`). Only the core is drawn, so the area of the sampling network, bias generator and clock generator is not counted. At tt the stage draws 0.352 mA from 1.2 V, 0.422 mW (row supply_current), which at 16 MS/s is 0.206 pJ per conversion step of 7 bits (power over the sample rate times 2 to the 7).

| Figure | incline-hold | Reference design |
|---|---|---|
| Supply current | 0.352 mA at tt | 270.4 uA |
| Power | 0.422 mW at tt | 486.72 uW |
| Energy per conversion step | 0.206 pJ | 0.238 pJ |
| Settling error | 0.045 % at 28 ns, worst corner | 0.09 % |
| Gain error | 0.154 %, worst corner and mismatch sample | 0.2856 % |
| Amplifier loop phase margin | 80.0 deg, worst corner | 69.2 deg |
| Area | 13,615 um2 (OTA core) | not given |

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
