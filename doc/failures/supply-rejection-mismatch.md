# Supply rejection lost to mismatch through the folding-source bias

With stage_ripple held at mid-scale and at both ends of the full scale, and the next-stage load on the rippled supply, the row supply_rejection was missed on the extracted core: 44.45 dB at tt sample 8 and 44.6 dB at sample 9, against 46 dB (`signoff run signoff/incline_hold.toml`). Without mismatch the same bench gave 54.2 dB. The level made almost no difference (sample 8: 44.5 dB at mid-scale, 44.6 dB at the top, 44.4 dB at the bottom), so the loss was not the gain at the edge of the swing.

Cause: the ripple of the cascode bias vbpc. Reruns of sample 8 with one block at a time on a clean supply, and with the load's supply or the reference current made ideal, showed that only the bias and core mattered. An .ac run from the supply in hold, on the schematic core with mismatch, then moved as follows when one bias line was made to follow its rail exactly: vfold +11 dB, icm +6 dB, vbpc +4 dB, vbp and vbn nothing. vbpc came from a weak PMOS diode (XMP6, 1/3 um at about 0.5 uA) with some 50 kOhm behind it, so at 1 MHz it moved 7 % of the ripple away from vdd, and vfold and the regulated folding nodes followed it (5.6 % and 7.3 %). The folding sources sit close to triode, so their current follows their source-drain voltage, and any mismatch between the two turns that common ripple into a differential one.

Fix: XMP6 is 5.8/3 um and XMN6 4/14 um, about five times the current at the same vfold (141 mV under vdd at tt, 141 to 160 mV over the corners, from `scripts/run_block.sh bias CORNER`). The long XMN6 keeps its own drain from moving its current. vbpc now moves 3.3 % and vfold 2.3 % of the ripple, and the worst of eight mismatch draws of the .ac run went from 43.7 dB to 53.7 dB (the others gained 6 to 10 dB). The supply current rose by 2.9 uA.

Tried and left out, each on the same eight draws: a 300 fF capacitor from vbnc to ground helped some draws by 10 dB and cost others 10 dB, and scaling the vbnc branch (XMP5, XMN5) five times or lengthening XMP5 to 3 um gave nothing that held over the draws. A 1 pF capacitor from vbpc to vdd took its ripple only from 7.1 % to 5.3 %.

After the fix the row is met: the worst of the ten samples is 49.9 dB (tt sample 8, -150 mV; the three levels of that sample lie within 0.1 dB), and the ten samples lie from 49.9 to 54.3 dB (`signoff run signoff/incline_hold.toml`, core extracted).
