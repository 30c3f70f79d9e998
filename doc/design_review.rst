Design review
=============

The plan went through three reviews before design work, each made from
the specification and the plan alone. Each finding below gives the failing
case, how bad it is, the fix that the plan now carries, and the test or run
that covers it. A row is a row of ``signoff/lane.toml`` that CI gates, a
bench without a row is a design bench run by ``signoff sim signoff/lane.toml
BENCH --corner CORNER``, and a logic bench case is named as in
``tb/test_logic.py`` (bench ``logic``, row ``logic_bench``). Bench figures
are from ``make benches CORNER=CORNER`` at c141f15 (``signoff sim
signoff/lane.toml BENCH --corner CORNER`` for each bench) and row figures
from the clean CI run of c141f15 (``signoff run`` on both configurations),
both after the latch was resized for the drawn load, unless they say
otherwise. A bench that holds ``dfe_half`` simulates its extracted layout,
and the rest are schematic. The datasheet gives each figure with its run.
Every row is met in that CI run, the droop stretch goal aside (5.41 ps
against 5 ps at ``ss_100C_1v71``), and ``signoff/pending`` is empty.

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
       mode, which takes the tails while ``cal`` is high. The h1 search waits
       for the PRBS7 checker to lock, under a time-out.
     - Bench ``cal_residue`` (``bench/cal_residue.sp``, no row) with
       800 mVppd PRBS7 on the pads and ``cal`` high: 0.035 to 0.26 mV at
       the slicer input over the four corners, against 1 mV (schematic). Logic bench cases
       "far end sending through calibration" (6 checks) and "far end
       starting late" (locks only after it starts).
   * - R2
     - Calibration counted ones over the whole word, half of which comes from
       the pinned half, so every slicer ends at a rail code.
     - blocks the lane
     - Only the bit positions of the half under test are counted. The
       deserialiser order is fixed: ``din[2i]`` even, ``din[2i+1]`` odd,
       ``din[0]`` oldest.
     - Logic bench case "known offsets +20 mV even A and -20 mV odd B"
       (every trim the code nearest its ideal): 6 of 6 checks. The planted
       fault ``cal_whole_word`` fails row ``logic_bench`` through that case,
       with 69 failed checks in all (datasheet, Planted faults). Bench
       ``deser`` (no row, 0 word errors at every corner) and the lane
       bench's bit comparison (rows
       ``prbs_errors`` and ``prbs_bits``) fix the order, and
       ``tests/test_measure.py::test_reversed_bit_order_gives_many_errors``
       rejects a reversed order.
   * - R3
     - One force enable pinned both retiming latches, so the observed half's
       bits were constant and every slicer was flagged.
     - blocks the lane
     - ``force_en`` and ``force_val`` for each half (``cal_force`` in each
       ``dfe_half``).
     - Logic bench case "exactly one half pinned while a slicer is
       calibrated" (12 checks: only the other half is pinned, it delivers
       ``force_val``, the tested half toggles). Bench ``pinned``
       (``bench/pinned.sp``, no row), two extracted halves with one
       pinned: 10 toggles of the free half, none of the pinned half and no
       pinned bit wrong, at all four corners.
   * - R4
     - The 100 nF coupling capacitors charged to the first bit at the
       operating point, so about half the ones decided wrong.
     - blocks the lane
     - The transmitter holds zero differential through the operating point and
       3 ns of idle before the pattern.
     - The lane bench fails, and with it rows ``prbs_errors`` and
       ``prbs_bits``, when the mean pad differential over the compared bits
       exceeds 5 mV (``pad_mean_mv`` in the datasheet's lane table).
       ``tests/test_measure.py::test_charged_coupling_exceeds_the_limit``
       and ``tests/test_lane_standin.py::test_charged_coupling_fails_the_lane``
       start a case on a charged coupling, which must fail.
   * - R5
     - TG clocks through CMOS and latch clocks through CML spread by about
       170 ps over corners against a 30 ps window.
     - misses PRBS and agreement rows
     - A half's TG and latch clocks come from one CMOS node, the latch clocks
       through one ``ck2cml`` whose delay is the lead. The model samples at
       the later of TG close and CML edge.
     - Bench ``tg_lead`` (``bench/tg_lead.sp``, no row, also run inside
       the model and lane benches at every corner): 27.1 to 34.3 ps over the
       corners on the extracted half. The lane bench at all four corners
       with the model's clock phase (rows ``prbs_errors`` and
       ``model_agreement``): 0 errors at every corner and agreement within
       8.8%, 6.9% at tt.
   * - R6
     - One TG clock pair shared by both halves leaves no state with both
       halves off, so the odd hold node loads the even sample.
     - misses the agreement row
     - ``clk2cmos`` drives a complementary pair for each half with a gap.
     - Bench ``tg_gap`` (``bench/tg_gap.sp``, no row, schematic): no
       overlap and a hold-node change of 0.22 to 0.44% at every corner. At
       the ``ff_100C_1v71`` crossing (``make -C bench/crossed crossed`` at
       51e056d, after the resize, schematic) the change is 0.77% and the gap
       has closed to 2.74 ps (an open item).
   * - R7
     - The h1 search took the centre of an error-free range clipped by the
       code range, so an open eye set mid-scale.
     - degrades margin
     - The second review (S1) showed that the trim cannot move the thresholds
       far enough for a second sweep, so the search bisects on a
       training-only common shift instead.
     - Logic bench cases "open eye with h1 = 30 mV" and "open eye with
       h1 = 0.5 mV": h1 within one step of the centre of the model's window
       at the final shift.
   * - R8
     - A discharge pair from each output to ground conducts on both sides at
       CML levels and costs up to a tail current.
     - degrades margin and energy
     - The pair's sources return to a bias about one threshold below the CML
       low level, so only the device under the high output conducts.
     - Bench ``discharge`` (``bench/discharge.sp``, no row, schematic):
       the device on the wrong side carries under 0.07% of the other's
       current at every corner. Bench ``droop`` (rows ``droop_depth`` and
       ``droop_tcq``, extracted halves): clock-to-Q change 1.91 to 5.41 ps
       with the pair. Without the pair (``--at discharge=0``) it was
       measured only on the schematic with wire estimates before the
       layout: 2.70 to 5.89 ps, against 2.46 to 4.08 ps with it. The
       planted fault ``latch_droop`` fails row ``droop_tcq`` (datasheet,
       Planted faults), and three slips inside the latch that moved the row
       too little were replaced.
   * - R9
     - DAC currents keep flowing through regeneration, so the threshold step
       is about twice current over gm and moves with corner.
     - degrades offset and eye
     - Both DACs are sized from the simulated step, the trim DAC for a step
       of at most 3 mV and a range of at least ±32 mV, and the h1 DAC for a
       step of at most 5 mV and a range of at least 100 mV. After the first
       mismatch run the trim DAC was widened toward 4 sigma of the raw
       offset (45 mV). The resized latch cut every step by about a fifth,
       and the h1 sinks grew to w = 5 to hold the h1 range.
     - Bench ``slicer_threshold`` (``bench/slicer_threshold.sp``, no row,
       extracted half): trim step 2.50 to 2.58 mV and range at least -37.6
       and +35.6 mV, h1 step 3.38 to 4.13 mV and range at least 101.4 mV
       (``ff_m40C_1v89``, an open item), at every corner. Bench
       ``dac_steps`` (extracted half) gives the model its steps at each
       corner inside the model and lane benches, trim step 2.18 to 2.67 mV.
       Row ``offset_residual`` (bench ``offset``, 24 samples at tt): at
       most 4.15 mV against 8 mV, raw sigma 12.5 mV.
   * - R10
     - A 200-bit lane leaves too few compared bits, and CI's CPU time needs
       counting.
     - degrades margin
     - The lane simulates 250 bits. The datasheet records each bench's CPU
       time from one CI run.
     - The lane bench prints ``bits_compared`` (rows ``prbs_bits_tt`` and
       ``prbs_bits``): 208 at tt and at least 192 at every corner. The
       datasheet's Bench CPU time table is taken from the clean CI run.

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
     - A training-only shift DAC on the CTLE outputs moves all four
       thresholds together, and the h1 search bisects on it. Training fails
       when the eye is taller than the shift range.
     - Logic bench cases "open eye with h1 = 30 mV" and "open eye with
       h1 = 0.5 mV" (h1 within one step of the model's window centre) and
       "eye taller than the shift range" (cause 7). Bench ``shift_dac``
       (``bench/shift_dac.sp``, no row) range at every corner (T1).
   * - S2
     - The select-loop slack taken from a zero crossing at the retiming latch
       can read about 216 ps while a slicer that needs 170 ps to regenerate
       from 10 mV leaves 13 ps.
     - misses the slack row unseen
     - The loop bench gives the selected slicer 10 mV overdrive after an
       opposite sample, toggles the other half, and times the capture from a
       stated settled level, with setup measured from the same level.
     - ``bench/loop.sp`` (row ``select_slack``) on the extracted
       ``dfe_half``, with every slicer trimmed first: 45.3 ps at
       ``ss_100C_1v71`` and 62.9 ps at ``ss_m40C_1v71`` (``signoff run
       signoff/dfe_half.toml``), after the latch, ``ck2cml`` and h1 DAC were
       resized for the drawn load. Before the resize the row was short,
       16.1 ps at ``ss_100C_1v71`` after three recorded attempts, and the
       fourth is in ``doc/failures/select-slack-extracted.md``. On the
       schematic with wire estimates, before the layout, the slack was
       54.6 and 90.7 ps after the ``sel_mux`` change (29.3 ps before).
   * - S3
     - Calibration trims out the calibration pair's offset times the CTLE
       gain, not the signal pair's, so a calibrated slicer can sit 10 mV off
       in service.
     - misses the offset row unseen
     - Both pairs' mismatch is budgeted at the slicer input, and a mismatch
       run calibrates through the calibration pair and then measures through
       the signal pair against 8 mV.
     - Bench ``offset`` (``bench/offset.sp``, rows ``offset_residual`` and
       ``offset_untrimmed``), 24 samples at tt, calibrating through the
       calibration pair and measuring through the signal pair on the
       extracted half: at most 4.15 mV after calibration against 8 mV, raw
       sigma 12.5 mV (datasheet, Slicer offset).
   * - S4
     - A current step not tied to the latch clock can put the 50 mV trough
       between edges, so the depth row and the clock-to-Q row come from
       different instants.
     - misses the droop row unseen
     - The droop bench sweeps the step time over one clock period, reports the
       largest clock-to-Q change, and requires the supply 50 mV low at a
       measured regeneration edge with 10 mV at the slicer input.
     - Bench ``droop`` (``bench/droop.sp``, rows ``droop_depth`` and
       ``droop_tcq``, extracted halves): at least 58.2 mV at a
       regeneration edge and a change of at most 5.41 ps at every corner,
       under the 10 ps row but over the 5 ps stretch goal at
       ``ss_100C_1v71``. The planted fault ``latch_droop`` fails row
       ``droop_tcq`` at ``ss_100C_1v71`` with 12.43 ps (datasheet, Planted
       faults).
   * - S5
     - All zeros satisfy the PRBS7 recurrence, so a checker seeded from a
       silent link locks, the h1 search settles near code 0 and training
       reports success.
     - lane runs without DFE
     - The checker counts a bit after seven zeros as an error and locks only
       after 256 bits predicted without one (T3). A silent far end must end
       in ``train_fail``.
     - Logic bench cases "silent far end, residual offsets of both signs",
       "silent far end, positive residual offsets (all zeros)" and "silent
       far end, negative residual offsets (all ones)": never locks,
       ``train_fail`` with cause 3.

Third review
------------

The third review covers the common threshold shift added for the h1
search.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A 63-step shift held to the h1 step reached 287 mV against the 347 mV
       (half-height 317 mV plus 30 mV) needed at ``ss_m40C_1v71``, so the
       search there ends with an eye taller than the shift range.
     - blocks the lane
     - The step rule is dropped, because the centre of the codes inside a
       range centred on h1 lies within half a code of h1 whatever its width.
       The shift reaches the half-height plus 30 mV at every corner in steps
       of at most 8 mV.
     - Bench ``shift_dac`` (``bench/shift_dac.sp``, no row) at every
       corner: range 372.5, 424.0, 378.6 and 329.0 mV against 279, 308, 347
       and 214 mV needed (tt, ss 100 °C, ss -40 °C, ff -40 °C, the needs
       from the first lane run), largest step 7.56 mV. The first step
       reaches 8.50 mV at the ``ff_27C_1v80_rchigh`` crossing
       (``make -C bench/crossed crossed`` at 51e056d, after the resize,
       schematic, an open item).
   * - T2
     - At the largest error-free shift the final range is narrower than two
       h1 steps, so a slip that sets the edge in place of the centre passes a
       "within one step" check and can never be caught.
     - misses a required part
     - The planted logic fault is the R2 slip (calibration counting the ones
       of the whole word). The final shift and range are readable in
       registers, and the bench checks the code against the model's own
       window.
     - Logic bench case "known offsets +20 mV even A and -20 mV odd B": 6
       of 6 checks, and the planted fault ``cal_whole_word`` fails row
       ``logic_bench`` through it (datasheet, Planted faults). Every training
       in the bench reads the final shift and range from RESULT_E and
       RESULT_O and checks h1 against the model's window at that shift, and
       the case "register reads, writes and overrides" checks RESULT_E
       against the logic's own final shift and range.
   * - T3
     - A checker that locks on its seed locks on a silent far end (1010... is
       a PRBS7 state), then counts half the bits wrong, and it can seed on
       stale words when cal and the force are released.
     - misses the logic bench row
     - Lock only after 8 words (256 bits) are predicted without an error,
       reseeding otherwise, and discard the words in flight after the
       release (CONFIG.SETTLE, six words, because the deserialiser latency
       needs at least four).
     - Logic bench cases "silent far end, residual offsets of both signs",
       "silent far end, positive residual offsets (all zeros)" and "silent
       far end, negative residual offsets (all ones)" (never locks, cause
       3), "far end never starting" (cause 3) and "far end starting late"
       (locks only after it starts).
   * - T4
     - A constant-current steering DAC holds the common mode only by keeping
       its whole current on, which lowers the in-service CTLE output common
       mode by 0.17 to 0.22 V.
     - degrades margin at slow corners
     - A push-pull DAC with no current at zero shift, off in service.
     - Bench ``shift_dac`` (``bench/shift_dac.sp``, no row) at every
       corner: common mode change against code 64 of at most 5.87 mV
       (``ss_100C_1v71``) over every code, and at most 0.28 µA at code 64.
       The lane runs at code 64.
   * - T5
     - Near the end of one half's search the other half errs too, its wrong
       decisions select the wrong slicer in the searched half, and that can
       only hide errors, so h1 is set about two codes high.
     - degrades margin
     - The checker counts an error of the searched half only where the
       preceding bit, from the other half, was received correctly. That was
       not enough, so a trial shift at which the other half errs also
       counts as failing, and the halves are searched even, odd, then even
       again (``doc/failures/h1-search-other-half.md``).
     - Logic bench case "ordinary training at ff_m40C_1v89": h1 within one
       step of the model's window centre, with a check that the odd half
       errs during the first even search. The ordinary cases at the other
       three corners check the same.

Review of the clock modes
-------------------------

The fourth review covers the phase interpolator with phase training and the
eye scan, and the bang-bang CDR that follows it. Its reviewer worked the
cases below with a word-by-word model of the loop, and no circuit was
simulated. P4 and P5 bind the phase interpolator mode, which is built. P1 to
P3 bind the CDR, which is not built yet, so their tests do not exist yet and
no row of theirs is in the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - One CDR step per ``clk_94`` word slews at 488 ppm against the 1047 ppm
       that a 1.0 UIpp sinusoid at 1 MHz needs, and three words of latency
       make the bang-bang limit cycle 8 steps peak to peak.
     - misses ``jtol_1mhz``
     - The CDR updates on every ``clk_187`` word, Kp of one step, the
       proportional and integral paths capped at 2 steps an update, the
       same cap as the code ramp.
     - Not built yet: the CDR model rows ``jtol_1mhz``, ``jtol_10mhz`` and
       ``cdr_eye`` at the slow corners, and a logic bench case at +300 ppm.
       The ramp's 2-step cap is built and checked on every ``clk_187``
       cycle of every logic bench case (P5).
   * - P2
     - Freezing only the proportional path while the h1 search holds a
       non-zero shift leaves the integral's instantaneous value, which
       drifts the phase about 21 steps rms over one search.
     - blocks training at 300 ppm
     - While held, the phase rotates at the integral's mean over the last
       256 updates, and between h1 trials the shift returns to zero for a
       few words with the loop live.
     - Not built yet: a logic bench case with the h1 search at +300 ppm,
       h1 within one step of the model's window centre and the phase
       inside the eye throughout.
   * - P3
     - Phase training and the eye scan move the data code against the edge
       code, so the edge stream is captured too near its own transitions
       and the CDR steps on corrupted votes.
     - degrades training, breaks the eye scan
     - The CDR is held during every phase probe and eye-scan point, the
       data-to-edge offset stays within 32 plus or minus 8 codes in service,
       and a centre beyond it is clamped and reported.
     - Not built yet: the deserialiser bench's edge-stream setup and hold at
       offsets 24 and 40 at every corner, and a logic bench eye scan at
       +300 ppm.
   * - P4
     - At the plan's own numbers the CDR mode would reach 28 pJ/bit, past
       the 25 pJ/bit row, with a clkbuf after each pi and a two-slicer edge
       path.
     - misses the energy row
     - No clkbuf after the pi, the I and Q clkbufs light, and the lane's
       power table by block at tt from one run. The CDR mode is filed only
       when the measured pi mode leaves at least 9 mW for the edge path
       under 24 pJ/bit.
     - Row ``energy_per_bit`` at tt with the pi in the lane, and the power
       table in the datasheet (Power by block) from the same lane run.
   * - P5
     - A pi bench that turns through 128 codes one step every 8 periods
       costs 1600 to 1850 CPU s a slow corner and tries only single steps,
       while training jumps 16 to 64 codes. A 16-step jump leaves a 250 ps
       pulse and can slip the divider, which moves the stream by two bits.
     - misses the 30-minute aim, degrades margin
     - Every code change goes through the ramp of at most 2 steps a
       ``clk_187`` cycle. DNL and INL come from one transient at one code a
       period, runts from 2-step moves across the four quadrant boundaries
       at the pi bench, and the whole turn is a make target outside CI.
     - Rows ``pi_dnl`` and ``pi_inl`` (bench ``pi``) at every corner, with
       ``tg_pulse_min_pct`` and ``div_slips`` from the same bench. The logic
       bench checks on every ``clk_187`` cycle of every case that no code
       move exceeds 2 steps, and ``make pi-turn`` runs the whole turn at
       ``ss_100C_1v71``. In the clean CI run of bc6b82b ``pi_inl`` is met at
       every corner and ``pi_dnl`` at every corner but tt, where it stands
       in ``signoff/pending`` (0.765 steps). The boundary moves still make
       runts (narrowest TG pulse 71 to 97%) and one divider slip at
       ``ss_m40C_1v71`` (Phase interpolator, and the failure notes
       ``pi-switch-timing.md`` and ``pi-boundary-runts.md``).

Finding from the lane under droop
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Under the droop, cml2cmos slowed by up to 130 ps at
       ``ss_m40C_1v71`` and the deserialiser missed falling bits.
     - blocks the lane
     - Followers with their bodies on their sources, no data delay before
       the samplers.
     - Rows ``prbs_errors`` and ``lane_droop``, lane bench with the
       neighbour's steps.
