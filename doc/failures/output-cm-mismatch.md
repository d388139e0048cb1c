# Output common mode over 40 mV in a mismatch sample at ff_hot

With mismatch, the output common mode of stage_transfer reached 49.6 mV (ff_hot sample 7) in the first cut and 40.5 mV (ff_hot sample 3) after the cascode boosters were added, against 40 mV (`signoff sim signoff/incline_hold.toml stage_transfer --corner ff_hot --samples 10`). The nominal error at ff_hot was 18.2 mV.

Cause: two effects. The sinks copied a 3/1 um reference device, whose threshold spread alone moves both sink currents by a few per cent. The nominal error came from the CMFB tail device XM1 and its reference XM4, which carry equal currents only at equal drain voltages. The OTA tail sits at the input common mode less a gate-source voltage, while the diode XM4 sits at its own gate voltage, and the difference ran from +0.12 V at ff_hot to -0.115 V at ss_cold. A CMFB tail 4 um long cut the ff_hot error by 9 mV but took the common-mode loop to 31 degrees.

Fix: the sink reference is 12/2 um at 20 uA and the sinks 18/2 um, the folding sources and their copies use one 8 um finger, and the CMFB tail pair is 96/2 um. The input common-mode replica in the bias block now takes its tail from a diode copy of the CMFB tail device (XMN10), so the OTA tail follows the drain of XM4 at every corner. The nominal error is now 7.0 to 9.3 mV at the four corners and the worst sample at ff_hot 18.7 mV. The project's row output_cm_mismatch holds this at every corner.
