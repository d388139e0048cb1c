# incline-hold

incline-hold is a fully differential switched-capacitor sample-and-amplify stage with a gain of two, on IHP SG13G2 with sg13_lv devices and cap_cmim capacitors. It is the first residue stage of a 7-bit pipeline ADC. It samples a 0.3 V peak-to-peak differential input around 0.6 V at 16 MS/s and holds twice that input, at a 0.70 V output common mode, 28 ns into every hold phase. It runs from 1.14 to 1.26 V and 0 to 85 C, and draws 0.35 mA at typical (row supply_current, 0.352 mA in `signoff run signoff/incline_hold.toml`).

Its amplifier is an NMOS-input folded-cascode OTA with regulated cascodes on both sides. The NMOS cascodes have single-device boosters. The PMOS cascodes have folded boosters that hold each folding node on vfold, the drain of a replica of the folding source in the bias block, so the sources can run close to triode and leave the headroom at the top of the swing to the cascodes. The output common mode is set by triode common-mode feedback: each output is sensed on an NMOS device in triode, the two sense devices together match a reference device of their combined width on vocm, and their common node is the source of both the input-pair tail (60 uA) and the two output sinks (30 uA each). The tail and the sinks carry their reference currents (icm, 60 uA, and half of it) when the output common mode equals vocm, and the loop steers all 120 uA.

## Block diagram

```
                 p1                   p1e (opens first)
 inp --+--[TG]-- Cs+ bottom --||-- xp --+--[TG]-- vcmi
       +--[TG]-- Cf+ bottom --||--------+
                                        |
   p2: Cs+ bottom --[TG]-- Cs- bottom   +--> ota_core (OTA + CMFB) --> outp --> next stage
   p2: Cf+ bottom --[TG]-- outp               sensep <-- outp
                                              p1: outp --[TG]-- outn
                                              p1: outp --||-- 200 fF --[N]-- vss

   (inn, xn, sensen and outn are the mirror of the side shown)

 clk  --> clockgen --> p1 p1b p1e p1eb p2 p2b
 iref --> bias     --> vbn vbp vbpc vfold vcmi icm
 vocm --> CMFB reference device
```

During p1 both capacitors of each side track the input while their top plates sit at vcmi. The top-plate switches open first, on p1e. During p2 each Cf is flipped around to its own output and the two Cs bottom plates are shorted, which gives (Cs + Cf) / Cf = 2. The outputs are shorted during p1, so every hold starts from zero differential output. In p1 each output also carries 200 fF to vss, which keeps the common-mode loop stable while Cf and the next stage are away, and which an NMOS switch drops in hold so that it does not slow either loop there.

| Block | File | Ports |
|---|---|---|
| Stage (top) | `spice/incline_hold.spice` | vdd vss inp inn outp outn clk iref vocm |
| Core (OTA with CMFB, drawn) | `spice/ota_core.spice` | vdd vss xp xn outp outn sensep sensen vocm vbp vbpc vfold vbn icm |
| OTA | `spice/ota.spice` | vdd vss xp xn outp outn tail sinkp sinkn vbp vbpc vfold vbn |
| CMFB | `spice/cmfb.spice` | vdd vss sensep sensen vocm tail sinkp sinkn icm |
| Bias | `spice/bias.spice` | vdd vss iref vbn vbp vbpc vfold vcmi icm |
| Sampling network | `spice/sampling.spice` | vdd vss inp inn xp xn outp outn vcmi p1 p1b p1e p1eb p2 p2b |
| Clock generator | `spice/clockgen.spice` | vdd vss clk p1 p1b p1e p1eb p2 p2b |

The core's sense ports are joined to its outputs in the top cell. They are separate ports so that a testbench can break the common-mode loop outside the drawn cell. You drive vocm with 0.70 V from the ADC's reference generator and sink 10 uA into iref.

## Layout

The OTA core (the OTA with its CMFB, 55 devices in LVS) is drawn by `layout/ota_core.tcl`, a Magic script that places the kit's device generators in rows and wires them with explicit paths. `make layout` writes `build/layout/ota_core.gds`; CI builds it from the script before sign-off. The core measures 81.4 by 183.9 um, 14,961 um2 (ota_core.area_um2 from `signoff run signoff/ota_core.toml`), and is clean in DRC and matches its schematic in LVS in that run.

![OTA core layout](doc/plots/ota_core_layout.png)

The rows run from bottom to top: the CMFB sense devices interdigitated with their reference device between dummies, the CMFB tail device and its copy interdigitated over two rows, the booster tails, the input pair as a cross-quad (ABBA over BAAB, end dummies) with the booster input pairs at the ends of its upper row, the PMOS folding sources in two common-centroid rows, the PMOS cascodes in two rows, the booster loads and cascodes, the NMOS cascodes with the booster mirrors, and the CMFB output sinks (ABBAABBA on the sense node) with the NMOS boosters at the ends. Every row sits in its own substrate or well tap ring, tied to its supply spine. The MIM capacitors (the PMOS booster compensation and the NMOS booster capacitors) are placed over the upper rows. Each side of the differential path has its own vertical spine, placed from its partner's position mirrored about the centre line, and every track order that the two sides share reads the same from either side, so each p-side net has the same neighbours as its n-side twin. The script stops if a shared order breaks that. The ports are labelled on Metal3 at the spines. `make layout-plot` draws the PNG with KLayout (`scripts/plot_layout.py`).

## Results

The stage is judged by `signoff run signoff/incline_hold.toml`, the run that CI makes, with the OTA core extracted from its layout (capacitance only) and the bias, sampling network and clock generator as schematics. Every bench that simulates the stage loads it with a next stage whose outputs hold a seeded pseudo-random residue (within +-0.15 V differential, a new level at each of its holds), so that every hold starts from a load that held something. The typical column is tt without mismatch, except where the row is taken over mismatch samples. The worst is over the four corners (tt, ss_cold and ss_hot at 1.14 V, ff_hot at 1.26 V) and, where the row says so, over ten mismatch samples. The margin is the distance of the worst figure from the limit. signoff's own table labels each row "on the schematic" and names bias, sampling and clockgen as simulated without a layout; the netlists of that run hold the extracted core.

The last CI run ended SIGNOFF OPEN for the stage: every locked row is met, and the three items that are not are listed in `signoff/pending` (rows unexplained_ratio and settling_ratio, which judge the model, and the common-mode crossover ratio). The drawn core ended SIGNOFF PASS. SIGNOFF OPEN is not a sign-off.

| Row | Limit | Bench | Typical (tt) | Worst, where | Margin | Core |
|---|---|---|---|---|---|---|
| function_typical, hold-sample error | at most 0.39 % | stage_transfer | 0.024 % | 0.024 %, tt | 0.366 % | extracted |
| function, hold-sample error | at most 0.39 % | stage_transfer | 0.024 % | 0.051 %, ff_hot | 0.339 % | extracted |
| gain_error, with mismatch | at most 0.5 % | stage_transfer, 10 samples a corner | 0.084 % (worst of 10), 0.020 % without mismatch | 0.128 %, ff_hot sample 4 | 0.372 % | extracted |
| settling, 28 ns into hold, worst of four steps | at most 0.39 % | stage_step | 0.0016 % | 0.034 %, ff_hot | 0.356 % | extracted |
| supply_rejection, worst sample and level | at least 46 dB | stage_ripple, 10 samples at tt | 54.8 to 68.7 dB | 54.8 dB, tt sample 9, +150 mV | 8.8 dB | extracted |
| dm_phase_margin | at least 60 deg | loop_dm | 80.1 deg | 78.3 deg, ff_hot | 18.3 deg | extracted |
| cm_phase_margin, lower of hold and p1 | at least 50 deg | loop_cm | 68.0 deg | 66.0 deg, ss_hot (p1) | 16.0 deg | extracted |
| output_cm | at most 40 mV | stage_transfer | 10.7 mV | 17.1 mV, ff_hot | 22.9 mV | extracted |
| input_noise, .noise estimate plus kT/C | at most 0.5 mV | stage_noise | 0.276 mV | 0.326 mV, ff_hot | 0.174 mV | extracted |
| supply_current (tt only) | at most 0.6 mA | stage_transfer | 0.352 mA | 0.352 mA, tt | 0.248 mA | extracted |
| cmfb_triode, sense-device triode margin | at least 0 mV | cmfb_triode | 179 mV | 123 mV, ss_cold | 123 mV | extracted |
| startup, supply ramp to first good hold | at most 3 us | stage_startup | 0.82 us | 0.95 us, ss_hot | 2.05 us | extracted |
| model_agreement, model against transistors | at most 0.1 % | model_agreement | 0.0025 % | 0.022 %, ff_hot | 0.078 % | model against extracted |
| settling_stretch | at most 0.1 % | stage_step | 0.0016 % | 0.034 %, ff_hot | 0.066 % | extracted, met (stretch) |
| supply_rejection_stretch | at least 60 dB | stage_ripple, 10 samples at tt | 54.8 to 68.7 dB | 54.8 dB, tt sample 9 | -5.2 dB | extracted, missed (stretch, gates nothing) |
| local_loop_margin (own) | at least 60 deg | local_loops | 66.9 deg | 64.9 deg, ff_hot | 4.9 deg | schematic copies |
| output_cm_mismatch (own) | at most 40 mV | stage_transfer, 10 samples a corner | 14.4 mV (worst of 10) | 21.1 mV, ff_hot sample 5 | 18.9 mV | extracted |
| cm_settling (own) | at most 1 mV | stage_step, four steps | 0.44 mV | 0.49 mV, ff_hot | 0.51 mV | extracted |
| supply_rejection_corners (own) | at least 46 dB | stage_ripple, 10 samples a corner | 54.8 dB (worst of 10) | 52.1 dB, ss_hot sample 9, +150 mV | 6.1 dB | extracted |
| unexplained_ratio (own) | at most 0.25 | model_agreement | 0.103 | 0.526, ss_cold | -0.276 | model against extracted, missed, in `signoff/pending` |
| settling_ratio (own) | 0.5 to 2 | model_agreement | 0.134 | 0.0128, ff_hot | -0.487 | model against extracted, missed, in `signoff/pending` |
| coupling_symmetry (own, core) | at most 0.5 fF | coupling_symmetry | 0.206 fF | 0.206 fF, sensep and sensen to vocm | 0.294 fF | extracted, corners do not apply |

The rows marked own are the project's, added by its design reviews. The noise figure is an estimate from .noise in hold plus sampled kT/C at the corner's capacitance, because ngspice has no periodic noise analysis and its devices are silent in transient. local_loop_margin breaks each loop in device copies of the schematic, because the booster loops lie inside the drawn cell and cannot be broken in its extraction. stage_transfer also prints memory_pct, the largest change of a hold sample's error between two staircase runs whose next-stage residues are negatives of each other: 0.00011 % at tt and at most 0.00044 % at ff_hot, so the residue that the next stage holds moves a hold sample by under 3 uV. settling_ratio's figure at ss_hot is 0.503, inside its range; its worst is the one furthest outside.

The drawn core alone is judged by `signoff run signoff/ota_core.toml` (kind analog): DRC, LVS (55 devices), extraction, the amplifier loop margin on the extracted core at every corner (80.1 deg at tt, 78.3 deg at worst at ff_hot, against 60 deg) and coupling_symmetry, which ended SIGNOFF PASS.

Each configuration plants faults that its checks must catch. `tests/faults/cmfb_reference_width.patch` draws the CMFB reference device at 9.6 um, the combined width of the two sense devices, in both the schematic and the layout, so LVS still matches and the output common mode settles well above vocm. Row output_cm catches it. `tests/faults/feedback_capacitor_size.patch` draws both feedback capacitors at 140 fF, which moves the model's capacitor ratio from 2.00 to 2.07 (model_agreement at tt on the patched copy, run once by hand with `signoff sim`), and row function catches it. `tests/faults/input_finger_crossed.patch` wires one finger of the input cross-quad to the other side's drain, and LVS catches it.

![Stage transfer at tt](doc/plots/stage_transfer_tt.png)

The plot shows the differential output over the full-scale staircase at tt with its hold samples, made by `make plot`.

## Model

A Python model of the stage (`model/`) gives the settled hold output from the finite gain of the OTA across its swing, two-pole settling with slewing, the output common mode that is still recovering at the hold instant, the top-plate offset, capacitor mismatch, kT/C and each corner's own supply coupling. The bench model_agreement fits its parameters at each corner from the OTA, capacitance, loop and common-mode runs on the extracted core and compares it with the stage's staircase and step transients. It explains most of the transistors' hold error at tt and ss_hot, but not at ss_cold and ff_hot, and it settles faster than the transistors (`doc/failures/model-unexplained-corners.md`, `doc/failures/model-settling-tail.md`). The datasheet, `doc/datasheet.md`, gives its parameters, the error budget, the coherent spectra with supply ripple (`make spectra`) and the integral nonlinearity (`make linearity`).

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
| `make spectra` | runs the model's coherent spectra with supply ripple from the last sign-off run and writes `doc/plots/output_spectrum_tt.png` |
| `make linearity` | runs the model's integral nonlinearity from the last sign-off run |
| `make budget` | prints the model's parameters and error budget from the last sign-off run |
| `make plot-step`, `make plot-loops` | plot the step settling and the loop gains of the last sign-off run |
| `make signoff` | runs the whole sign-off of the stage |

`.ci/run` installs `requirements.txt`, runs `make test`, draws the core with `make layout`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

## Tools

You need ngspice with the kit's OSDI models, the IHP SG13G2 kit under `PDK_ROOT`, Magic with the kit's setup, KLayout's Python module for the layout plot, Python 3 with the packages of `requirements.txt` (numpy, scipy, pytest, matplotlib), and `signoff`, the sign-off command that judges the stage against the locked limits in `signoff/incline_hold.limits.toml` and the core against `signoff/ota_core.limits.toml`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is not a sign-off.

## Documents

- `doc/datasheet.md`: the datasheet, with pins, operating conditions, every row, the model and its error budget, the spectra and linearity, and power and area.
- `doc/design_review.rst`: the faults found in the plan, in the first cut and in the drawn core, with the fix and the run that covers each.
- `doc/design_notes.rst`: switch on-resistance, OTA gain, hold operating point, the common-mode loop against the differential loop, supply rejection at each corner and its attempts, clock timing, and the crossing runs.
- `doc/failures/`: a short note on each design failure, with its cause and fix.
