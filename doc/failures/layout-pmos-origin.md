# PMOS rows left unconnected by the layout script

In the first full run of `layout/ota_core.tcl` every source and drain of the PMOS rows was a floating node in the extraction, although the NMOS rows were connected. The symptom was not an LVS mismatch. `signoff extract` ran for more than 10 minutes at full load without an answer, and a hand-run Magic extraction of the flattened GDS stalled in ext2spice only while `ext2spice cthresh 0` was set.

Cause: the kit's generator places a new cell with the lower left corner of its bounding box at the box. An NMOS cell starts at its diffusion, but a PMOS cell starts at the n-well that the generator draws 0.31 um around the diffusion. The Metal1 stubs, which the script places from the diffusion position, therefore landed 0.31 um left of the PMOS contacts.

Fix: `segment` moves a PMOS cell down and left by the 0.31 um well surround before it calls the generator. The PMOS rows now connect, `signoff extract` of the whole core takes about 1 s, and LVS matches. When a new device type is added, compare one extracted segment against its expected nets before the rows are built on it.
