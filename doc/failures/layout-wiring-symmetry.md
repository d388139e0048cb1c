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
