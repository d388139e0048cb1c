# incline-hold

incline-hold is a fully differential switched-capacitor sample-and-amplify stage on IHP SG13G2 with sg13_lv devices and cap_cmim capacitors. It is the first residue stage of a 7-bit pipeline ADC. It samples a 0.3 V peak-to-peak differential input around 0.6 V at 16 MS/s and holds its output, at a 0.70 V output common mode, 28 ns into every hold phase. It runs from 1.14 to 1.26 V and 0 to 85 C.

The stage has two modes, chosen by the mdac pin:

| Mode | mdac | Held output | Code on dhi, dlo |
|---|---|---|---|
| gain of two | 0 | 2 vin | forced to D = 0 (dhi low, dlo high) |
| residue (1.5-bit MDAC) | vdd | 2 vin - D Vref, within +-Vref | D = dhi + dlo - 1, valid through hold |

Here vin is the differential input and Vref = vrefp - vrefn = 0.15 V. In the residue mode a 1.5-bit sub-converter resolves the input into D = +1 above +37.5 mV, D = -1 below -37.5 mV and D = 0 between, and the stage subtracts D Vref, so its output stays inside the next stage's 0.3 V peak-to-peak input range. Every row of the specification is judged in the gain-of-two mode, and the residue mode has rows of its own.

Its amplifier is an NMOS-input folded-cascode OTA with regulated cascodes on both sides. The NMOS cascodes have single-device boosters. The PMOS cascodes have folded boosters that hold each folding node on vfold, the drain of a replica of the folding source in the bias block, so the sources can run close to triode and leave the headroom at the top of the swing to the cascodes. The output common mode is set by triode common-mode feedback: each output is sensed on an NMOS device in triode, the two sense devices together match a reference device of their combined width on vocm, and their common node is the source of both the input-pair tail (60 uA) and the two output sinks (30 uA each). The tail and the sinks carry their reference currents (icm, 60 uA, and half of it) when the output common mode equals vocm, and the loop steers all 120 uA.

## Block diagram

```
                 p1                   p1e (opens first)
 inp --+--[TG]-- Cs+ bottom --||-- xp --+--[TG]-- vcmi
       +--[TG]-- Cf+ bottom --||--------+
                                        |
   ezero:  Cs+ bottom --[TG]-- Cs- bottom +--> ota_core (OTA + CMFB) --> outp --> next stage
   eplus:  Cs+ bottom --[TG]-- vrefp       sensep <-- outp
   eminus: Cs+ bottom --[TG]-- vrefn
   p2:     Cf+ bottom --[TG]-- outp
                                              p1: outp --[TG]-- outn
                                              p1: outp --||-- 200 fF --[N]-- vss

   (inn, xn, sensen and outn are the mirror of the side shown)

 clk  --> clockgen --> p1 p1b p1e p1eb p2 p2b
 iref --> bias     --> vbn vbp vbpc vfold vcmi icm
 vocm --> CMFB reference device
 inp, inn, vrefp, vrefn, mdac, p1e, p2 --> subadc --> dhi dlo, ezero eplus eminus
```

During p1 both capacitors of each side track the input while their top plates sit at vcmi. The top-plate switches open first, on p1e. During p2 each Cf is flipped around to its own output. In the gain-of-two mode, and for D = 0, the two Cs bottom plates are shorted, which gives (Cs + Cf) / Cf = 2. For D = +1 the Cs+ plate goes to vrefp and the Cs- plate to vrefn, and for D = -1 the reverse, which takes D Vref Cs / Cf off the output.

The sub-converter's two comparators latch when p1e falls, at the instant the top plates open, so the code and the sampled charge see the same input. Each comparator compares the input pair with a pair of taps of a 3:2:3 poly-resistor ladder between vrefp and vrefn. A decision sets a latch only once one output has left the other clearly, and each enable is p2 AND a decode term that needs a qualified decision from both comparators. Until both have decided the Cs bottom plates float and keep their charge, so a late decision costs settling time but never a wrong code mid-hold, and the three enables never overlap. With mdac low the comparators are held in reset and only the short closes, on p2. The outputs are shorted during p1, so every hold starts from zero differential output. In p1 each output also carries 200 fF to vss, which keeps the common-mode loop stable while Cf and the next stage are away, and which an NMOS switch drops in hold so that it does not slow either loop there.

| Block | File | Ports |
|---|---|---|
| Stage (top) | `spice/incline_hold.spice` | vdd vss inp inn outp outn clk iref vocm mdac vrefp vrefn dhi dlo |
| Core (OTA with CMFB, drawn) | `spice/ota_core.spice` | vdd vss xp xn outp outn sensep sensen vocm vbp vbpc vfold vbn icm |
| OTA | `spice/ota.spice` | vdd vss xp xn outp outn tail sinkp sinkn vbp vbpc vfold vbn |
| CMFB | `spice/cmfb.spice` | vdd vss sensep sensen vocm tail sinkp sinkn icm |
| Bias | `spice/bias.spice` | vdd vss iref vbn vbp vbpc vfold vcmi icm |
| Sampling network | `spice/sampling.spice` | vdd vss inp inn xp xn outp outn vcmi vrefp vrefn p1 p1b p1e p1eb p2 p2b rst rstb ezero ezerob eplus eplusb eminus eminusb |
| Sub-converter | `spice/subadc.spice` | vdd vss inp inn vrefp vrefn mdac p1e p1eb p2 p2b dhi dlo ezero ezerob eplus eplusb eminus eminusb |
| Clock generator | `spice/clockgen.spice` | vdd vss clk p1 p1b p1e p1eb p2 p2b |

The core's sense ports are joined to its outputs in the top cell. They are separate ports so that a testbench can break the common-mode loop outside the drawn cell. You drive vocm with 0.70 V from the ADC's reference generator and sink 10 uA into iref. You drive vrefp with 0.675 V and vrefn with 0.525 V from the same reference generator (every testbench feeds each through 50 Ohm), and mdac with 0 or vdd. mdac is a static pin: change it only between conversions, because when it falls in mid-hold the short and a reference pair conduct together for about one gate delay (the zero decode follows mdac through one gate). The sampling network's output reset switch has its own control (rst, rstb), which the top cell ties to p1. The sub-converter's p1eb and p2b ports reach no device inside it.

## Layout

The OTA core (the OTA with its CMFB, 55 devices in LVS) is drawn by `layout/ota_core.tcl`, a Magic script that places the kit's device generators in rows and wires them with explicit paths. `make layout` writes `build/layout/ota_core.gds`; CI builds it from the script before sign-off. The core measures 81.4 by 183.9 um, 14,961 um2 (ota_core.area_um2 from `signoff run signoff/ota_core.toml`), and is clean in DRC and matches its schematic in LVS in that run.

![OTA core layout](doc/plots/ota_core_layout.png)

The rows run from bottom to top: the CMFB sense devices interdigitated with their reference device between dummies, the CMFB tail device and its copy interdigitated over two rows, the booster tails, the input pair as a cross-quad (ABBA over BAAB, end dummies) with the booster input pairs at the ends of its upper row, the PMOS folding sources in two common-centroid rows, the PMOS cascodes in two rows, the booster loads and cascodes, the NMOS cascodes with the booster mirrors, and the CMFB output sinks (ABBAABBA on the sense node) with the NMOS boosters at the ends. Every row sits in its own substrate or well tap ring, tied to its supply spine. The MIM capacitors (the PMOS booster compensation and the NMOS booster capacitors) are placed over the upper rows. Each side of the differential path has its own vertical spine, placed from its partner's position mirrored about the centre line, and every track order that the two sides share reads the same from either side, so each p-side net has the same neighbours as its n-side twin. The script stops if a shared order breaks that. The ports are labelled on Metal3 at the spines. `make layout-plot` draws the PNG with KLayout (`scripts/plot_layout.py`).

## Results

The stage is judged by `signoff run signoff/incline_hold.toml`, the run that CI makes, with the OTA core extracted from its layout (capacitance only) and the bias, sampling network, clock generator and sub-converter as schematics. Every bench that simulates the stage loads it with a next stage whose outputs hold a seeded pseudo-random residue (within +-0.15 V differential, a new level at each of its holds), so that every hold starts from a load that held something. The next stage makes its phases with a clock generator of its own from the inverted clock, on its own supply, as the next copy of this stage in the pipeline does. The benches of the specification's rows tie mdac low. The typical column is tt without mismatch, except where the row is taken over mismatch samples. The worst is over the four corners (tt, ss_cold and ss_hot at 1.14 V, ff_hot at 1.26 V) and, where the row says so, over ten mismatch samples. The margin is the distance of the worst figure from the limit. signoff's own table labels each row "on the schematic"; the netlists of the run hold the extracted core.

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

The rows marked own are the project's, added by its design reviews. The noise figure is an estimate from .noise in hold plus sampled kT/C at the corner's capacitance, because ngspice has no periodic noise analysis and its devices are silent in transient. local_loop_margin breaks each loop in device copies of the schematic, because the booster loops lie inside the drawn cell and cannot be broken in its extraction. stage_memory runs the staircase twice, with the next stage's residues and with their negatives, at the four corners without mismatch, and prints memory_pct, the largest change of a hold sample between the two (row residue_memory); under 1.5 uV at every corner, so stage_transfer runs the staircase once. stage_transfer also prints offset_mv, the magnitude of the intercept of its gain fit at the output, which row output_offset holds to 18 mV over the ten mismatch samples a corner that gain_error runs. settling_ratio's figure at ss_hot is inside its range; its worst is the one furthest outside.

In the residue mode residue_transfer finds both thresholds in the running stage, judges every staircase code at least 15 mV from both thresholds, D = 0 included, and times the decision 1 mV outside each threshold inside the stage (row decision_slack). residue_sine walks a sine just below 8 MHz through both thresholds and reads each input on the pins where p1e falls. Row dynamic_threshold_error judges the thresholds that its decisions show on the pins, and row held_threshold_error the same decisions against the input that the held residue implies, which adds the lag of the sampling capacitors behind the pins (up to 1.25 ns at ss_cold, about 9 mV at the sine's slope). Row residue_range is the largest excess of a residue over its ideal 2 vin - D Vref, as a share of what the ideal leaves to Vref, so a wrong decision shows as 100 %. The 37.5 mV of redundancy is shared between comparator mismatch (15 mV, row threshold_error), the stage's output offset (9 mV at the input, row output_offset) and the rest (13 mV, row held_threshold_error); the worst figures of this run add up to 12.0 + 5.5 + 10.2 = 27.7 mV (`doc/design_notes.rst`, Redundancy budget). The residue error includes the drop that the ladder's 2.3 uA makes across the two 50 Ohm reference feeds, about 0.23 mV at tt.

The drawn core alone is judged by `signoff run signoff/ota_core.toml` (kind analog): DRC, LVS (55 devices), extraction, the amplifier loop margin on the extracted core at every corner (80.5 deg at tt, 78.7 deg at worst at ff_hot, against 60 deg) and coupling_symmetry, which ended SIGNOFF PASS in the CI run of commit f9ad75e.

Each configuration plants faults that its checks must catch. `tests/faults/cmfb_reference_width.patch` draws the CMFB reference device at 9.6 um, the combined width of the two sense devices, in both the schematic and the layout, so LVS still matches and the output common mode settles well above vocm. Row output_cm catches it. `tests/faults/feedback_capacitor_size.patch` draws both feedback capacitors at 140 fF, which moves the model's capacitor ratio from 2.00 to 2.07 (model_agreement at tt on the patched copy, run once by hand with `signoff sim`), and row function catches it. `tests/faults/input_finger_crossed.patch` wires one finger of the input cross-quad to the other side's drain, and LVS catches it. `tests/faults/reference_enables_crossed.patch` crosses the D = +1 and D = -1 enables at the stage's top, so the stage adds Vref where it should take it off while every code stays right, and row residue_step catches it (299.6 to 299.8 mV at the four corners in the CI run of commit f9ad75e, where the output_cm and function faults read 296 to 419 mV and 1.82 to 1.85 %).

![Stage transfer at tt](doc/plots/stage_transfer_tt.png)

The plot shows the differential output over the full-scale staircase at tt with its hold samples, made by `make plot`.

![Residue transfer at tt](doc/plots/residue_transfer_tt.png)

The residue plot shows the hold samples of residue_transfer at tt against the input, coloured by the code that dhi and dlo gave, over the ideal sawtooth. Beside the fifteen staircase levels, each more than 15 mV from both thresholds, the bench finds each threshold in the running stage by halving it in one transient to a bracket of 2.4 uV (+37.604 and -37.604 mV at tt), and the clusters at the thresholds are those trials. The holds closest to each threshold decide different codes, and at least one hold beside each decides within 0.3 ns of p2 or after it, so a late decision is run and judged at every corner. The plot was made by `scripts/plot_residue.py` from `signoff sim signoff/incline_hold.toml residue_transfer --corner tt --samples 0` (`make plot-residue` runs both).

## Model

A Python model of the stage (`model/`) gives the settled hold output from the finite gain of the OTA across its swing, two-pole settling with slewing, the output common mode that is still recovering at the hold instant, the top-plate offset, capacitor mismatch, kT/C and each corner's own supply coupling. In the residue mode it decides the code from two thresholds, takes D Vref Cs / Cf off the charge, and takes the output common mode of each code. The bench model_agreement fits its parameters at each corner from the OTA, capacitance, loop and common-mode runs on the extracted core and the thresholds that residue_transfer finds in the running stage, compares it with the stage's staircase and step transients in the gain-of-two mode (the locked row), and prints its comparison with the residue staircase beside them (at most 0.065 % of full scale at ff_hot over the 41 holds, no code decided differently, in the CI run of commit f9ad75e). Its reference is the nominal 0.15 V, so it leaves out the drop that the ladder's 2.3 uA makes across the two 50 Ohm reference feeds (about 0.23 mV at tt), which the transistors' residue error includes. It explains most of the transistors' hold error at tt and ss_hot, but not at ss_cold and ff_hot, and it settles faster than the transistors (`doc/failures/model-unexplained-corners.md`, `doc/failures/model-settling-tail.md`). The datasheet, `doc/datasheet.md`, gives its parameters, the error budget, the coherent spectra with supply ripple (`make spectra`), the integral nonlinearity (`make linearity`) and the 7-bit converter that the stage feeds (`make converter`).

## Commands

Run the measurement tests, as CI does (installs `requirements.txt` first):

```
make test
```

Run the main transient at typical and write its plot to `doc/plots/stage_transfer_tt.png`:

```
make plot
```

| Command | What it does |
|---|---|
| `make layout` | draws the OTA core into `build/layout/ota_core.gds` |
| `make layout-plot` | draws the core and writes `doc/plots/ota_core_layout.png` |
| `make sim BENCH=loop_dm CORNER=ss_hot` | runs one bench at one corner, without mismatch, on the extracted core |
| `make block BLOCK=ota_core CORNER=tt` | runs a block testbench on the schematic |
| `make switch-ron` | runs the switch on-resistance testbench at the four corners |
| `make crossings` | runs the crossings of process, supply and temperature (not part of CI) |
| `make plot-residue` | runs the residue staircase at tt and writes `doc/plots/residue_transfer_tt.png` |
| `make block BLOCK=subadc CORNER=tt` | runs the sub-converter's own testbench on the schematic |
| `make converter` | runs the 7-bit pipeline that the stage feeds, from the model and the last sign-off run (not part of CI) |
| `make spectra` | runs the model's coherent spectra with supply ripple from the last sign-off run and writes `doc/plots/output_spectrum_tt.png` |
| `make linearity` | runs the model's integral nonlinearity from the last sign-off run |
| `make budget` | prints the model's parameters and error budget from the last sign-off run |
| `make core-minutes` | counts the core-minutes of each bench in the last sign-off run, from its run folders |
| `make plot-step`, `make plot-loops` | plot the step settling and the loop gains of the last sign-off run |
| `make signoff` | runs the whole sign-off of the stage |

`.ci/run` installs `requirements.txt`, runs `make test`, draws the core with `make layout`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`. In a clean clone of commit f9ad75e with an empty HOME it took 78.8 minutes on 8 cores and exited 0: 66 minutes in the stage's spec checks (523 core-minutes), 10.4 minutes in its planted faults, and under 2 minutes in the drawn core's configuration. `make core-minutes` gives each bench's share; `doc/design_notes.rst` (CI time) compares it with the run before.

## Tools

You need ngspice with the kit's OSDI models, the IHP SG13G2 kit under `PDK_ROOT`, Magic with the kit's setup, KLayout's Python module for the layout plot, Python 3 with the packages of `requirements.txt` (numpy, scipy, pytest, matplotlib), and `signoff`, the sign-off command that judges the stage against the locked limits in `signoff/incline_hold.limits.toml` and the core against `signoff/ota_core.limits.toml`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is not a sign-off.

## Documents

- `doc/datasheet.md`: the datasheet, with pins, operating conditions, every row, the model and its error budget, the spectra and linearity, and power and area.
- `doc/design_review.rst`: the faults found in the plan, in the first cut and in the drawn core, with the fix and the run that covers each.
- `doc/design_notes.rst`: switch on-resistance, OTA gain, hold operating point, the common-mode loop against the differential loop, supply rejection at each corner and its attempts, clock timing, and the crossing runs.
- `doc/failures/`: a short note on each design failure, with its cause and fix.
