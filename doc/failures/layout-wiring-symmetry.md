# Unequal wiring on the two sides of the core

The core is laid out as a mirror image about its centre line, with the outp side on the left. The first version with the boosters still extracted 62.5 fF on foldp and 53.1 fF on foldn, and gatep carried 37.0 fF against 30.2 fF on gaten. The sense ports were worse in ratio, with 8.2 fF on sensep and 4.4 fF on sensen.

Cause: two things broke the mirror although the devices were mirrored.

| Net pair | Coupling that differed | Reason |
|---|---|---|
| foldp, foldn | tail 7.6 against 2.6 fF, and the supplies | Every shared net had its spine on the left, so its tracks crossed the foldp spine only. |
| gatep, gaten | mirror and side nets of the booster | Tracks were stacked in the order in which nets first appear in a row, so the two sides got different neighbours. |
| sensep, sensen | vocm 5.1 fF on sensep alone | The vocm gate track lay next to sensep only. |

Fix: the supplies and the shared biases have a spine on each side, and the tail runs up the centre line between its symmetric stubs. Each net's track is placed next to its partner on the other side. Where the tracks of the two sides overlap, a quiet track (vdd or tail) is placed between them, and the next row swaps the two sides. Without that track, foldp and foldn lay 0.6 um apart over most of the source rows and coupled 9.6 fF, which a differential signal sees twice. The two sense gates are placed between vocm and vss.

The folding-node spines run over the rows, 0.5 um outside their outermost stub, and the booster input pairs sit at the ends of the upper input row. This removed one row from the folding-node span.

| Net | Before (fF) | After (fF) |
|---|---|---|
| foldp | 62.5 | 42.7 |
| foldn | 53.1 | 45.3 |
| gatep | 37.0 | 29.7 |
| gaten | 30.2 | 28.4 |
| sinkp | 22.8 | 17.6 |
| sinkn | 18.6 | 17.3 |
| sensep | 8.2 | 9.1 |
| sensen | 4.4 | 8.1 |

The remaining 2.6 fF between foldp and foldn is mostly coupling to vss and vdd. When a row is changed, compare the extracted wiring of each net pair (`signoff extract`) before going on.

## Couplings to each neighbour (R5.2)

The totals above matched within a few fF, but what each net coupled to did not. The core's own extraction (`signoff extract signoff/ota_core.toml ota_core`) gave these couplings before the fix. The review quotes 8.69 against 11.96 fF for the top plates to vss, read from the stage's netlist; the core alone gives the same 3.3 fF difference.

| Coupling | p side (fF) | n side (fF) | Cause |
|---|---|---|---|
| sensep, sensen to vocm | 5.24 | 0.23 | The sense-gate order {vocm sensep sensen vss} put sensep beside vocm and sensen beside vss, while its comment said both sat between them. |
| xp, xn to vfold | 4.85 | 1.41 | In the upper input row the xp gate track lay beside vfold and the xn track beside the tap ring. |
| xp, xn to vss | 5.69 | 8.96 | The same track order. |
| foldp, foldn to tail | 5.10 | 3.42 | The foldp spine sat at x = -0.8 um, beside the tail spine, because the left column took the sign of the stub reach twice. The foldn spine sat outside its outermost stub, as intended. |
| foldp, foldn to vss | 5.76 | 7.59 | Stubs of different length on the two sides in the input rows, and the spine above. |

Three more things broke the mirror everywhere. Tracks were stacked in the order in which their nets first appear in a row, so the two sides of a pair got different neighbours. In a common-centroid row the p stubs lie outside the n stubs (ABBA), so the p track ran beside the shared tracks over a longer length. The left spine columns held sense, refsense, vocm and icm, which the right ones lacked, so vfold, the biases and the supplies sat in different places on the two sides.

The script now draws the two halves alike:

- A track height is a slot. A net that stays on its own side shares a slot with its partner, so the two are exact mirror images.
- Where both sides run across a row, the order reads the same from either end with the sides swapped (for example {vss sensep vocm sensen vss}), and a quiet track or a shared net lies between the two sides. The input gates have vss on both sides and vss between each of them and vfold. The source rows have vdd on both sides of each folding track.
- Each track also covers the mirror image of its partner's reach, and a spine runs as far as the mirror image of its partner's.
- Where two partners sit in different slots, every stub that reaches the nearer one runs on to the farther one, so the stubs of both sides cross the same tracks.
- The right spine columns are the left ones with every net swapped for its partner. The shared nets have a spine on both sides. The xp and sensep spines are placed next to the rows, to keep the top-plate and sense-port wiring short, and the folding-node spines sit 0.5 um outside their outermost stub on both sides. The sink and NMOS booster spines come last, outside the sink row, which is the widest.
- `make layout` stops when a sided track and its partner differ in what lies in the next slot, or in its length, and prints a note for a difference two slots away.

Each step was measured with the row below:

| Step | Largest difference (fF) | Pair and third net |
|---|---|---|
| Before | 5.00 | sensep, sensen to vocm |
| Mirrored orders and spine columns, tracks drawn across the whole row | 0.46 | foldp, foldn to vss |
| Tracks to the mirror of the partner's reach, xp and sense spines next to the rows | 0.44 | sinkp, sinkn to vss |
| The stubs of two partners run to the farther of their slots, booster slots of the input row at the ring | 0.34 | xp, xn to vss |
| Spines as long as their partner's | 0.39 | foldp, foldn to vdd |
| vdd on both sides of each folding track in the source rows | 0.21 | sensep, sensen to vocm |
| Every stub that reaches the nearer of two partner slots runs on to the farther one | 0.21 | sensep, sensen to vocm |

Drawing every crossing track across the whole row met the limit too, but it took the top-plate wiring from 14 to 43 fF, which costs feedback factor. That layout was clean in DRC, matched in LVS (`signoff run signoff/ota_core.toml --only drc,lvs,pex`) and measured 74.24 by 182.16 um.

| Coupling | Before, p (fF) | Before, n (fF) | After, p (fF) | After, n (fF) |
|---|---|---|---|---|
| sensep, sensen to vocm | 5.24 | 0.23 | 2.26 | 2.05 |
| xp, xn to vfold | 4.85 | 1.41 | 0.17 | 0.09 |
| xp, xn to vss | 5.69 | 8.96 | 9.70 | 9.61 |
| xp, xn in all | 14.0 | 13.9 | 12.4 | 12.3 |
| outp, outn in all | 33.2 | 33.8 | 38.1 | 38.1 |
| sensep, sensen in all | 9.0 | 8.1 | 6.0 | 5.9 |
| foldp, foldn in all | 42.7 | 45.3 | 53.2 | 53.4 |
| gatep, gaten in all | 29.6 | 28.4 | 37.0 | 37.0 |
| sinkp, sinkn in all | 17.6 | 17.3 | 25.7 | 25.7 |
| boostp, boostn in all | 17.0 | 16.8 | 19.7 | 19.7 |

The quiet tracks add 4 to 10 fF on the folding, cascode-gate, sink and output nodes. The amplifier loop margin on the extracted core at tt went from 81.3 to 80.7 deg (`signoff sim signoff/ota_core.toml loop_dm --corner tt`); the other corners and the stage's rows were not rerun with this layout.

The largest difference left is 0.21 fF, sensep and sensen to vocm. The sense row is a single common-centroid row, so one sense track lies nearer the devices and the other nearer the ring.

### Checking it

Row coupling_symmetry of `signoff/ota_core.toml` allows at most 0.5 fF. Its bench reads the extracted netlist and, for each pair (xp/xn, outp/outn, sensep/sensen, foldp/foldn, gatep/gaten, sinkp/sinkn, boostp/boostn), compares the coupling of the p-side net to every other net with that of the n-side net to that net's twin (xp to outp against xn to outn, xp to vocm against xn to vocm). The coupling between the two twins is not compared. Hierarchical names are matched by their last part (xota_foldp), and instance names are swapped too (xota_xboostp_sidea against xota_xboostn_sidea). Magic merges the substrate into the net that taps it, so the substrate capacitance appears as coupling to vss and is compared like any other net (an untied substrate would be named untied_substrate).

Run it alone with `signoff sim signoff/ota_core.toml coupling_symmetry`. To see every third net of every pair on a fresh extraction, run:

```
python3 -m measure.coupling_symmetry build/extracted/ota_core.spice --list
```

## Sinks on the sense node (R5.1)

The output sinks now sit on the sense node of the CMFB, to speed up the common-mode loop in hold (see `cm-loop-hold-slow.md`). The layout follows the schematic as below.

| Devices | Size | Place |
|---|---|---|
| XM6, XM7 (sinks, gate icm, source sense) | 48 um in 8 fingers of 6 um, L 2 um | Top row in place of XM9 and XM10, ABBAABBA in two-finger units, a dummy at each end, XM11 and XM12 at the row ends |
| XM2, XM3 (sense) | 6 um in 4 fingers each, L 1 um | Sense row, ABBA twice, between the two halves of XM5 |
| XM5 (reference) | 6 um in 4 fingers, L 1 um | Sense row, outer drains, unchanged |
| XC2, XC3 | removed | |

The sinks stay beside the NMOS cascodes, so sinkp and sinkn stay short, and sense and icm run up from the CMFB rows instead. Because sense returns the sinks' 60 uA over the height of the core, it has two Metal3 spines on each side. The four spines in parallel come to about 15 ohm by the sheet resistance of Metal3. Note that the extraction holds capacitance only, so the simulations do not see this resistance.

The sink row is 55.9 um wide, the widest in the core. With the old spine order it pushed the output, booster and mirror spines out, and the core grew to 85.36 um. The sink and booster spines now come last in their columns instead.

| Figure | XM9, XM10 on vbn | XM6, XM7 on sense |
|---|---|---|
| Size (um) | 74.24 by 182.16 | 77.36 by 184.16 |
| Largest coupling difference (fF) | 0.21, sensep and sensen to vocm | 0.21, sensep and sensen to vocm |
| outp, outn in all (fF) | 38.1 | 35.2 |
| sensep, sensen in all (fF) | 6.0 | 9.1 |
| sinkp, sinkn in all (fF) | 25.7 | 33.1 |
| gatep, gaten in all (fF) | 37.0 | 38.9 |
| boostp, boostn in all (fF) | 19.7 | 20.6 |

The layout is clean in DRC, matches in LVS and takes 14,249 um2 (`signoff run signoff/ota_core.toml --only drc,lvs,pex`). On the extracted core at tt, loop_dm has 80.1 deg at 60.4 MHz (`signoff sim signoff/ota_core.toml loop_dm --corner tt`). loop_cm has 80.9 deg at 19.4 MHz in hold and 68.7 deg at 32.7 MHz in sampling (`signoff sim signoff/incline_hold.toml loop_cm --corner tt --samples 0`), with the bias, sampling and clock generator blocks on their schematics. The other corners were not rerun with this layout.
