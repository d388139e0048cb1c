incline-hold design review
==========================

This table keeps the faults that a review of the plan found by reading, before
any design work, one case from a second reading of the plan, the findings
of the review of the first cut (rows R3) and those of the review of the drawn
core (rows R5). Each row gives the failing case, how
serious it was, what the design does about it and the bench or run that covers
it. Rows 1 to R2.1 quote the first cut, on the schematic. The figures of rows
R3 come from ``signoff run signoff/incline_hold.toml`` with the OTA core
extracted from its layout and the other blocks on the schematic, unless a row
names another run. Rows R5 are the findings of the review of the drawn core,
and their figures come from the same command after the repairs that they
describe; the figures of rows R3 are from before those repairs. Rows M2 to M4
are the findings of the review of the residue mode's plan that the residue
mode answers, and their figures come from the sign-off run of the stage with
that mode built. Rows R7.2 to R7.5 are the findings of the review of the built
residue mode, and their figures come from the sign-off run named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - With the CMFB reference one to one with a 20 uA tail, the input pair at
       ss_hot cannot give the gm that settling needs, and a 1% error in 75 uA
       folding sources moves the output common mode by about 50 mV.
     - serious
     - icm is the full 60 uA tail (six times iref), sources 60 uA, sinks
       30 uA; the bias reference sink carries a copy of the sink booster so
       that the currents match (``doc/failures/output-cm-offset.md``).
     - rows settling, gain_error and output_cm at every corner; cmfb_triode
       prints the CMFB transconductance (109 uS at tt). settling and
       output_cm are met; gain_error is missed at the slow corners and
       listed in ``signoff/pending``.
   * - 2
     - The settling budget took 2.4 ns for a 3.5 ns time constant and
       counted no slewing, although every hold starts from the reset output
       with 0.135 V across the input pair.
     - serious
     - OTA sized for a loop crossover near 55 to 75 MHz with the real load,
       slewing allowed for, non-dominant poles well above crossover.
     - row settling at every corner (stage_step, worst 0.086% at ss_hot);
       model_agreement compares the model's two-pole settling with slewing
       against the stretched full-scale step of stage_step at every corner.
       On the extracted core the hold samples agree within 0.0133 % of full
       scale (ss_hot), and the model's settling error 28 ns into hold is
       three to eleven times below what stage_step finds, because the
       transistors settle with a slow tail that the model leaves out (``doc/datasheet.md``, the model).
   * - 3
     - In hold the OTA inputs and the shorted Cs bottom plates touch only
       capacitors and open switches, so an .op alone linearises an OTA whose
       inputs float.
     - serious
     - stage_noise, loop_dm and loop_cm run a short transient in their own
       .control block, read those nodes 70 ns in, and feed them back through
       1 GOhm before .op, .ac and .noise, correcting each feed for the
       leakage it carries. 1 TOhm lost the level to switch leakage
       (``doc/failures/floating-node-leakage.md``). The transient
       benches start in p1 for the same reason
       (``doc/failures/operating-point-floating-plates.md``).
     - benches stage_noise, loop_dm and loop_cm print the tail-node voltage
       at their operating point at every corner, and how far the fed nodes
       sit from their hold levels after the leakage correction
       (``doc/failures/feed-offset-and-noise.md``).
   * - 4
     - Minimum-length transmission gates at mid-rail, ss_cold and 1.14 V sit
       near threshold, and the input and top-plate switches add in series.
     - serious
     - switches 0.3 to 0.4 um long, widened until the series resistance of
       input and top-plate switch is at most 6 kOhm at ss_cold.
     - switch on-resistance bench (``make switch-ron``) at all four corners,
       recorded in ``doc/design_notes.rst``: 5.25 kOhm at worst (ss_cold);
       rows settling and function at ss_cold, both met.
   * - 5
     - A 6 kOhm hold switch in series with the 82 fF it drives puts a pole
       near 320 MHz and costs about 12 degrees at crossover.
     - moderate
     - hold switch NMOS 5/0.4 um and PMOS 10/0.3 um, 1.80 kOhm at worst at
       ss_cold (``doc/failures/hold-switch-midrail.md``).
     - row dm_phase_margin, with the hold switches as transistors in their
       hold state at every corner (loop_dm).
   * - 6
     - A ripple budget of 100 uV input-referred is exactly the 46 dB row,
       with nothing left for mismatch.
     - moderate
     - budget of 50 uV (52 dB).
     - row supply_rejection, ten mismatch samples at tt (stage_ripple).
   * - 7
     - One input switch shared by Cs and Cf shorts outp to outn in hold and
       gives a gain of zero.
     - moderate
     - four input switches, one for each capacitor (``spice/sampling.spice``).
     - rows function_typical and function (stage_transfer).
   * - 8
     - The noise budget left out the folding sources, whose gm is several
       times the input pair's.
     - moderate
     - budget of 0.21 mV for the OTA and 0.28 mV in all.
     - row input_noise (stage_noise), which prints the largest device
       contributions: the folding sources lead at tt.
   * - R2.1
     - The common-mode loop also runs in p1, when Cf and the next stage are
       disconnected and each output carries only some 40 fF. Crossover then
       moves up by about nine times, and one non-dominant pole can take the
       margin under 50 degrees while a hold-only bench passes.
     - serious if it holds
     - loop_cm runs the common-mode loop in both switch states, each with its
       own load, at every corner, and reports the lower margin.
     - row cm_phase_margin (loop_cm, figures sample_* and hold_*).
   * - R3.1
     - At the slow corners the PMOS side limits the gain at the edge of the
       swing. The first cut gave 58.6 dB at rest at tt and 35.5 dB at 0.3 V
       differential at ss_hot, which missed function at ss_hot and
       gain_error in 20 of 40 samples.
     - serious
     - PMOS cascodes regulated by folded boosters that hold the folding
       nodes on vfold, the drain of a replica folding source at its own
       density (``doc/failures/ota-gain-top-of-swing.md``).
     - rows function and gain_error at every corner, on the extracted core
       (function at worst 0.044 % at ss_hot, gain_error at worst 0.154 % at ss_hot sample 1); the OTA gain table in ``doc/design_notes.rst``
       (``scripts/run_block.sh ota_core CORNER``), at least 69.9 dB at the
       edge of the swing.
   * - R3.2
     - loop_cm broke the common-mode loop between the OTA output and the
       CMFB sense gates, inside what is now one drawn cell.
     - serious
     - ota_core has its own sense ports (sensep, sensen), joined to outp
       and outn in the top. loop_dm breaks at the core outputs and loop_cm
       between the outputs and the sense ports, both outside the cell.
     - rows dm_phase_margin and cm_phase_margin on the extracted core
       (dm_phase_margin at worst 80.0 deg at ff_hot, cm_phase_margin 63.1 deg at ss_hot in p1); dm_phase_margin of ``signoff/ota_core.toml`` on the drawn
       core alone.
   * - R3.3
     - The crossings of process, supply and temperature were never run.
     - moderate
     - ``make crossings`` runs stage_transfer, stage_step, loop_dm and
       loop_cm at ff_hot with 1.14 V, ss_cold with 1.26 V, ff_hot at 0 C and
       ss_hot with 1.26 V, and the CMFB triode bench at sf and fs, 1.14 V and
       0 C.
     - ``make crossings``, recorded in ``doc/design_notes.rst``, every figure
       inside its row.
   * - R3.4
     - stage_ripple held the input at mid-scale, where the stage is
       symmetric and the ripple cancels, and ran the next-stage load from a
       clean supply.
     - serious
     - stage_ripple runs three transients (mid-scale, +150 mV and -150 mV)
       with the load on the rippled supply, and reports the worst level.
       This showed the row missed with mismatch at every level (44.45 dB at
       tt sample 8), through supply ripple on the cascode bias vbpc. The
       cascode-bias diode was made five times stiffer
       (``doc/failures/supply-rejection-mismatch.md``).
     - row supply_rejection (stage_ripple, ten mismatch samples at tt),
       figures psrr_mid_db, psrr_top_db, psrr_bottom_db and
       psrr_worst_level_mv (worst 49.9 dB at tt sample 8, -150 mV; the three levels of that sample lie within 0.1 dB).
   * - R3.5
     - output_cm was judged without mismatch only, while the samples of the
       same bench showed up to 49.6 mV. The sinks copied a 3/1 um reference
       device.
     - serious
     - sink reference 12/2 um at 20 uA, sinks 18/2 um, CMFB tail pair 96/2
       um, and the input common-mode replica's tail taken from a diode copy
       of the CMFB tail device (``doc/failures/output-cm-mismatch.md``,
       ``doc/failures/vcmi-tail-starved.md``). The CMFB sense and reference
       devices share one row with dummies, and the tail and its copy are
       interdigitated.
     - own row output_cm_mismatch (stage_transfer.vocm_error_mv, ten samples
       at every corner, at most 40 mV), worst 22.7 mV at ff_hot sample 2.
   * - R3.6
     - The drawn core would have broken three things: ideal wire
       capacitors in the schematic that LVS refuses, cmfb_triode probing
       devices by name, and a vbnc port that reached no device.
     - serious for the drawing
     - the core's schematic has no wire capacitors, cmfb_triode probes nets
       only and reads the saturation voltage from two bench-side replicas of
       the sense devices (``tests/test_copies.py`` keeps them sized as the
       cell's), and vbnc is gone from the core's ports.
     - drc and lvs of ``signoff/ota_core.toml`` (43 devices, 14 ports), and
       every row of ``signoff/incline_hold.toml`` on the extracted core.
   * - R3.7
     - The bias follower loop and each cascode booster loop had no stability
       shown.
     - moderate
     - the follower has 1.2 pF (XC2) as its dominant pole and a 4/1 um load,
       the PMOS boosters 200 fF on their outputs, the NMOS boosters 40 fF.
     - own row local_loop_margin (local_loops, at least 60 deg at every
       corner), worst 64.8 deg at ff_hot. The bench breaks each loop in device copies of the
       cells, because the booster loops lie inside the drawn cell;
       ``tests/test_copies.py`` keeps those copies equal to ``spice/``.
   * - R3.8
     - The kT/C term took a fixed 300 fF, although each side samples onto
       Cs, Cf and the top-plate parasitics at the corner's capacitance.
     - lesser
     - stage_noise measures the top-plate and signal capacitance of a frozen
       copy of the sampling network at the corner and takes kT/C from both.
     - row input_noise (stage_noise, figures top_plate_ff and signal_ff),
       top plate 320 to 379 fF of which 271 to 330 fF signal over the corners, input_noise at worst 0.312 mV at ff_hot.
   * - R3.9
     - The clock generator's non-overlap times and p1e lead were not
       recorded over the corners; the 0.3 ns lead floor is tight at ff_hot.
     - lesser
     - none needed. The shortest lead is 0.54 ns at ff_hot.
     - clock generator testbench at the four corners, recorded in
       ``doc/design_notes.rst``.
   * - R3.10
     - loop_cm's sampling-state operating point left the next-stage load's
       top plates floating.
     - lesser
     - the load's top plates and shorted bottom plates are fed their own
       hold levels through 1 GOhm, corrected for leakage, as the stage's
       own nodes are.
     - row cm_phase_margin (loop_cm prints loadxp_error_mv and
       loadbottom_error_mv).
   * - R3.11
     - ``make plot`` and ``make test`` stopped on missing Python packages in
       a fresh checkout.
     - lesser
     - one ``requirements.txt`` that ``make test``, ``make plot`` and
       ``.ci/run`` install from.
     - ``.ci/run`` in a clean clone with an empty HOME.
   * - R5.1
     - The output common mode starts each hold about 24 mV low, because
       each Cf bottom plate comes from the input common mode onto an output
       at 0.70 V, and the common-mode loop in hold crossed over four to six
       times below the differential loop (8.0 to 12.7 MHz against 45.7 to
       58.9 MHz). 28 ns into hold the common mode was still 3 mV low at
       ss_hot, and part of it turned into differential error.
     - serious
     - the CMFB now steers the output sinks as well as the input-pair tail
       (XM6 and XM7 on its sense node, gates on icm), the sense pair and its
       reference are 4.8 um each, the output capacitors left the core for
       200 fF that the sampling network connects to each output in p1 only,
       and the bias block holds icm with 1 pF
       (``doc/failures/cm-loop-hold-slow.md``). stage_step runs four steps
       (-FS to +FS and back at 0.6 V input common mode, and the rising step
       at 0.55 and 0.65 V) and reports the worst.
     - own row cm_settling (stage_step.cm_error_mv, at most 1 mV at every
       corner), worst 0.49 mV at ff_hot (0.39 to 0.49 mV over the corners); rows settling and settling_stretch on the
       worst of the four steps; row cm_phase_margin. The hold crossover is
       0.33 to 0.54 of the differential one, under the 0.5 that the plan asks
       for, and stays open in ``signoff/pending`` (table in
       ``doc/design_notes.rst``).
   * - R5.2
     - The drawn core wired its two halves unlike each other: the shared
       track order put the two sense gates beside different neighbours, and
       the extraction gave 5.24 against 0.23 fF from the sense ports to vocm
       and 4.85 against 1.41 fF from the top plates to vfold.
     - serious for the drawing
     - every shared track order in ``layout/ota_core.tcl`` is mirrored
       about the centre line, each spine takes its position from its
       partner's, the top plates have the same neighbours with a quiet track
       between them and vfold, and the script checks the symmetry when it
       builds (``doc/failures/layout-wiring-symmetry.md``).
     - own row coupling_symmetry in ``signoff/ota_core.toml``
       (``measure/coupling_symmetry.py`` on the extracted netlist, at most
       0.5 fF between a p-side net's coupling to any net and its n-side
       twin's), 0.206 fF, sensep and sensen to vocm; ``tests/test_coupling.py``.
   * - R5.3
     - Every bench returned the next-stage load's outputs to 0.70 V, so its
       Cf plates never carried a residue onto the stage's outputs at the
       start of a hold.
     - moderate
     - stage_transfer and stage_step drive the load's output nodes through
       1 kOhm with a seeded pseudo-random residue (seed 20240517, within
       +-0.15 V differential, a new level each time the load enters its
       hold), generated into ``benches/residue_load.inc`` by
       ``measure/residue.py``. stage_transfer runs its staircase with the
       sequence and with its negative and prints memory_pct, the largest
       change of a hold sample's error between the two.
     - rows function, gain_error and settling with that load; memory_pct
       at most 0.00044 % of full scale, at ff_hot; ``tests/test_measure.py`` (a known memory, the runs in
       either order, swapped or missing residue runs).
   * - R5.4
     - An ideal gain of two came within 0.021 to 0.044 % of the
       transistors, inside model_agreement's 0.1 %, so that row could not
       fail for a working stage, and the model settled three to eleven
       times better than stage_step.
     - moderate
     - model_agreement prints unexplained_ratio (the model's largest
       difference from the transistors' hold samples over that of an ideal
       gain of two, staircase and step together) and settling_ratio (the
       model's settling error 28 ns into hold over the transistors', same
       step). The model has a common-mode term from a block run at the
       corner (benches/model_common.sp: the error at the hold instant, its
       recovery, and its static conversion into differential output from a
       10 mV vocm shift).
     - own rows unexplained_ratio (at most 0.25), met at tt (0.083) and
       ss_hot (0.116) and missed at ss_cold (0.369) and ff_hot (0.409), and
       settling_ratio (0.5 to 2), met at ss_hot only (0.531) and 0.0199 at
       worst at ff_hot (CI run of 6d23cf0). Both stay open in ``signoff/pending`` after three
       attempts each (``doc/failures/model-unexplained-corners.md``,
       ``doc/failures/model-settling-tail.md``); ``tests/test_model.py``.
   * - R5.5
     - Supply rejection was measured at tt only, and the model, budget and
       spectra reused that coupling at every corner.
     - moderate
     - stage_ripple runs each level for two clock periods and then one
       ripple period (1.08 us instead of 3.26 us, the same figures within
       0.1 dB on two tt samples), and runs ten samples at every corner. The
       model, budget and spectra take each corner's worst sample.
     - own row supply_rejection_corners (at least 46 dB, ten samples at
       every corner), worst 52.1 dB at ss_hot sample 9; the stretch attempts in
       ``doc/design_notes.rst``; ``tests/test_records.py``.
   * - R5.6
     - In a fresh clone with an empty HOME, ``make plot`` stopped, because
       it simulates the extracted core and nothing had drawn it.
     - lesser
     - every make target that simulates the stage (sim, plot, crossings,
       signoff) depends on ``make layout``.
     - ``make test`` and ``make plot`` in a fresh clone with an empty HOME;
       ``.ci/run`` in a clean clone.
   * - M2
     - A comparator that decides late, with its input near a threshold,
       would leave the previous code on the reference switches at the start
       of hold and change it by one Vref mid-hold. Without break before make
       the short and a reference switch would join vrefp to vrefn, and a
       metastable comparator would drive the decode to mid-rail. The window
       from p1e falling to p2 rising is 1.25 ns at ff_hot.
     - serious
     - each comparator output passes a high-threshold inverter before it
       may set or reset its latch, so the common fall of both outputs towards
       mid-rail sets nothing; each decode term needs a qualified decision
       from both comparators, so no ready node rises while either is
       undecided, and each enable is p2 AND its ready node. The terms clear
       when p1e resets the comparators, after p2 has fallen
       (``spice/subadc.spice``, ``doc/failures/subadc-metastable-set.md``,
       ``doc/failures/subadc-valid-delay.md``).
     - residue_transfer prints decision_slack_ns, the time from the ready
       node at 50 % to p2 rising in the stage, 1 mV outside each threshold
       that it finds in the running stage (row decision_slack, at least
       0.3 ns at every corner; 0.465 ns at worst, ss_cold, in the CI run of
       f9ad75e), and requires a late decision beside each threshold (rows
       R7.2 and R7.3, which replaced a slack measured in subadc_thresholds
       and levels placed beside thresholds that the running stage did not
       have). subadc_thresholds still runs the decision at 10 uV with
       overlap_count, the number of instants at which two enables are on at
       once (none in any run). It loads its pins as the stage does, since
       without a load some decisions near a threshold stopped on a timestep
       too small (``doc/failures/subadc-bench-timestep.md``).
   * - M3
     - The 37.5 mV of redundancy was budgeted for static mismatch alone,
       while sampling skew between the comparators on the pins and the
       tracking capacitors, and an input common mode away from the ladder's,
       take part of it.
     - serious
     - the budget is split into device mismatch 15 mV, sampling skew 10 mV,
       common mode 5 mV, and kickback and noise 5 mV. Each comparator has
       separate signal and reference pairs of 24/0.6 um, with their own
       tails; the ladder taps hold a 1 pF capacitor between them against
       kickback (``doc/failures/subadc-tap-kickback.md``). The tracking time
       constant is at most 0.7 ns at ss_cold (switch table in
       ``doc/design_notes.rst``).
     - subadc_thresholds, which searches each threshold from both sides at
       three input common modes: row threshold_error (at most 15 mV, ten
       mismatch samples a corner; 12.0 mV at worst, ss_hot sample 2) and row threshold_cm_shift (at
       most 5 mV; 2.75 mV at worst); row residue_range from residue_sine, a full-scale
       7.6 MHz sine whose samples stay at least 3 degrees off its peaks
       (99.67 % at worst, ff_hot, ``doc/failures/residue-range-peak.md``);
       the figures are from the CI run of 6d23cf0. Row R7.4 replaced that
       sine and the meaning of residue_range, and row R7.5 added the stage's
       offset to this budget.
   * - M4
     - With D = +1 or -1 the Cs bottom plates are driven, the OTA input
       common mode in hold moves, and each output delivers about three times
       the charge at the start of hold, so the residue error could differ on
       the two sides of a threshold.
     - serious
     - loop_dm and loop_cm run the D = +1 hold state (the reference-switch
       enables tied to p2 as a +1 decision leaves them, the input at
       0.1 V differential) beside the D = 0 state, and stage_step runs a
       residue-mode step from -FS to +FS that ends in D = +1.
     - rows dm_phase_margin and cm_phase_margin take the lower margin of
       both states, settling and cm_settling the worst of five steps;
       residue_transfer prints the error step across each threshold (row
       residue_step, at most 2.34 mV) and the output common mode of each
       code.
   * - R7.2
     - residue_transfer placed its levels within 0.1 mV of thresholds found
       by a search that read the first hold after an operating point, but
       the running stage's thresholds lie elsewhere. At tt all four of those
       levels decided D = 0 with their ready nodes 0.53 ns before p2, and at
       ss_hot the running thresholds lay more than 1 mV away, so no late
       decision ever ran in the stage and the residue step compared levels
       14 mV apart.
     - serious
     - residue_transfer runs its staircase and both threshold searches in one
       transient. It stops in mid-hold, sets the next sample's level and
       resumes, so each trial follows the one before it in the running stage
       and costs one period. Each threshold is halved twelve times from
       +-5 mV around its ideal value to a bracket of 2.4 uV. The measurement
       fails unless the holds closest below and above each threshold lie
       within 10 uV of it and decide different codes, and unless at least
       one hold within 0.5 mV of each threshold decides within 0.3 ns of p2
       or after it. Each late hold's residue is judged by residue_error.
       Holding two periods at 0 V before every trial moved the threshold
       found at tt by 24 uV, so the trials follow each other directly
       (``doc/failures/residue-step-straddle.md``).
     - residue_transfer at every corner: rows residue_error, residue_step
       and code_errors, with late_holds_high and late_holds_low printed
       (CI run of commit f9ad75e: thresholds +37.60 mV at tt to +36.98 mV at
       ff_hot, residue error and step at most 0.44 mV, no code error, 7 to 9
       late holds beside each threshold).
   * - R7.3
     - decision_slack was measured in subadc_thresholds, whose clock
       generator drives fixed capacitors rather than the stage's gates. In
       the stage at tt p1e falling to p2 rising is 1.22 ns against 1.38 ns
       in the clock table, and the slack at about 2 mV of overdrive was
       0.53 ns against 0.61 ns reported at 1 mV.
     - serious
     - residue_transfer ends each search with a hold 1 mV outside the
       running threshold and prints decision_slack_ns, the time from its
       ready node at 50 % to p2 rising, and the clock intervals of the stage
       itself. Row decision_slack (at least 0.3 ns) judges that figure. The
       clock table of ``doc/design_notes.rst`` is now measured in the stage.
       subadc_thresholds no longer times decisions at 1 mV.
     - residue_transfer at every corner, row decision_slack (CI run of commit f9ad75e: 0.465 ns at worst, ss_cold; p1e falling to
       p2 rising 1.12 to 1.70 ns).
   * - R7.4
     - code_errors skipped every input within 40 mV of a threshold, so it
       never judged a D = 0 code. residue_range was the peak residue of the
       sine, set by the sample nearest its peak, and could not see a wrong
       decision until the threshold error passed 37.5 mV. The sampling skew
       between the comparators and the capacitors was measured nowhere.
     - serious
     - code_errors judges every hold more than 15 mV from both thresholds
       against the ideal code, with D = 0 levels at 0 and +-20 mV and outer
       levels at +-55 mV. residue_sine walks a full-scale sine 1/3600 of the
       clock below 8 MHz through both thresholds at 7.3 mV/ns, 0.5 mV
       between the samples at one threshold, takes each input on the pins
       where p1e falls, and prints the dynamic thresholds. Row
       dynamic_threshold_error (at most 13 mV) judges them, and row
       held_threshold_error (at most 13 mV) judges the same decisions
       against the input that the held residue implies, which adds the lag
       of the sampling capacitors behind the pins. residue_range is now the
       largest excess of a residue over its ideal value as a share of what
       the ideal leaves to Vref, which reaches 100 % exactly where a wrong
       decision or an error takes a residue to Vref.
     - residue_transfer and residue_sine at every corner: rows code_errors,
       dynamic_threshold_error, held_threshold_error and residue_range
       (CI run of commit f9ad75e: no code error in the 15 judged holds of each
       corner, dynamic threshold error at most 1.26 mV at ff_hot, held
       threshold error at most 10.24 mV at ss_cold, residue range at most
       29.5 %).
   * - R7.5
     - The range and redundancy claims left out the stage's own output
       offset. A residue at full scale is Vref plus the offset, and at a
       threshold the threshold error that the redundancy tolerates is
       37.5 mV less half the offset.
     - serious
     - the redundancy is split into comparator mismatch (15 mV), the stage's
       offset (9 mV at the input, 18 mV at the output) and 13 mV for the
       rest (threshold error without mismatch, sampling skew, common mode,
       kickback). stage_transfer prints offset_mv, the intercept of its gain
       fit, and row output_offset holds it to 18 mV over the ten mismatch
       samples a corner that gain_error runs. ``make converter`` also runs
       with the offset of the worst sample and the thresholds at the edges
       of what it leaves of the redundancy.
     - stage_transfer with ten mismatch samples a corner, row output_offset;
       ``make converter`` (CI run of commit f9ad75e: at most 11.04 mV at the output, ff_hot
       sample 10; the converter on that run with -11.0 mV misses no code and
       keeps DNL and INL within 0.03 LSB, but loses two codes at full scale
       and the full-scale sine's SNDR falls to 37.1 dB).
