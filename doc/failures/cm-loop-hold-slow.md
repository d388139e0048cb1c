# Output common mode still 3 to 4 mV off 28 ns into hold

Every hold starts with the output common mode about 24 mV low, because each Cf bottom plate comes from the input common mode (0.6 V) onto an output held at 0.70 V. On the extracted core the common-mode loop in hold crossed over at 8.0 to 12.7 MHz (loop_cm hold state), four to six times below the differential loop, and the common mode was still 3.0 mV low 28 ns into hold at ss_hot (stage_step on the schematic, `signoff sim signoff/incline_hold.toml stage_step --corner ss_hot --schematic`). Part of that error showed up in the differential output in proportion to the signal.

Cause: the triode CMFB steered only the 60 uA input-pair tail, so its transconductance, about the tail current over the sense devices' overdrive, was small against the input pair's. The 100 fF output capacitors, which the loop needs in sampling, also loaded both loops in hold.

Fix: the output sinks moved onto the sense node of the CMFB. XM6 and XM7 (48 um, gate on icm) replace the 18 um sinks on vbn, so the loop now steers 120 uA with no extra supply current, and the sense pair doubled in width to keep its 80 mV drop. The output capacitors left the core. In their place the sampling network connects 200 fF to each output on p1 only, and the bias block holds icm with 1 pF, because the 192 um of CMFB devices on icm otherwise let their gate follow the sense node above 100 MHz.

| Candidate (schematic, tt) | CM hold crossover and margin | CM sampling margin | DM crossover | CM error 28 ns into hold, ss_hot |
|---|---|---|---|---|
| Landed circuit | 10.5 MHz, 88.7 deg | 66.7 deg | 59.9 MHz | -3.03 mV |
| Sinks on the sense node | 18.5 MHz, 79.2 deg | 57.7 deg | 58.1 MHz | +0.50 mV |
| Same, sense pair at half width (twice the drop) | 28.4 MHz, 77.3 deg | 59.7 deg | 60.9 MHz | not run: the reference device leaves triode at ss_hot (0.38 V drop) and the OTA gain falls to 50 dB |
| Sinks and 60 uA more from the folding nodes, p1-only 200 fF, icm held | 30.0 MHz, 72.7 deg | 60.7 deg | 57.4 MHz | +0.91 mV, with a 1.3 mV overshoot at 23 ns |
| Sinks on the sense node, p1-only 200 fF, icm held | 20.6 MHz, 80.6 deg | 68.5 deg | 65.8 MHz | +0.45 mV |

The chosen circuit does not reach a hold crossover of half the differential one (0.31 at tt). The only candidate that did, at 0.52, draws 60 uA more, leaves 60 degrees in sampling with no margin, and settles its common mode worse at 28 ns, because the error at that time is set by the recovery after the differential output has slewed and not by the small-signal crossover.

## Second failure: 1.65 mV at ff_hot on the extraction

With the first version of that fix (sense pair 6 um each, reference 6 um, NMOS boosters XM11 and XM12 at 4/1 um), stage_step on the extracted core missed the new 1 mV row at ff_hot: 1.65 mV in the step at 0.55 V input common mode (`signoff sim signoff/incline_hold.toml stage_step --corner ff_hot --samples 0`), against 0.88 mV on the schematic. The output common mode at ff_hot also sat 25 mV above vocm in stage_transfer, against 8.8 mV before.

Cause: at ff_hot the sense devices have the most overdrive, so the CMFB transconductance is lowest there, and the common mode cannot recover while the differential output slews (the first 8 ns of hold). The NMOS boosters held the sink drains at only 0.20 V at ff_hot, which left 0.12 V across the new CMFB sinks, too little to keep them matched to the reference in saturation.

Fix: the sense pair and its reference went to 4.8 um each (a 100 mV drop at tt, more common-mode gain), and XM11 and XM12 to 3/2 um, which lifts the sink drains by about 0.09 V. On the extraction at ff_hot the common-mode error 28 ns into hold is now 0.49 mV and the output common mode 17 mV above vocm (stage_step and stage_transfer, `--samples 0`). The NMOS booster loops keep 71.9 degrees at ff_hot (local_loops on the schematic copies), where 3/3 um boosters left 62.8 degrees, and the sense devices keep 122.5 mV of triode margin at ss_cold (cmfb_triode).
