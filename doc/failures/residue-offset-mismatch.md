# Residue error missed under mismatch: the stage's offset

With mismatch the residue error reached 4.15 mV at tt sample 1 (CI run of 818f2bd), against at most 2.34 mV, with an offset of -3.8 mV common to every code and 0.38 mV between codes. `signoff sim` of residue_transfer with three tt mismatch samples gave 2.65 to 4.32 mV on 817dfab.

Cause: the stage's output offset. The intercepts of the stage_transfer mismatch samples in the CI run of 6d23cf0 lay between -10.5 and +8.5 mV at tt (sigma 6.0 mV) and reached 11.0 mV at ff_hot. The OTA core's own input offset (model_ota, ten tt samples, sigma 1.55 mV) gives about 3.7 mV of that sigma through the noise gain of 2.38. The top plates sit on a fixed level (vcmi, from a replica in the bias block) in sampling, so the hold passes every offset of the amplifier on to the output. Larger devices alone cannot make the fivefold cut that 2.34 mV needs.

## Attempt 1: store the offset on the top plates (commit 779157e, taken out again in 3f1c35b)

The top switches tie each top plate to the OTA's own output in sampling, so the OTA is closed on itself and the top plates store its input offset; the hold takes it back out. The output reset stays open in sampling, since it would short the stored offset, and the vcmi replica in the bias block (about 20 uA) goes. loop_dm breaks the amplifier's new loop in sampling too, stage_noise integrates a .noise run of the sampling phase in place of the top plate's kT/C, and the model takes that sampled noise. A new bench, residue_mismatch (a twelve-level residue staircase: both ends of the full scale and levels 7.5 and 12.5 mV to each side of both thresholds, each hold judged against the code the stage decided), carries row residue_error_mismatch with ten mismatch samples a corner, at about 2 core-minutes a run against 5 for residue_transfer.

Before the CI run, on the working tree with only the top switches moved, `signoff sim` of residue_transfer at tt with three mismatch samples gave 0.28 to 0.58 mV against 2.65 to 4.32 mV before, on the same draws.

`.ci/run` in a clean clone of 779157e with an empty HOME, stopped by hand after the stage's spec check (5902 s) and before its faults had finished:
- Met, with the worst of ten mismatch samples a corner: residue_error_mismatch 0.97 (tt), 0.67 (ss_cold), 0.78 (ss_hot) and 1.25 mV (ff_hot sample 1), against 2.34 mV. The stage_transfer intercepts under mismatch now have a sigma of 0.45 mV at tt (6.0 mV before) and reach 0.92 mV at ff_hot (11.0 mV before). gain_error 0.105 % at worst (0.177 % before), output_cm_mismatch 12.5 mV (19.9 mV before).
- Supply rejection rose with the stored offset, which also holds what the ripple does to the amplifier's input: worst sample 64.8 dB at tt (52.7 dB before), 59.9 (ss_cold), 55.0 (ss_hot) and 62.1 dB (ff_hot), leaving out the two samples that stopped.
- The amplifier's loop in sampling, closed at a feedback factor of one, crosses over at 95 to 118 MHz with 63.4 (ss_cold) to 66.2 degrees of phase margin, against 78.8 to 89.2 degrees in hold; row dm_phase_margin took the lowest of the three states and was met.
- input_noise rose to 0.348 mV at tt (0.275 mV before), 0.332 at ss_cold and 0.386 at ss_hot: the sampling phase now stores the amplifier's noise (0.279 mV at tt against 0.179 mV of kT/C alone). The figure counts the amplifier's flicker noise from 1 kHz, which the stored offset largely takes out, so it is an upper bound.
- Supply current 0.329 mA at tt (0.352 mA before), without the replica.
- model_agreement 0.0497 % at ff_hot (0.0193 % before), against 0.1 %. At ff_hot the transistors' gain came out 0.07 % below the ideal two where the model puts it 0.05 % above, so unexplained_ratio rose to 0.98 there. A leak of the open top switch in hold, which now joins the floating top plate to the swinging output rather than to a fixed level, fits the sign and the size (about 5 nS over the 30 ns from p1e to the hold sample); it was not isolated.

What stopped it:
- stage_ripple stopped on "timestep too small" at tt sample 8 (at 823 ns) and ff_hot sample 10 (at 510 ns), both on node vdd, so supply_rejection and supply_rejection_corners could not be judged.
- stage_noise at ff_hot found no operating point for the hold-phase .noise (every gmin, source and transient step failed), so input_noise was not measured there.
- The CI run would have taken about 118 minutes with its faults and the core's configuration, against the 120 that CI allows: residue_mismatch adds about 90 core-minutes.

## After the CI run, on the branch offset-storage

- stage_ripple: rerun by hand from the two stopped runs' own netlists, the top-of-scale level stopped at the same instants with the largest step at 0.25 ns, and ran through at 0.2 ns (81.3 and 68.5 dB). On the branch the bench now takes 0.2 ns, and its failure note `doc/failures/ripple-bench-convergence.md` there says so. The other 38 samples were not rerun.
- stage_noise at ff_hot is still open. Its transient starts in hold, where at ff_hot no operating point was found. Five tries, each run by `signoff sim` at ff_hot (and tt), were dropped: (1) the clock starting in p1, in stage_noise and the loop benches, put every later operating point in p1 too, and the top plates ended 68 mV off their hold level; (2) starting in p1 and restarting the circuit with the clock in hold before the 24 feed passes sent every pass to ngspice's transient fallback, and at ff_hot the top plates ended 1.2 mV off their hold level, in a run that had not finished after 19 minutes; (3) starting in p1 and putting the clock back to hold with a source in series sent 17 of the feed passes at tt to the same fallback, and the run had not finished after 10 minutes; (4) a .nodeset of the top plates and the shorted Cs plates at their hold levels (0.78 and 0.64 V) left the first operating point at ff_hot failing as before; (5) raising ngspice's iteration limit and gmin and source steps (itl1=1000, gminsteps=100, srcsteps=100) did too. The loop benches, which start in hold the same way, converged at every corner in the CI run.
- CI time: the spec check of the CI run took 5902 s on 8 cores, 779 core-minutes by the run folders' times: stage_ripple 218, stage_transfer 164, subadc_thresholds 101, model_agreement 89, residue_mismatch 74, stage_noise 35, and under 22 each for the rest. The core's own configuration took about 4 minutes; the faults were stopped after 4 minutes and would have taken about 10. About 20 minutes must go before the change can come back.
