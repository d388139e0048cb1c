# End dummies counted as devices in LVS

The first cross-quad had its end dummies in the same diffusion as the input devices, with the dummy gate on vss and the outer diffusion tied to the neighbouring drain (foldp or foldn). LVS reported 10 devices in the layout against 7 in the schematic, with two extra source/drain pins on foldp and foldn and an unmatched sense net, where the CMFB tail row had the same kind of dummy.

Cause: the LVS step drops a dummy only when all of its terminals are on one net. A dummy with its gate on vss and both diffusions on a signal net is an ordinary device that the schematic does not have.

Fix: a dummy either shares its diffusion only with the supply (gate, source and drain all on vss or vdd, as in the CMFB sense row and the PMOS source rows) or is drawn as its own one-finger segment with every terminal on the supply, a diffusion break away from the row (input pair, CMFB tail, cascodes, sinks). LVS then matches. A dummy with its gate tied to a signal net would also be dropped, but it would load that net with its gate capacitance.
