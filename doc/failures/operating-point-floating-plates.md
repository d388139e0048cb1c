# Operating point lost at ss_cold in two mismatch samples

The stage_transfer bench at ss_cold gave no value in mismatch samples 8 and 10: ngspice reported "Transient op failed, timestep too small", and every node of the operating point was NaN. The other runs had reached their operating point only through the transient fallback, after gmin and source stepping had failed.

Cause: the clock started low, so the operating point was taken in hold. In hold the OTA inputs and the shorted Cs bottom plates touch only capacitors and open switches, so their DC level is set by leakage alone and the matrix is near singular. The transient fallback found a level in most runs, but not in those two.

Fix: the clocks of stage_transfer, stage_ripple and stage_step start high, in p1, where the top plates are held at vcmi, the bottom plates follow the inputs and the outputs are shorted by the reset switch. Every edge after 11 ns is where it was, so the hold samples are unchanged. The operating point now converges by gmin stepping in all ten ss_cold samples (`signoff sim signoff/incline_hold.toml stage_transfer --corner ss_cold --samples 10`).
