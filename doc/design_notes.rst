incline-hold design notes
=========================

These notes keep the block-level figures that the stage's rows rest on. You can
make each of them again with the command given beside its table. Every figure
is from the schematic, with junction areas and estimated wire loads.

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
     - 1.88
     - 2.11
     - 2.35
     - 2.35
     - 0.86
     - 0.665
     - 0.95
     - 0.98
     - 2.37
   * - ss_cold
     - 3.98
     - 4.88
     - 5.22
     - 5.25
     - 2.13
     - 0.690
     - 1.70
     - 1.80
     - 4.33
   * - ss_hot
     - 3.51
     - 3.96
     - 4.22
     - 4.22
     - 1.71
     - 0.741
     - 1.49
     - 1.51
     - 3.78
   * - ff_hot
     - 1.31
     - 1.39
     - 1.47
     - 1.47
     - 0.53
     - 0.661
     - 0.64
     - 0.68
     - 1.47

Both limits of the plan hold at every corner. The worst series figure, 5.25
kOhm at ss_cold, comes from a point of the 25 mV input sweep between 0.6 and
0.675 V.

OTA open-loop gain
------------------

The OTA testbench (``scripts/run_block.sh ota_core CORNER``) closes the loop
at DC through 1 GOhm, offsets the output by the differential swing and reads
the open-loop gain from an .ac run into 410 fF on each output. The OTA runs
with its own CMFB and the bias block.

.. list-table:: OTA open-loop gain
   :header-rows: 1

   * - Corner
     - At rest (dB)
     - At 0.3 V differential (dB)
     - Unity-gain frequency at rest (MHz)
   * - tt
     - 58.6
     - 52.1
     - 195
   * - ss_cold
     - 56.3
     - 43.6
     - 207
   * - ss_hot
     - 52.9
     - 35.5
     - 166
   * - ff_hot
     - 59.8
     - 55.5
     - 172

At the slow corners the gain falls steeply towards the top of the swing,
because the PMOS cascodes and folding sources share only about 0.29 V at
1.14 V. This is what leaves the rows function (ss_hot) and gain_error (ss_cold
and ss_hot) unmet; ``doc/failures/ota-gain-top-of-swing.md`` gives the
operating point, and ``signoff/pending`` lists the rows.

Hold operating point of the small-signal benches
------------------------------------------------

stage_noise, loop_dm and loop_cm find the hold levels of the OTA inputs and
the shorted Cs bottom plates in a short transient, then feed them back through
1 GOhm and correct the feeds for leakage before the .op. The table gives what
they print in ``signoff run signoff/incline_hold.toml``. The three benches
agree at each corner to the figures shown. The tail node must keep the CMFB
tail device in saturation above the triode sense devices.

.. list-table:: Hold operating point
   :header-rows: 1

   * - Corner
     - OTA inputs (V)
     - Input error after correction (mV)
     - Bottom-plate error after correction (mV)
     - Tail node in hold (V)
     - Tail node in p1 (V)
   * - tt
     - 0.738
     - 0.000
     - 0.000
     - 0.381
     - 0.317
   * - ss_cold
     - 0.771
     - 0.000
     - 0.000
     - 0.347
     - 0.277
   * - ss_hot
     - 0.804
     - 0.000
     - 0.000
     - 0.425
     - 0.371
   * - ff_hot
     - 0.718
     - -0.003
     - 0.781
     - 0.444
     - 0.395
