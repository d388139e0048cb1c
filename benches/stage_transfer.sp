incline-hold stage transfer over a full-scale staircase
.include ../spice/ota_core.spice
.include ../spice/incline_hold.spice
.include residue_load.inc
.param vdd=1.2
.param residue_sign=1

.include stage_staircase.inc

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.p2) i(vsupply) v(residuep) v(residuen)
set wr_singlescale
set wr_vecnames

* run the staircase with the residue sequence
* It ends 5 ns after the last of the 16 hold samples, the eighth level's second.
tran 0.1n 1075n 0 0.2n
wrdata stage_transfer.txt v(inp) v(inn) v(outp) v(outn) v(xdut.p2) i(vsupply) v(residuep) v(residuen)
.endc
.end
