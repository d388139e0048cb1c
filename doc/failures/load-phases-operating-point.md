# Next-stage load on the stage's own phases

To save about a sixth of every stage bench's time, the next-stage load once took its phases from the stage's clock generator, swapped (xdut.p2 for its sampling phase, xdut.p1 for its hold), in place of a clock generator of its own. At tt (`signoff sim ... --samples 0`) no hold sample of stage_transfer moved by more than 1.2 uV, but the stage's clock generator then drove two sampling networks. p2 crossed 50 % about 0.11 ns later, the supply current rose by 3.8 uA (0.3524 to 0.3562 mA), cm_error_mv of stage_step rose by 6.4 uV, and in residue_transfer p1e falling to p2 rising grew from 1.22 to 1.32 ns at tt, so the decision slack read 0.64 ns where the stage with a clock generator of the load's own gives 0.53 ns. The benches that start in p1 also started the load in hold with its plates floating, and their operating points failed over to a transient start until an `.ic` line held those plates.

Cause: each copy of this stage carries its own clock generator, so in the pipeline the next stage never hangs on this stage's clock lines. The swapped phases loaded them with a second set of switch gates that the real pipeline does not have, and the decision slack gained time that the stage does not have.

Fix: the load keeps its own clock generator on its own supply, driven from the inverted clock, in every bench. The time was found elsewhere (doc/design_notes.rst, CI time).
