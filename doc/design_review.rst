incline-hold design review
==========================

This table keeps the faults that a review of the plan found by reading, before
any design work, one case from a second reading of the plan, and the findings
of the review of the first cut (rows R3). Each row gives the failing case, how
serious it was, what the design does about it and the bench or run that covers
it. Rows 1 to R2.1 quote the first cut, on the schematic. The figures of rows
R3 come from ``signoff run signoff/incline_hold.toml`` with the OTA core
extracted from its layout and the other blocks on the schematic, unless a row
names another run.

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
