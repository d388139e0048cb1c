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
     - 81.7
     - 80.0
     - 157
     - 0.707
   * - ss_cold
     - 80.8
     - 76.8
     - 167
     - 0.717
   * - ss_hot
     - 77.8
     - 69.9
     - 131
     - 0.710
   * - ff_hot
     - 79.1
     - 78.2
     - 140
     - 0.691

Every figure meets its target. The first cut gave 58.6 dB at rest at tt and
35.5 dB at 0.3 V at ss_hot, because its plain PMOS cascodes fell into triode
at the top of the swing with 0.29 V of headroom at 1.14 V. The PMOS cascodes
are now regulated by folded boosters (subcircuit ``ota_booster``) that hold
the folding nodes at vfold, the drain of a replica of the folding source at
its own current density in the bias block. The attempts and their figures are
in ``doc/failures/ota-gain-top-of-swing.md``. The table is from the bias block
with its stiffer cascode-bias diode (``doc/failures/supply-rejection-mismatch.md``),
which holds vfold 141 to 160 mV under vdd over the corners.

The gain error without mismatch, from ``signoff run
signoff/incline_hold.toml`` on the extracted core, is 0.016 % at tt, 0.016 % at
ss_cold, 0.054 % at ss_hot and 0.034 % at ff_hot, inside the 0.2 % target at
every corner.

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
     - 0.725
     - 0.000
     - 0.000
     - 0.000
     - 0.372
     - 0.311
   * - ss_cold
     - 0.851
     - 0.000
     - 0.000
     - 0.000
     - 0.419
     - 0.353
   * - ss_hot
     - 0.749
     - 0.000
     - 0.000
     - 0.000
     - 0.381
     - 0.317
   * - ff_hot
     - 0.557
     - 0.000
     - 0.678
     - 0.264
     - 0.308
     - 0.256

At ff_hot, where leakage is largest, the bottom-plate feeds are left 0.68 mV
and 0.26 mV from their levels after twelve passes, about 0.1 % of the 0.6 V
that those plates hold.

Clock generator timing
----------------------

The clock generator makes its non-overlap times and the p1e lead from two
long-channel delay stages in each phase, so they follow the process and the
temperature. The plan asks for 0.5 to 1.5 ns of non-overlap each way and a
p1e lead on p1 of 0.3 to 1 ns at every corner. The clock generator testbench
(``scripts/run_block.sh clockgen CORNER``) drives clk at 16 MHz through 50 Ohm,
loads p1, p1b, p2 and p2b with 150 fF and p1e and p1eb with 60 fF, and
measures at the 50% crossings over the last two of four periods. The table
gives the worse of the two periods.

.. list-table:: Clock generator timing in ns
   :header-rows: 1

   * - Corner
     - p1 falling to p2 rising
     - p2 falling to p1 rising
     - p1e lead on p1
   * - tt
     - 0.833
     - 0.933
     - 0.549
   * - ss_cold
     - 1.067
     - 1.185
     - 0.618
   * - ss_hot
     - 1.172
     - 1.305
     - 0.745
   * - ff_hot
     - 0.712
     - 0.804
     - 0.535

Every figure is inside the plan's range. The shortest non-overlap, 0.71 ns,
and the shortest lead, 0.54 ns, are both at ff_hot, which leaves 0.24 ns above
the 0.3 ns floor of the lead.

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
     - DM margin (deg)
     - CM margin (deg)
   * - ff_hot, vdd=1.14
     - 0.040
     - 0.048
     - 7.4
     - 0.354
     - 0.030
     - 80.1
     - 69.2
   * - ss_cold, vdd=1.26
     - 0.017
     - 0.0085
     - 2.5
     - 0.350
     - 0.0081
     - 83.2
     - 65.1
   * - ff_hot, temp=0
     - 0.013
     - 0.0021
     - 5.4
     - 0.358
     - 0.0063
     - 79.8
     - 72.0
   * - ss_hot, vdd=1.26
     - 0.026
     - 0.028
     - 5.2
     - 0.352
     - 0.023
     - 82.4
     - 63.0

Every figure meets its row (function 0.39 %, output_cm 40 mV, supply_current
0.6 mA, settling 0.39 %, dm_phase_margin 60 deg, cm_phase_margin 50 deg); the
gain error row is judged with mismatch at the four corners only, and these
nominal figures sit far inside its 0.5 %. The CMFB triode bench gives a
sense-device margin of 175.9 mV at sf_cold and 211.3 mV at fs_cold (row
cmfb_triode asks for at least 0), with the output common mode at 0.714 V and
0.705 V.
