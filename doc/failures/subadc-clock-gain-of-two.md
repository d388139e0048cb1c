# Comparators clocked in the gain-of-two mode

With the sub-converter in the stage, every gain-of-two bench took about twice as long (stage_transfer at tt: 275 s against 135 s before the residue mode, `signoff sim signoff/incline_hold.toml stage_transfer --corner tt --samples 0`), and the comparators kicked the input pins and drew current at every clock although mdac forced D = 0.

Cause: both comparators took their clock from p1eb directly, so they regenerated at every p1e edge whatever the mode, and the simulator followed each regeneration with fine time steps.

Fix: a clock gate (`Xclockgate`, p1e NOR the complement of mdac) drives both comparator clocks. With mdac low the comparators stay in reset, draw nothing and kick nothing back. stage_transfer at tt then takes 195 s, its figures stay within 0.001 % of the run before the residue mode (hold error 0.0244 %, supply current 0.352 mA), and the decision slack at tt is 0.62 ns against 0.67 ns before the gate (`signoff sim ... subadc_thresholds --corner tt --samples 0`). The sub-converter's other devices are still in every stage bench, which accounts for the rest of the longer run.
