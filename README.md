# incline-hold

incline-hold is a fully differential switched-capacitor sample-and-amplify stage with a gain of two, on IHP SG13G2 with sg13_lv devices and cap_cmim capacitors. It is the first residue stage of a 7-bit pipeline ADC. It samples a 0.3 V peak-to-peak differential input around 0.6 V at 16 MS/s and holds twice that input, at a 0.70 V output common mode, 28 ns into every hold phase. It runs from 1.14 to 1.26 V and 0 to 85 C, and draws 0.26 mA at typical.

Its amplifier is an NMOS-input folded-cascode OTA with regulated NMOS cascodes. The output common mode is set by triode common-mode feedback: each output is sensed on an NMOS device in triode, and the two sense devices together match a reference device of their combined width on vocm, so that the tail current equals the reference current (icm, 60 uA) when the output common mode equals vocm.

## Block diagram

```
                 p1                   p1e (opens first)
 inp --+--[TG]-- Cs+ bottom --||-- xp --+--[TG]-- vcmi
       +--[TG]-- Cf+ bottom --||--------+
                                        |
   p2: Cs+ bottom --[TG]-- Cs- bottom   +--> OTA + CMFB (ota_core) --> outp --> next stage
   p2: Cf+ bottom --[TG]-- outp                                  p1: outp --[TG]-- outn

   (inn, xn and outn are the mirror of the side shown)

 clk  --> clockgen --> p1 p1b p1e p1eb p2 p2b
 iref --> bias     --> vbn vbnc vbp vbpc vcmi icm
 vocm --> CMFB reference device
```

During p1 both capacitors of each side track the input while their top plates sit at vcmi. The top-plate switches open first, on p1e. During p2 each Cf is flipped around to its own output and the two Cs bottom plates are shorted, which gives (Cs + Cf) / Cf = 2. The outputs are shorted during p1, so every hold starts from zero differential output.

| Block | File | Ports |
|---|---|---|
| Stage (top) | `spice/incline_hold.spice` | vdd vss inp inn outp outn clk iref vocm |
| Core (OTA with CMFB) | `spice/ota_core.spice` | vdd vss xp xn outp outn vocm vbp vbpc vbnc vbn icm |
| OTA | `spice/ota.spice` | vdd vss xp xn outp outn tail vbp vbpc vbnc vbn |
| CMFB | `spice/cmfb.spice` | vdd vss outp outn vocm tail icm |
| Bias | `spice/bias.spice` | vdd vss iref vbn vbnc vbp vbpc vcmi icm |
| Sampling network | `spice/sampling.spice` | vdd vss inp inn xp xn outp outn vcmi p1 p1b p1e p1eb p2 p2b |
| Clock generator | `spice/clockgen.spice` | vdd vss clk p1 p1b p1e p1eb p2 p2b |

The OTA keeps a vbnc port, but its NMOS cascodes are regulated by their own boosters and leave it unconnected inside. You drive vocm with 0.70 V from the ADC's reference generator and sink 10 uA into iref.

## Results

Every figure below is from the schematic (every block as transistors, with junction areas and estimated wire loads; no layout is drawn yet), made by `signoff run signoff/incline_hold.toml`, the run that CI makes. The typical column is tt without mismatch, except where the row is taken over mismatch samples. The last run ended SIGNOFF OPEN, with the unmet rows in `signoff/pending`.

| Row | Limit | Bench | Typical (tt) | Worst, where | Status |
|---|---|---|---|---|---|
| function_typical, hold-sample error | at most 0.39 % | stage_transfer | 0.207 % | 0.207 %, tt | met |
| function, hold-sample error | at most 0.39 % | stage_transfer | 0.207 % | 0.697 %, ss_hot | missed at ss_hot |
| gain_error, with mismatch | at most 0.5 % | stage_transfer, 10 samples a corner | 0.528 % (worst of 10), 0.389 % without mismatch | 1.718 %, ss_hot sample 6 | missed at tt (1 of 10), ss_cold (9 of 10), ss_hot (10 of 10) |
| settling, 28 ns into hold | at most 0.39 % | stage_step | 0.0076 % | 0.0857 %, ss_hot | met |
| supply_rejection, worst sample | at least 46 dB | stage_ripple, 10 samples at tt | 57.8 dB | 57.8 dB, tt sample 9 | met |
| dm_phase_margin | at least 60 deg | loop_dm | 86.0 deg | 84.1 deg, ff_hot | met |
| cm_phase_margin, lower of hold and p1 | at least 50 deg | loop_cm | 73.3 deg | 69.9 deg, ss_hot | met |
| output_cm | at most 40 mV | stage_transfer | 8.4 mV | 16.8 mV, ss_cold | met |
| input_noise, .noise estimate plus kT/C | at most 0.5 mV | stage_noise | 0.279 mV | 0.324 mV, ss_hot | met |
| supply_current | at most 0.6 mA | stage_transfer | 0.260 mA | 0.260 mA, tt | met |
| cmfb_triode, sense-device triode margin | at least 0 mV | cmfb_triode | 203 mV | 161 mV, ss_cold | met |
| startup, supply ramp to first good hold | at most 3 us | stage_startup | 0.95 us | 1.01 us, ss_hot | met |
| model_agreement | at most 0.1 % | none yet | | | not built |
| settling_stretch | at most 0.1 % | stage_step | 0.0076 % | 0.0857 %, ss_hot | met (stretch) |
| supply_rejection_stretch | at least 60 dB | stage_ripple | 57.8 dB | 57.8 dB, tt sample 9 | missed (stretch, gates nothing) |

The rows function and gain_error are missed because the OTA loses gain at the top of the output swing at the slow corners, where the PMOS cascodes and folding sources share only about 0.29 V (`doc/failures/ota-gain-top-of-swing.md`). The noise figure is an estimate from .noise in hold plus sampled kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient.

![Stage transfer at tt](doc/plots/stage_transfer_tt.png)

The plot shows the differential output over the full-scale staircase at tt with its hold samples, made by `make plot`.

## Commands

Run the main transient at typical and write its plot to `doc/plots/stage_transfer_tt.png` (needs matplotlib):

```
make plot
```

Run the measurement tests, as CI does:

```
make test
```

`make sim BENCH=loop_dm CORNER=ss_hot` runs one bench at one corner, `make block BLOCK=ota_core CORNER=tt` runs a block testbench, `make switch-ron` runs the switch on-resistance testbench at the four corners, and `make signoff` runs the whole sign-off. `.ci/run` installs numpy, scipy and pytest, runs `make test`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

## Tools

You need ngspice with the kit's OSDI models, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command that judges the stage against the locked limits in `signoff/incline_hold.limits.toml`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is not a sign-off.

## Documents

- `doc/design_review.rst`: the faults found in the plan, with the fix and the run that covers each.
- `doc/design_notes.rst`: switch on-resistance and OTA gain at each corner.
- `doc/failures/`: a short note on each design failure met so far, with its cause and fix.
