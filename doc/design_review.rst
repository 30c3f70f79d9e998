Design review
=============

The plan was reviewed twice before design work, by readers who had only the
specification and the plan. Each finding below gives the failing case, how bad
it is, the fix that the plan now carries, and the test or run that covers it.
"Pending" means the part that carries the fix, or its test, is not built yet,
and the item also stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A TG across the pads shorts the CTLE inputs for calibration, but at the
       1.14 to 1.26 V input common mode its NMOS is off and its PMOS is about
       60 ohm against a 50 ohm source, so most of a transmitting far end's
       signal reaches the slicers.
     - blocks the lane
     - The CTLE has a calibration pair with both gates at the input common
       mode, which takes the tails while ``cal`` is high.
     - ``bench/cal_residue.sp`` with 800 mVppd PRBS7 on the pads and ``cal``
       high: 0.04 to 0.26 mV at the slicer input over the four corners,
       against 1 mV (datasheet). The logic bench cases with the far end
       sending through calibration are pending with the logic.
   * - R2
     - Calibration counted ones over the whole word, half of which comes from
       the pinned half, so every slicer ends at a rail code.
     - blocks the lane
     - Only the bit positions of the half under test are counted. The
       deserialiser order is fixed: ``din[2i]`` even, ``din[2i+1]`` odd,
       ``din[0]`` oldest.
     - The deserialiser order is checked by ``bench/deser.sp`` (0 word
       errors at every corner) and by the lane bench's bit comparison, whose
       tests reject reversed bit order. The logic bench case with known
       offsets is pending with the logic.
   * - R3
     - One force enable pinned both retiming latches, so the observed half's
       bits were constant and every slicer was flagged.
     - blocks the lane
     - ``force_en`` and ``force_val`` for each half (``cal_force`` in each
       ``dfe_half``).
     - Pending: the logic bench check and a committed two-half transistor
       bench with one half pinned (only development runs at tt so far).
   * - R4
     - The 100 nF coupling capacitors charged to the first bit at the
       operating point, so about half the ones decided wrong.
     - blocks the lane
     - The transmitter holds zero differential through the operating point and
       a 2 ns idle before the pattern.
     - The lane bench fails when the mean pad differential over the compared
       bits exceeds 5 mV (0.01 to 0.31 mV in the four corner runs).
       ``tests/test_measure.py`` and ``tests/test_lane_standin.py`` start a
       case on a charged coupling, which must fail.
   * - R5
     - TG clocks through CMOS and latch clocks through CML spread by about
       170 ps over corners against a 30 ps window.
     - misses PRBS and agreement rows
     - A half's TG and latch clocks come from one CMOS node, the latch clocks
       through one ``ck2cml`` whose delay is the lead.
     - ``bench/tg_lead.sp``: 28.4 to 34.2 ps over the corners. The lane
       bench's probe: 15.9 to 32.3 ps. The lane carries PRBS7 with no error at
       all four corners.
   * - R6
     - One TG clock pair shared by both halves leaves no state with both
       halves off, so the odd hold node loads the even sample.
     - misses the agreement row
     - ``clk2cmos`` drives a complementary pair for each half with a gap.
     - ``bench/tg_gap.sp``: no overlap and a hold-node change of 0.22 to
       0.44% at every corner.
   * - R7
     - The h1 search took the centre of an error-free range clipped by the
       code range, so an open eye set mid-scale.
     - degrades margin
     - A second sweep with both thresholds moved finds the clipped edge. The
       second review (S1) shows that the trim range cannot move them far
       enough, so a training-only threshold shift is added.
     - Pending with the logic.
   * - R8
     - A discharge pair from each output to ground conducts on both sides at
       CML levels and costs up to a tail current.
     - degrades margin and energy
     - The pair's sources return to a bias about one threshold below the CML
       low level, so only the device under the high output conducts.
     - ``bench/discharge.sp``: the device on the wrong side carries under
       0.04% of the other's current at every corner. The droop bench with and
       without the pair is pending.
   * - R9
     - DAC currents keep flowing through regeneration, so the threshold step
       is about twice current over gm and moves with corner.
     - degrades offset and eye
     - Both DACs are sized from the simulated step.
     - ``bench/slicer_threshold.sp``: trim step 2.40 to 2.56 mV and range at
       least ±36 mV, h1 step 3.69 to 4.56 mV and range at least 110 mV, at
       every corner (datasheet). The 24-sample offset run is pending.
   * - R10
     - A 200-bit lane leaves too few compared bits, and CI's CPU time needs
       counting.
     - degrades margin
     - The lane simulates 250 bits.
     - The lane bench prints ``bits_compared`` (192 to 208) and ``cpu_s``
       (1481 to 1595 s a corner, over the plan's 250 s). The datasheet
       records each bench's CPU time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With a 150 mV main cursor, 40 mV residual ISI, 10 mV sensitivity and a
       true h1 of 30 mV, every h1 code from 0 to 100 mV is error-free. The
       second sweep must move the thresholds by 70 mV, but the trim gives at
       most about 46 mV, so no edge is found and the search falls back to
       mid-range, 20 mV off.
     - degrades margin
     - Each slicer gets a training-only threshold shift with known steps and
       enough range to reach both edges at every corner. Training fails when
       an edge is not found.
     - Pending with the logic (``logic_h1_search``).
   * - S2
     - The select-loop slack taken from a zero crossing at the retiming latch
       can read about 216 ps while a slicer that needs 170 ps to regenerate
       from 10 mV leaves 13 ps.
     - misses the slack row unseen
     - The loop bench gives the selected slicer 10 mV overdrive after an
       opposite sample, toggles the other half, and times the capture from a
       stated settled level, with setup measured from the same level.
     - Pending (``bench_loop``).
   * - S3
     - Calibration trims out the calibration pair's offset times the CTLE
       gain, not the signal pair's, so a calibrated slicer can sit 10 mV off
       in service.
     - misses the offset row unseen
     - Both pairs' mismatch is budgeted at the slicer input, and a mismatch
       run calibrates through the calibration pair and then measures through
       the signal pair against 8 mV.
     - Pending (``bench_offset``).
   * - S4
     - A current step not tied to the latch clock can put the 50 mV trough
       between edges, so the depth row and the clock-to-Q row come from
       different instants.
     - misses the droop row unseen
     - The droop bench sweeps the step time over one clock period, reports the
       largest clock-to-Q change, and requires the supply 50 mV low at a
       measured regeneration edge with 10 mV at the slicer input.
     - Pending (``bench_droop``).
   * - S5
     - All zeros satisfy the PRBS7 recurrence, so a checker seeded from a
       silent link locks, the h1 search settles near code 0 and training
       reports success.
     - lane runs without DFE
     - The checker refuses to lock while its seed or recent history is all
       zeros or all ones. A logic bench case with a silent far end must end in
       ``train_fail``.
     - Pending with the logic (``logic_prbs_checker``).
