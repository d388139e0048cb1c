incline-hold design notes
=========================

These notes keep the block-level figures that the stage's rows rest on. You can
make each of them again with the command given beside its table. The block
benches run the schematic with junction areas; the OTA core's schematic has no
wire loads, since its extraction gives them, and the other blocks keep their
estimated wire loads. A table from a stage bench says whether the core was
extracted.

Switch on-resistance
--------------------

The sampling network uses transmission gates 0.3 to 0.4 um long, because the
thresholds of minimum-length devices leave both halves near cut-off at
mid-rail, 1.14 V and 0 C. The input switch and the top-plate switch are in
series while a capacitor tracks, so their sum sets the tracking time constant.
The plan allows at most 6 kOhm for that sum at ss_cold, and at most 2 kOhm for
the hold switch at 0.70 V, whose pole with the 82 fF it drives sits inside
the amplifier loop.

The switch testbench (``make switch-ron``, which runs
``scripts/run_block.sh switch_ron CORNER`` at each corner) puts 10 mV across
each switch at the level under test. The top-plate switch is measured at the
bias block's own vcmi, which the table also gives. The hold figure at 0.70 V
is followed by the worst over 0.55 to 0.85 V, the range of the shorted Cs
plates and the output.

.. list-table:: Switch on-resistance in kOhm
   :header-rows: 1

   * - Corner
     - Series at 0.525 V
     - Series at 0.6 V
     - Series at 0.675 V
     - Series, worst
     - Top plate
     - vcmi (V)
     - Hold at 0.70 V
     - Hold, worst
     - Reset
   * - tt
     - 1.85
     - 2.08
     - 2.32
     - 2.32
     - 0.83
     - 0.655
     - 0.95
     - 0.98
     - 2.37
   * - ss_cold
     - 3.43
     - 4.32
     - 4.66
     - 4.70
     - 1.58
     - 0.775
     - 1.70
     - 1.80
     - 4.33
   * - ss_hot
     - 3.44
     - 3.89
     - 4.15
     - 4.15
     - 1.65
     - 0.675
     - 1.49
     - 1.51
     - 3.78
   * - ff_hot
     - 1.18
     - 1.25
     - 1.33
     - 1.33
     - 0.39
     - 0.498
     - 0.64
     - 0.68
     - 1.47

Both limits of the plan hold at every corner. The worst series figure, 4.70
kOhm at ss_cold, comes from a point of the 25 mV input sweep between 0.6 and
0.675 V. vcmi follows the OTA's tail node (it is taken from a diode copy of
the CMFB tail device), so it moves from 0.50 V at ff_hot to 0.78 V at ss_cold,
and the top-plate switch stays under 1.7 kOhm across that range.

OTA open-loop gain
------------------

The OTA testbench (``scripts/run_block.sh ota_core CORNER``) closes the loop
at DC through 1 GOhm, offsets the output by the differential swing and reads
the open-loop gain from an .ac run into 410 fF on each output. The OTA runs
with its own CMFB and the bias block, on the schematic.

The design targets are at least 66 dB at rest at tt and at least 60 dB at
0.3 V differential output at every corner, so that the gain error without
mismatch stays at most 0.2 % at every corner and mismatch fits inside the
0.5 % of row gain_error.

.. list-table:: OTA open-loop gain
   :header-rows: 1

   * - Corner
     - At rest (dB)
     - At 0.3 V differential (dB)
     - Unity-gain frequency at rest (MHz)
     - Output common mode at rest (V)
   * - tt
     - 80.5
     - 79.0
     - 176
     - 0.707
   * - ss_cold
     - 79.2
     - 76.3
     - 188
     - 0.708
   * - ss_hot
     - 76.1
     - 69.6
     - 151
     - 0.708
   * - ff_hot
     - 78.0
     - 77.1
     - 156
     - 0.704

Every figure meets its target. The first cut gave 58.6 dB at rest at tt and
35.5 dB at 0.3 V at ss_hot, because its plain PMOS cascodes fell into triode
at the top of the swing with 0.29 V of headroom at 1.14 V. The PMOS cascodes
are now regulated by folded boosters (subcircuit ``ota_booster``) that hold
the folding nodes at vfold, the drain of a replica of the folding source at
its own current density in the bias block. The attempts and their figures are
in ``doc/failures/ota-gain-top-of-swing.md``. The table is from the core with
the CMFB steering the output sinks (``doc/failures/cm-loop-hold-slow.md``) and
from the bias block with its stiffer cascode-bias diode (``doc/failures/supply-rejection-mismatch.md``),
which holds vfold 141 to 160 mV under vdd over the corners.

The gain error without mismatch, from ``signoff run
signoff/incline_hold.toml`` on the extracted core with the residue-carrying
load, is 0.020 % at tt, 0.013 % at ss_cold, 0.047 % at ss_hot and 0.063 % at
ff_hot, inside the 0.2 % target at every corner.

The same run gives a supply current of 0.352 mA at tt, 2 uA over the 0.35 mA
that the plan aims for. The stiffer cascode-bias diode takes 2.9 uA of it. The
row supply_current allows 0.6 mA.

Hold operating point of the small-signal benches
------------------------------------------------

stage_noise, loop_dm and loop_cm find the hold levels of the OTA inputs and
the shorted Cs bottom plates in a short transient, then feed them back through
1 GOhm and correct the feeds for leakage before the .op. loop_cm feeds the
next-stage load's top plates and bottom plates the same way in its sampling
state. The table gives what loop_cm prints in ``signoff run
signoff/incline_hold.toml`` with the core extracted. The tail node must keep
the CMFB tail device in saturation above the triode sense devices.

.. list-table:: Hold operating point
   :header-rows: 1

   * - Corner
     - OTA inputs (V)
     - Input error after correction (mV)
     - Bottom-plate error after correction (mV)
     - Load bottom-plate error (mV)
     - Tail node in hold (V)
     - Tail node in p1 (V)
   * - tt
     - 0.728
     - 0.000
     - 0.000
     - 0.000
     - 0.375
     - 0.311
   * - ss_cold
     - 0.853
     - 0.000
     - 0.000
     - 0.000
     - 0.420
     - 0.353
   * - ss_hot
     - 0.751
     - 0.000
     - 0.000
     - 0.000
     - 0.382
     - 0.318
   * - ff_hot
     - 0.562
     - 0.003
     - 0.628
     - 0.237
     - 0.312
     - 0.257

At ff_hot, where leakage is largest, the bottom-plate feeds are left 0.63 mV
and 0.24 mV from their levels after twelve passes, about 0.1 % of the 0.6 V
that those plates hold.

Common-mode loop against the differential loop
----------------------------------------------

Every hold starts with the output common mode about 24 mV low, because each Cf
bottom plate comes from the input common mode (0.6 V) onto an output at
0.70 V. The plan asks for the common-mode loop in hold to cross over at half
the differential crossover or more, with 60 degrees in both states, and for
the common mode to come within 1 mV of its final value 28 ns into hold, in the
D = 0 hold state and in the D = +1 state of the residue mode, where the Cs
bottom plates are driven from the references. The table gives loop_cm and
loop_dm in both hold states and loop_cm in p1, and cm_error_mv of stage_step,
the worst of its five steps (the fifth a residue-mode step that ends in
D = +1), from the CI run of ``signoff run signoff/incline_hold.toml`` on the
extracted core at the commit that added the residue mode. loop_cm and loop_dm
are separate decks, so the ratio is taken here.

.. list-table:: Common-mode and differential loops
   :header-rows: 1

   * - Corner
     - CM in hold, D = 0 (MHz, deg)
     - CM in hold, D = +1 (MHz, deg)
     - CM in p1 (MHz, deg)
     - DM in hold, D = 0 (MHz, deg)
     - DM in hold, D = +1 (MHz, deg)
     - CM over DM crossover, D = 0 / D = +1
     - CM error 28 ns into hold (mV), worst step
   * - tt
     - 22.2, 79.8
     - 21.6, 78.8
     - 39.2, 68.0
     - 59.6, 80.5
     - 59.6, 81.2
     - 0.373 / 0.363
     - 0.38, high common mode
   * - ss_cold
     - 29.6, 82.2
     - 28.4, 81.2
     - 50.7, 67.5
     - 64.7, 85.7
     - 64.8, 86.8
     - 0.457 / 0.439
     - 0.39, high common mode
   * - ss_hot
     - 26.8, 80.1
     - 25.7, 79.4
     - 46.6, 66.0
     - 49.7, 83.4
     - 49.7, 84.4
     - 0.538 / 0.517
     - 0.43, high common mode
   * - ff_hot
     - 17.8, 79.9
     - 17.4, 78.9
     - 31.8, 68.0
     - 54.2, 78.7
     - 54.1, 79.2
     - 0.329 / 0.321
     - 0.64, low common mode

Every state keeps more than 60 degrees at every corner, and the common-mode
error is at most 0.64 mV (0.48 mV in the D = +1 step), inside the 1 mV of row
cm_settling. The crossover ratio reaches 0.5 at ss_hot only, in both hold
states; D = +1 lowers it by 0.01 to 0.02. The landed circuit crossed over at 8.0 to
12.7 MHz in hold, against 45.7 to 58.9 MHz for the differential loop; the CMFB now
steers the output sinks as well as the tail, and the output capacitors act in
p1 only. The candidates that were tried and the one that reached 0.52 at tt
are in ``doc/failures/cm-loop-hold-slow.md``. That one drew 60 uA more and
left 60 degrees in p1 with no margin, and its common mode was no closer 28 ns
into hold, because after a full-scale step the common mode recovers while the
differential output slews, which the small-signal crossover does not
describe. The ratio stays open in ``signoff/pending``.

Supply rejection at every corner
--------------------------------

stage_ripple puts 20 mV peak at 1 MHz on the supply through 1 Ohm, holds the
input at mid-scale and at both ends of the full scale, and fits a 1 MHz sine
to the 16 hold samples of one ripple period after two settled clock periods.
The table gives the worst level of the ten mismatch samples at each corner,
from ``signoff run signoff/incline_hold.toml`` on the extracted core, with the
inputs started at mid-scale (``doc/failures/ripple-bench-convergence.md``).

.. list-table:: Supply rejection, ten mismatch samples
   :header-rows: 1

   * - Corner
     - Worst (dB), where
     - Best (dB)
     - Samples under 60 dB
   * - tt
     - 54.8, sample 9, +150 mV
     - 68.7
     - 6
   * - ss_cold
     - 54.3, sample 10, +150 mV
     - 67.7
     - 7
   * - ss_hot
     - 52.1, sample 9, +150 mV
     - 59.6
     - 10
   * - ff_hot
     - 56.7, sample 9, -150 mV
     - 71.8
     - 3

Row supply_rejection_corners (at least 46 dB at every corner) is met with
6.1 dB to spare at ss_hot. The stretch row asks for 60 dB and is missed at
every corner. Each attempt at it, with its figure:

.. list-table:: Attempts at 60 dB
   :header-rows: 1

   * - Attempt
     - Figure
     - Kept
   * - The CMFB steering the output sinks (for the common-mode loop, see
       above)
     - worst of ten at tt from 49.9 dB to 54.8 dB
     - yes
   * - One block at a time on a clean supply, tt sample 9 at the top of the
       scale (54.8 dB): clock generator, sampling network, next-stage load,
       bias block, core
     - 56.2, 55.1, 54.7, 44.8 and 30.9 dB: the bias lines must follow vdd
       with the core, and the loss is how well they do
     - diagnosis only
   * - 2 pF from vbpc to vdd, from vfold to vdd, and both, same sample
     - 54.9, 55.0 and 55.1 dB; vbpc still moves 3.2 % of the ripple away
       from vdd
     - no
   * - 1 pF from vbnc to vss, same sample
     - 55.9 dB
     - no
   * - The vbpc branch (XMP6, XMN6) at two and four times its current, same
       sample
     - 57.2 and 60.6 dB; the bias block then draws 5.2 and 15.6 uA more
     - no, see the next row
   * - The vbpc branch at four times its current, drawn in four fingers, all
       ten tt samples
     - worst 56.0 dB (sample 9), six samples under 60 dB
     - no: 1.2 dB for 15.6 uA, 4.4 % of the supply current

The attempts on one sample were single runs of the top-of-scale level, from
the sample's netlist with the change made by hand, and the last row is
``signoff sim signoff/incline_hold.toml stage_ripple --corner tt --samples
10`` with the change in ``spice/bias.spice``, which was then taken out again.
The earlier work on the same path is in
``doc/failures/supply-rejection-mismatch.md``.

Clock generator timing
----------------------

The clock generator makes its non-overlap times and the p1e lead from two
long-channel delay stages in each phase, so they follow the process and the
temperature. The plan asks for 0.5 to 1.5 ns of non-overlap each way and a
p1e lead on p1 of 0.3 to 1 ns at every corner. The table is measured in the
stage itself, with its own switches, sub-converter and wiring on the phases:
residue_transfer prints each interval at the 50 % crossings, the shortest over
the periods after its warm-up, in the residue mode, where the comparators'
clock gate loads p1e too.

.. list-table:: Clock generator timing in the stage, in ns
   :header-rows: 1

   * - Corner
     - p1e falling to p1 falling
     - p1 falling to p2 rising
     - p2 falling to p1 rising
     - p1e falling to p2 rising
   * - tt
     - 0.493
     - 0.728
     - 0.828
     - 1.221
   * - ss_cold
     - 0.554
     - 0.911
     - 1.027
     - 1.466
   * - ss_hot
     - 0.671
     - 1.025
     - 1.157
     - 1.696
   * - ff_hot
     - 0.469
     - 0.646
     - 0.741
     - 1.115

Every figure is inside the plan's range. The shortest non-overlap, 0.65 ns,
and the shortest lead, 0.47 ns, are both at ff_hot. The last column is the
time that the sub-converter has between its latch and the reference
switches. The clock generator's own testbench
(``scripts/run_block.sh clockgen CORNER``) loads p1, p1b, p2 and p2b with
150 fF and p1e and p1eb with 60 fF, which is lighter than the stage, and gave
0.06 to 0.16 ns more non-overlap and 0.06 to 0.07 ns more lead than the
table. The figures are from ``signoff sim signoff/incline_hold.toml
residue_transfer --corner C --samples 0`` on the bench as committed.

Residue mode
------------

In the residue mode the sub-converter decides the code when p1e falls and
the reference switches take D Vref off the output in hold. The plan splits
the 37.5 mV of redundancy into device mismatch (15 mV), sampling skew
(10 mV), input common mode (5 mV for +-30 mV) and kickback and noise (5 mV),
and asks for the decision to reach its switch enable at least 0.3 ns before
p2 rises at 1 mV of overdrive, and for the comparators and ladder to draw at
most 20 uA. The reference switches are the size of the hold switches
(5/0.4 um NMOS and 10/0.3 um PMOS). The switch testbench
(``scripts/run_block.sh switch_ron CORNER``) measures them at the two
reference levels.

.. list-table:: Reference switch on-resistance in kOhm
   :header-rows: 1

   * - Corner
     - At vrefn (0.525 V)
     - At vrefp (0.675 V)
   * - tt
     - 0.705
     - 0.924
   * - ss_cold
     - 1.189
     - 1.783
   * - ss_hot
     - 1.229
     - 1.510
   * - ff_hot
     - 0.572
     - 0.633

The sub-converter's own testbench (``scripts/run_block.sh subadc CORNER``)
drives it from the clock generator, loads each enable with two switches of
the sampling network, and runs it with mdac high. It prints the average
current from vdd over whole clock periods, the ladder current from the
references, the ratio of the ladder's .noise output to that of its own
resistance (1 means the kit's poly resistors make their thermal noise), the
longest time from p1e falling to a ready node at 50 % over six levels (+100,
+60, 0, -20, -60 and -100 mV, at least 17.5 mV from a threshold), the
slowest enable edge, and the shortest gap between one enable falling and
another rising. The decision at 1 mV of overdrive is judged inside the stage
by residue_transfer below.

.. list-table:: Sub-converter block figures
   :header-rows: 1

   * - Corner
     - Supply (uA)
     - Ladder (uA)
     - Ladder noise ratio
     - Decision (ns)
     - Enable edge (ns)
     - Enable gap (ns)
   * - tt
     - 14.5
     - 2.29
     - 0.999
     - 0.62
     - 0.29
     - 0.62
   * - ss_cold
     - 12.6
     - 1.73
     - 0.994
     - 0.86
     - 0.39
     - 0.73
   * - ss_hot
     - 13.6
     - 2.11
     - 0.996
     - 0.88
     - 0.42
     - 0.84
   * - ff_hot
     - 17.6
     - 3.44
     - 1.003
     - 0.48
     - 0.25
     - 0.57

Every figure is inside its target: at most 17.6 uA from vdd against 20 uA,
and at most 3.4 uA from the references against 4 uA. No code was wrong and
no two enables were on at once in any of these runs.

residue_transfer runs the stage in the residue mode over fifteen levels
from -150 to +150 mV, each more than 15 mV from both thresholds (D = 0 at 0
and +-20 mV, the outer codes from +-55 mV), and then finds both thresholds in
the running stage. One transient carries the staircase and the searches: the
deck stops it in mid-hold, sets the level of the next sample and resumes, so
every trial follows the one before it and costs one clock period. Each
threshold is halved twelve times from +-5 mV around its ideal value to a
bracket of 2.4 uV, and the search ends with one hold 1 mV outside it. Near
the threshold the decisions come late: at tt a hold decides within 0.3 ns of
p2 only within about 50 uV of it, and at ff_hot even 0.2 mV decided only
0.19 ns before p2. The measurement fails unless the two holds closest to each
threshold lie within 10 uV of it and decide different codes, and unless at
least one hold within 0.5 mV of it decides within 0.3 ns of p2 or after it,
so a late decision is run and judged at every corner. Holding two periods at
0 V before every trial moved the threshold found at tt by 24 uV and the slack
by 0.002 ns, against three times the run time, so the trials follow each
other directly.

.. list-table:: residue_transfer in the stage, without mismatch
   :header-rows: 1

   * - Corner
     - Thresholds (mV)
     - Residue error (mV)
     - Error step (mV)
     - Decision slack at 1 mV (ns)
     - Late holds, high and low
   * - tt
     - +37.604, -37.604
     - 0.306
     - 0.288
     - 0.528
     - 8, 8
   * - ss_cold
     - +37.916, -37.916
     - 0.252
     - 0.237
     - 0.465
     - 8, 8
   * - ss_hot
     - +37.916, -37.916
     - 0.302
     - 0.303
     - 0.711
     - 7, 7
   * - ff_hot
     - +36.981, -36.979
     - 0.439
     - 0.436
     - 0.477
     - 9, 9

No code was wrong at any corner. Every late hold held its residue within the
row's 2.34 mV (the worst is the residue error of its corner). The decision
slack is at least 0.465 ns (ss_cold) against the 0.3 ns of row
decision_slack. At tt subadc_thresholds, on the sub-converter alone,
brackets the high threshold between 37.50 and 38.25 mV at 0.60 V of input
common mode, around the 37.60 mV found here. The figures are from ``signoff sim
signoff/incline_hold.toml residue_transfer --corner C --samples 0`` on the
bench as committed.

residue_sine drives a full-scale sine 1/3600 of the clock below 8 MHz
(7.9956 MHz). Its samples alternate in sign, and their magnitude walks 0.5 mV
between two samples at one threshold while the input moves at 7.3 mV/ns, so
the record crosses both thresholds at close to the full slope of a
full-scale 8 MHz input. Each input is read on the pins where p1e falls. The
bench prints, for each threshold, the largest input that decided inward and
the smallest that decided outward (the dynamic thresholds), the same
measured against the input that the held residue implies, and the lag of the
sampling capacitors behind the pins that the difference shows.

.. list-table:: residue_sine, without mismatch
   :header-rows: 1

   * - Corner
     - Dynamic thresholds on the pins (mV)
     - Dynamic threshold error (mV)
     - Held threshold error (mV)
     - Sampling lag (ns)
     - Residue range (%)
   * - tt
     - 36.1 to 36.6, -36.4 to -36.9
     - 0.87
     - 5.32
     - 0.62
     - 16.1
   * - ss_cold
     - 35.8 to 36.3, -36.1 to -36.6
     - 1.17
     - 10.24
     - 1.25
     - 29.5
   * - ss_hot
     - 35.8 to 36.3, -36.1 to -36.6
     - 1.18
     - 9.96
     - 1.21
     - 28.8
   * - ff_hot
     - 36.0 to 36.5, -35.7 to -36.2
     - 1.26
     - 3.65
     - 0.34
     - 12.7

On the pins every comparator decides about 1 mV inside its threshold. The
held view adds the sampling skew: the Cs bottom plates lag the pins by 0.34
to 1.25 ns through their switches, so at 7.3 mV/ns the charge that the hold
keeps is up to 9 mV behind the input that the comparators saw. Each
threshold is seen only with the input moving away from zero, where that lag
and the comparators' inward error add. With the input moving towards zero
the lag would shift the held view outward and take off part of the
comparators' error, so this should be the worse direction; a record that
walks the other way was not run. Row dynamic_threshold_error holds the view on the pins and row
held_threshold_error the held view, each at most 13 mV. residue_range is the
largest excess of a residue's magnitude over that of its ideal value
2 vin - D Vref (ideal code), as a share of what the ideal leaves to Vref. A
wrong or late decision, or any error that takes a residue out to Vref, shows
there as 100 %, while the old figure, the largest residue, was set by the
sample nearest the sine's peak. The figures are from ``signoff sim
signoff/incline_hold.toml residue_sine --corner C --samples 0`` on the bench
as committed.

Redundancy budget
~~~~~~~~~~~~~~~~~

A decision error e at a threshold leaves a residue of Vref/2 + 2e, and the
stage's output offset Vos adds to every residue, so the residue stays within
+-Vref while e + Vos/2 is under 37.5 mV. The redundancy is shared out as
below, each share with the row that holds it.

.. list-table:: Shares of the 37.5 mV redundancy, at the input
   :header-rows: 1

   * - Share
     - Budget (mV)
     - Row
     - Worst figure (mV)
   * - comparator mismatch
     - 15
     - threshold_error, ten samples a corner
     - 12.0 (ss_hot sample 2)
   * - stage offset
     - 9 (18 at the output)
     - output_offset, ten samples a corner
     - 5.5 (11.0 at the output, ff_hot)
   * - nominal threshold, sampling skew, common mode, kickback
     - 13
     - held_threshold_error
     - 10.24 (ss_cold)
   * - sum
     - 37
     -
     - 27.7

The threshold_error and offset figures are from the CI run of commit
6d23cf0, whose sub-converter search and stage are the ones here; the held
threshold error is from the residue_sine runs above.

subadc_thresholds drives the sub-converter alone through the same 50 Ohm as
the stage benches, but loads its pins as the stage does: 300 fF on each input
(Cs and Cf track it through their switches in p1) and 50 fF on each reference.
Without those loads the 50 Ohm feeds left nodes of a few picoseconds, and
decisions within 0.25 mV of a threshold stopped on a timestep too small
(``doc/failures/subadc-bench-timestep.md``).

Offset under mismatch
~~~~~~~~~~~~~~~~~~~~~

Row residue_error is judged without mismatch. Under mismatch the residue
carries the stage's output offset, which is common to every code: the
intercept of the gain-of-two staircase of each stage_transfer mismatch sample
in the same CI run lies between -10.5 and +8.5 mV at tt (sigma 6.0 mV over
ten samples) and reaches 11.0 mV at ff_hot. No specification row bounds it,
since function is judged without mismatch and gain_error fits a slope, so the
project's row output_offset holds it to 18 mV at the output, the offset's
share of the redundancy (Redundancy budget above). The CI run of commit
f9ad75e gives the same intercepts, at most 11.04 mV (ff_hot sample 10). The OTA
core's own input offset, read from model_ota over ten tt mismatch samples
(the closed copy's input at zero differential output; ``signoff sim`` of
``benches/model_ota.sp`` with ``--samples 10``, run once on commit f97f154
from a configuration that lists it as a bench), has a sigma of
1.55 mV, 3.7 mV at the output through the noise gain of 2.38; the two
benches draw different mismatch, so this split is an estimate, and the rest
of the stage gives the remainder. Against the 2.34 mV that the plan asks of
residue_error with mismatch, the output offset would need a sigma near
1.2 mV, five times lower, which takes offset cancellation in the sampling
phase rather than larger devices alone. The ten mismatch samples a
corner of residue_transfer are not run, and the row stays open in
``signoff/pending`` (residue_error_mismatch). For the converter the offset is
a shift of the whole transfer, and the next stage sees it as part of its
residue range.

The first attempt at that cancellation tied each top plate to the OTA's own
output in sampling, so that the top plates store the OTA's offset and the
hold takes it back out. Its CI run met the residue error with mismatch (0.67
to 1.25 mV, the worst of ten samples at each corner, on a twelve-level residue
staircase) and cut the stage's output offset to a sigma of 0.45 mV at tt, but
two stage_ripple samples and stage_noise at ff_hot did not converge, and the
run would have taken about 118 minutes, against the 120 that CI allows. The
change was taken out again; its runs and
what it cost in phase margin, noise and model agreement are in
``doc/failures/residue-offset-mismatch.md``.

CI time
-------

Nearly all of a CI run is the stage's signoff run, and about 89 % of that is
device evaluation in ngspice, so its time follows the simulated time of each
run and the number of devices. ``make core-minutes`` (``scripts/core_minutes.py``)
adds up the core-minutes of each bench from the run folders of the last
signoff run: each run counts from its command file to the last file written
in its folder. The table compares the CI run of commit 87abb4d, as measured
for the review of the residue mode (its spec checks took 6284 s on 8 cores,
the first 40 minutes beside other runs), with the CI run of this design.

.. list-table:: Core-minutes of the stage's spec checks by bench
   :header-rows: 1

   * - Bench
     - Runs before
     - Before
     - Runs after
     - After
   * - stage_ripple
     - 40
     - 263
     - 40
     - 133.5
   * - stage_transfer
     - 44
     - 228
     - 44
     - 104.2
   * - stage_memory
     - 0
     - 0
     - 4
     - 14.0
   * - subadc_thresholds
     - 44
     - 126
     - 44
     - 82.1
   * - model_agreement
     - 4
     - 94
     - 4
     - 52.4
   * - residue_sine
     - 4
     - 23
     - 4
     - 54.6
   * - stage_startup
     - 4
     - 25
     - 4
     - 21.5
   * - residue_transfer
     - 4
     - 21
     - 4
     - 20.1
   * - stage_step
     - 4
     - 22
     - 4
     - 19.6
   * - loop_cm, stage_noise, loop_dm, local_loops, cmfb_triode
     - 20
     - 24
     - 20
     - 20.8
   * - all spec checks
     - 172
     - 826
     - 176
     - 523.0

The changes that bought the time, each without a row, corner or mismatch
sample less:

* stage_transfer runs its staircase once. memory_pct, which needs the
  staircase twice with the next stage's residues inverted, comes from a bench
  of its own, stage_memory, at the four corners without mismatch (row
  residue_memory). The rows that took the worse of the two staircases moved
  by at most memory_pct, under 1.5 uV.
* stage_ripple runs its three input levels in turns in one transient of two
  ripple periods (2.08 us), instead of three transients of one ripple period
  each (3.24 us in all). Each level's ripple is fitted from its own 10 or 11
  holds, spread over the ripple's phase, instead of 16. Three tt mismatch
  samples were run both ways and gave 57.08, 60.75 and 72.05 dB against
  57.05, 60.69 and 71.60 dB, and the worst of the ten, sample 9, gives
  52.72 dB against 52.7 dB in the CI run of 6d23cf0
  (``signoff sim ... stage_ripple --corner tt --samples 10``).
* subadc_thresholds no longer times decisions at 1 mV, since row
  decision_slack is now judged in the stage, and model_agreement takes its
  thresholds from residue_transfer instead of running subadc_thresholds, and
  only the first step of stage_step.

What was tried and left out: clocking the next-stage load from the stage's
own phases saved about a sixth of every stage bench, but moved what rows see
(``doc/failures/load-phases-operating-point.md``), and trtol = 20 saved 5 %
of stage_transfer but moved its hold error from 0.0244 to 0.0219 %.
residue_transfer and residue_sine are longer than before, because they now
search the running thresholds and walk the sine through both thresholds.

In the CI run of commit f9ad75e (``.ci/run`` in a clean clone with an empty
HOME, exit 0) the spec checks took 3963 s on 8 cores against 6284 s, the
planted faults 623 s (37 core-minutes, with the four residue_transfer runs of
the crossed-enables fault the longest), and the whole run 78.8 minutes. That
is 37 % fewer core-minutes in the spec checks but still over the hour that
was aimed at. What is left is spread over the benches: the ripple samples
(40 runs), the staircase samples (44 runs) and the sub-converter's samples
(44 runs) are 61 % of it, and every one of those runs is one that a row
judges. The levers not taken are a ripple fit over one ripple period (5 or 6
holds a level, about 65 core-minutes less), a coarser walk of residue_sine
(0.75 mV between samples, about 18 less), and fewer halvings in
residue_transfer, whose four runs also set the length of the faults' tail;
each would judge with fewer samples or a coarser step than now.

Crossings of process, supply and temperature
--------------------------------------------

The rows are judged at four corners, each a fixed set of process, supply and
temperature. ``make crossings`` (``scripts/crossings.py``) runs the stage
benches where those cross: the fast process at the low supply and at 0 C, and
the slow process at the high supply, each with
``signoff sim signoff/incline_hold.toml BENCH --corner C --at SETTING
--samples 0``, so on the extracted core without mismatch. It also runs the
CMFB triode bench at the sf and fs process corners at 1.14 V and 0 C with
``scripts/run_block.sh cmfb_triode sf_cold`` (and ``fs_cold``), on the
schematic of the core. It is not part of CI. The table is its last run.

.. list-table:: Crossing runs
   :header-rows: 1

   * - Corner and setting
     - Hold error (%)
     - Gain error (%)
     - Output CM error (mV)
     - Supply current (mA)
     - Settling error (%)
     - CM error 28 ns into hold (mV)
     - DM margin (deg)
     - CM margin (deg)
   * - ff_hot, vdd=1.14
     - 0.061
     - 0.078
     - 16.6
     - 0.354
     - 0.047
     - 0.61
     - 78.6
     - 68.1
   * - ss_cold, vdd=1.26
     - 0.018
     - 0.0097
     - 5.0
     - 0.350
     - 0.0014
     - 0.38
     - 82.2
     - 67.2
   * - ff_hot, temp=0
     - 0.017
     - 0.0051
     - 13.9
     - 0.358
     - 0.0021
     - 0.18
     - 78.0
     - 68.4
   * - ss_hot, vdd=1.26
     - 0.027
     - 0.028
     - 7.2
     - 0.352
     - 0.0051
     - 0.39
     - 81.4
     - 65.3

Every figure meets its row (function 0.39 %, output_cm 40 mV, supply_current
0.6 mA, settling 0.39 %, cm_settling 1 mV, dm_phase_margin 60 deg,
cm_phase_margin 50 deg); the gain error row is judged with mismatch at the
four corners only, and these nominal figures sit far inside its 0.5 %. The
worst crossing is the fast process at the low supply and 85 C, whose settling
error (0.047 %) and common-mode error (0.61 mV) are the largest of the crossing runs,
both under their rows. memory_pct stays at most 0.00044 %. The CMFB triode
bench gives a sense-device margin of 149.8 mV at sf_cold and 195.9 mV at
fs_cold (row cmfb_triode asks for at least 0), with the output common mode at
0.708 V and 0.706 V. The table is from ``make crossings`` on the circuit of
the sign-off run that the other tables quote.
