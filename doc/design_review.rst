incline-hold design review
==========================

This table keeps the faults that a review of the plan found by reading, before
any design work, and one case from a second reading of the plan. Each row gives
the failing case, how serious it was, what the design does about it and the
bench or run that covers it. The figures in the last column come from
``signoff run signoff/incline_hold.toml`` on the schematic (every block as
transistors), unless a row names another run.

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
       the model's two-pole and slewing terms against stage_step come with
       the model (row model_agreement, pending).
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
