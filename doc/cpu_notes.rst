Lane transient time
~~~~~~~~~~~~~~~~~~~

The lane bench's 250-bit transistor transient (``cpu_lane_s``) took 1396 to
1506 s of CPU a corner in the clean CI run of 991774d, about twice its time
before the phase interpolator entered the clock path (618 to 702 s in the
clean CI run of 226ab3b). Since 9bac496 the lane holds two 150 µA clkbufs,
the pi (313 devices) and clk2cmos in place of two 2 mA clkbufs, and the
bench drives an I and a Q clock.

We ran 20 ns copies of that run's ``tt_27C_1v80`` lane deck (``.tran 1p 20n
0 10p``, its own ``.spiceinit``, one thread) and read ngspice's statistics
with ``rusage all``. Every deck is schematic with the DFE halves extracted.
The points and iterations do not depend on the machine's load.

.. list-table:: 20 ns of the tt lane deck, plain ngspice
   :header-rows: 1

   * - Deck
     - Equations
     - Time points
     - Newton iterations
   * - As run in CI
     - 7899
     - 3603
     - 12455
   * - Pre-pi clock path: two 2 mA clkbufs into clk2cmos, one bench clock
       through 50 ohm
     - 6100
     - 3204
     - 11343
   * - As run in CI, pi decode removed and its gate lines held (diagnosis)
     - 6905
     - 3603
     - 12422
   * - As run in CI, clkbuf MIM loads removed (diagnosis)
     - 7899
     - 3603
     - 12308
   * - Pre-pi clock path, ``minbreak=10f``
     - 6100
     - 2353
     - 9289
   * - ``minbreak=10f``
     - 7899
     - 2773
     - 10326
   * - ``minbreak=10f``, KLU
     - 7899
     - 2773
     - 10322

Run side by side, the first three decks took 244, 156 and 198 s of
transient CPU. In a second set run side by side, the deck as run in CI, the
deck with ``minbreak=10f`` and the deck with ``minbreak=10f`` and KLU took
286, 237 and 140 s, of which the factor and solve steps took 105, 88 and
17 s.

No node forces a small step. No point was rejected, and the step sits at
the 10 ps limit except just after a breakpoint. Removing the pi's decode or
the clkbufs' MIM loads leaves exactly the same 3603 points. The time
doubled for three reasons:

- Each Newton iteration costs 43 % more (19.6 against 13.7 ms), because the
  clkbufs and the pi add 1799 equations. The pi's decode is static during
  the run but holds 994 of them and 19 % of the transient time.
- The Q clock adds four breakpoints a period. After each, ngspice restarts
  from a tenth of its step and needs about four points to return to 10 ps,
  which gives 18 % more points (2773 against 2353).
- The bench's I clock now starts at phase 0 and the transmitter at 3 ns, so
  their corners fall on the same 1/3 ns grid. The clock period was written as
  666.6667 ps and the PWL corners to 1 fs, so each pair lay 0.1 to 4 fs
  apart. ngspice kept both breakpoints of a pair and restarted from a sub-fs
  step, which took about 17 points to grow back to 10 ps. More than a
  quarter of the points of the CI deck were below 1 ps. The bench before
  9bac496 placed its clock at the model's phase, off the transmitter's
  grid.

Together that is 34 % more iterations at 43 % more each, a factor of 1.92.

Changes
^^^^^^^

- The lane deck sets ``.options minbreak=10f``, so breakpoints closer than
  10 fs are merged, and ``bench/parts/quad_clock.spice`` writes its period
  as 666.666667 ps, so a pair stays within 1 fs for the whole run. An
  attempt with exact corners stopped ngspice
  (`Lane deck stopped by exact clock and data breakpoints
  <failures/lane-exact-breakpoints.md>`__).
- The lane deck uses the KLU solver (``.options klu``), which factors and
  solves the lane's matrix about five times faster than the default sparse
  solver. The operating point then takes another gmin path (source stepping
  at ``ff_m40C_1v89``) and converges at every corner.

.. list-table:: Lane, ``signoff sim signoff/lane.toml lane --corner C --out build/work/lanecpu/NAME``
   :header-rows: 1

   * - Figure
     - tt, CI
     - tt, minbreak
     - tt, minbreak and KLU
     - ss -40 °C, CI
     - ss -40 °C, minbreak
     - ss -40 °C, minbreak and KLU
   * - Errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Sampling margin, mV (``margin_mv``)
     - 227.159
     - 227.155
     - 227.149
     - 283.460
     - 283.461
     - 283.461
   * - Model agreement, % (``margin_error_pct``)
     - 8.974
     - 8.972
     - 8.970
     - 2.593
     - 2.593
     - 2.593
   * - Energy, pJ/bit (``energy_pj_per_bit``)
     - 18.0072
     - 18.0073
     - 17.9985
     - 15.7896
     - 15.7896
     - 15.7896
   * - Sampling error, ps (``sampling_error_ps``)
     - 3.236
     - 3.224
     - 3.268
     - -0.123
     - -0.127
     - -0.127
   * - Time points of the transient
     - 16080
     - 11926
     - 11926
     - 16080
     - 11926
     - 11926
   * - Transient CPU, s (``cpu_lane_s``)
     - 1447
     - 925
     - 564
     - 1403
     - 970
     - 593

The CI columns are from the clean CI run of 991774d, with eight busy threads
on 8 cores. The others are ``signoff sim`` runs of the same commit in a
clean worktree with the change, on this machine shared with other runs. The
CI tt deck, run as plain ngspice on this machine, took 1126 s of CPU.
The phase code and the trim and h1 codes are the same in every run. With
KLU the operating point at tt converges on another state of the latches,
and the supply current differs by about 0.05 % through the run. At
``ff_m40C_1v89`` and ``ss_100C_1v71`` the CI decks with both changes, run
as plain ngspice, took 625 and 536 s of CPU against 1506 and 1396 s in CI.
Their TG closes moved by at most 0.06 and 0.12 ps and the slicer input at
them by at most 0.03 and 0.36 mV (0.12 mV rms at ``ss_100C_1v71``), and the
supply current by 0.0001 and -0.06 %.

A 15 or 20 ps largest step (both with ``minbreak=10f``) was not kept. It cut
the 20 ns deck's points to 2109 and 1877 and its iterations to 8298 and
7678, but the TG closes moved by 0.93 and 1.80 ps and the slicer input at
them by 0.96 and 2.03 mV, so the step stays at 10 ps.

Loop, droop and offset bench time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop, droop and offset decks were cut for CPU time without changing what
they measure. Every figure below is from the extracted DFE halves. The
machine was shared with other jobs, so each before and after pair of CPU
times was taken side by side, both decks as plain ngspice runs on the same
corner header that ``signoff sim`` writes.

The changes are these:

- Each run starts 50 ps before its first TG edge (0.2 ns where an input
  moves a quarter period before the first TG close) instead of 0.4 ns
  (loop, droop) or 1.2 ns (offset). Every source holds its first value until
  then, so the circuit rests at its operating point and the change only
  shifts the run.
- The loop and droop decks save only the nets they probe. With every net
  saved, each control line walked all stored vectors of every run so far,
  which took 21 s after the loop run alone.
- In the loop deck the replicas are bisected over -6 to +2 mV in the first
  six threshold runs, because the trim leaves each replica's threshold
  within one trim step below zero (0.125 mV, was 0.78 mV over ±50 mV in
  seven runs). The seventh threshold run centres them and measures the first
  data-to-close time, which replaces the separate replica timing run.

Select loop
^^^^^^^^^^^

The new ``ss_100C_1v71_rclow`` corner of the drawn block gave 36.5 ps on
the old deck, against its 30 ps limit.

.. list-table:: Select loop, ``signoff sim signoff/lane.toml loop --corner C`` (slow corners) and ``signoff sim signoff/dfe_half.toml loop --corner ss_100C_1v71_rclow``
   :header-rows: 1

   * - Figure
     - ss 100 °C
     - ss -40 °C
     - ss 100 °C, low R and C
     - Limit
   * - Slack, ps (``slack_ps``), before
     - 45.33
     - 62.92
     - 36.53
     - 30 at least
   * - Slack, ps, after
     - 44.59
     - 63.03
     - 37.06
     - 30 at least
   * - Retiming setup, ps (``setup_ps``), before
     - 26.29
     - 24.90
     - 39.01
     -
   * - Retiming setup, ps, after
     - 27.03
     - 24.84
     - 38.48
     -
   * - Replica threshold, mV, before
     - -1.17
     - -0.39
     - -1.17
     -
   * - Replica threshold, mV, after
     - -1.56
     - -0.31
     - -1.31
     -
   * - ``signoff sim`` CPU, s, before
     - 400
     - 409
     - 344
     -
   * - ``signoff sim`` CPU, s, after
     - 282
     - 280
     - 281
     -

Trim codes, slicer A's threshold (23.91, 17.03 and 20.16 mV) and the
decision, select and settle times of every measured bit are the same as
before within 0.05 ps. The slack moves only through the setup, which follows
the replica centre. With the replicas held at the old -1.17 mV the new deck
gives 45.32 ps (setup 26.30 ps) at ``ss_100C_1v71``.

The ``signoff sim`` times were taken at different loads of the machine and
give the scale only. Both decks at ``ss_100C_1v71``, side by side, took 352.5
and 278.0 s of CPU, and the time stamps of their output give the split:

.. list-table:: Loop bench time at ss_100C_1v71, s
   :header-rows: 1

   * - Part
     - Before
     - After
   * - Trim, five runs
     - 89
     - 78
   * - Threshold, seven runs
     - 122
     - 110
   * - Replica timing run
     - 16
     - in the last threshold run
   * - Loop run
     - 105
     - 89
   * - Control lines after the loop run
     - 21
     - under 1

The bench still takes about 280 s of CPU against its 180 s budget
(`Loop bench over its CPU budget <failures/loop-bench-cpu.md>`__). The
KLU solver was slower on this deck (323 against 312 s of CPU at
``ss_100C_1v71_rclow``), and a 20 or 40 ps
step limit in the trim runs moved the held slicer outputs that the trim reads
by up to 48 mV near a threshold, so neither was kept.

Droop
^^^^^

.. list-table:: Droop, ``signoff sim signoff/lane.toml droop --corner C``, before and after
   :header-rows: 1

   * - Figure
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
   * - Droop at a regeneration edge, mV (``droop_mv``)
     - 58.382
     - 58.419
     - 58.232
     - 58.327
   * - Clock-to-Q change, ps (``tcq_shift_ps``)
     - 2.558
     - 5.406
     - 1.909
     - 1.924

Both figures and both trim codes are the same before and after at every
corner. At ``tt_27C_1v80`` the two decks side by side took 65.9 and 62.5 s of
CPU, and the seven runs under test 44.9 and 39.1 s. A 10 ps step limit in
place of 5 ps would save another 23 %, but it moves ``tcq_shift_ps`` at
``tt_27C_1v80`` from 2.558 to 2.423 ps, so the limit stays at 5 ps. The
``latch_droop`` fault reruns the same deck. Its time was not measured.

Slicer offset
^^^^^^^^^^^^^

``signoff sim signoff/lane.toml offset --corner tt_27C_1v80 --samples 24``
was run, and every sample's deck was run again with the old control section
on the same header. The largest residual offset of the 24 samples is
4.1528 mV before and after, and every sample's residual is within 0.0002 mV.
The sigma of the raw offset went from 12.495 to 12.462 mV. Two raw offsets
moved by 0.26 and 0.25 mV (samples 5 and 19), half the 0.5 mV tolerance of
the raw threshold search, and the other 22 by less than 0.002 mV. The trim
codes are unchanged. The 24 samples, three at a time, took 882 s of CPU
before and 850 s after.

KLU and merged breakpoints in the deck benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We tried the lane transient's two changes on the other decks that CI runs:
``loop`` and ``droop`` of ``signoff/lane.toml``, ``loop`` of
``signoff/dfe_half.toml``, ``offset``, and the block decks that
``bench/lane.py`` runs in the ``model`` and ``lane`` benches. A change was
to be kept only where the CPU falls and every figure that the deck prints
moves by less than 0.1 % of its value or a tenth of its limit's margin,
whichever is tighter. No deck met both, so every deck stays on the default
solver and breakpoint settings.

Each deck was run once under ``signoff sim`` at its corner in a clean
worktree of be33aa4, for example
``signoff sim signoff/lane.toml droop --corner ff_m40C_1v89 -j 1``
and ``signoff sim signoff/dfe_half.toml loop --corner ss_100C_1v71_rclow
-j 1``. The offset deck ran with ``--samples 2`` and the block decks as
``signoff sim signoff/lane.toml latch_tcq tg_lead dac_steps ctle_response
--corner tt_27C_1v80 -j 1``, which assembles the same deck as
``bench/lane.py``. Each ``run.sp`` was then run as plain ngspice twice side by side,
once as written and once with ``.options klu`` after the title, on the same
header and ``.spiceinit``. The CPU below is user time of those two runs on
this machine, which was shared with other jobs. Every deck below holds the
extracted DFE halves, and the other blocks are schematics.

.. list-table:: Default solver against KLU, plain ngspice side by side
   :header-rows: 1

   * - Deck
     - Corner
     - CPU before, s
     - CPU with KLU, s
     - Largest figure change
   * - ``loop``
     - ss 100 °C
     - 210.5
     - 185.8
     - none (``slack_ps`` 44.5885)
   * - ``loop``, ``dfe_half.toml``
     - ss 100 °C, low R and C
     - 236.5
     - 211.0
     - none (``slack_ps`` 37.0645)
   * - ``loop``
     - ss -40 °C
     - 246.2
     - 211.6
     - ``slack_ps`` 63.0264 to 63.1625 (0.22 %)
   * - ``droop``
     - tt
     - 72.1
     - 60.3
     - none
   * - ``droop``
     - ss 100 °C
     - 73.1
     - 63.3
     - none
   * - ``droop``
     - ss -40 °C
     - 84.7
     - 86.8
     - none
   * - ``droop``
     - ff -40 °C
     - 80.3
     - 72.6
     - ``tcq_shift_ps`` 1.924 to 1.932 (0.42 %)
   * - ``offset``, samples 1 and 2
     - tt
     - 18.7 (mean of six)
     - 19.9 (mean of six)
     - ``residual_mv`` 4.15284 to 4.15285
   * - ``latch_tcq``
     - tt
     - 45.4
     - 46.1
     - none of its figures, ``dk`` 0.002 %
   * - ``dac_steps``
     - tt
     - 38.8
     - 38.7
     - none
   * - ``ctle_response``
     - tt
     - 6.1
     - 6.5
     - ``peak_db`` 0.002 %
   * - ``tg_lead``
     - tt
     - 21.7
     - 15.3
     - ``ck_low_v`` 0.9256 to 0.9335 V (0.85 %)

"None" means that every number the deck prints is equal to its last digit.
The notes on each deck follow.

- ``loop``: at ``ss_m40C_1v71`` the trim and threshold runs are unchanged
  (replicas at -0.3125 mV), but in the loop run every measured instant moves
  by up to 0.13 ps. The slack moved by 0.136 ps against a 0.063 ps
  tolerance (setup 24.838 to 24.827 ps, decision settle 152.55 to
  152.68 ps). KLU saved 11 to 14 % at all three corners. The earlier
  trial at ``ss_100C_1v71_rclow`` (Select loop, above) had found it slower.
- ``droop``: at ``ff_m40C_1v89`` the KLU operating point goes through
  dynamic gmin stepping, and ``tcq_shift_ps`` moves by 0.008 ps against a
  0.0019 ps tolerance (``tcq_quiet_ps`` 84.4405 to 84.3675 ps, ``droop_mv``
  58.327 to 58.329 mV, trim codes 18 and 18 on both). At ``ss_m40C_1v71`` the
  figures were equal but the CPU rose.
- ``offset``: each of the two sample decks ran three times side by side.
  KLU was slower in five of the six pairs (mean 19.9 against 18.7 s).
- ``latch_tcq``, ``dac_steps`` and ``ctle_response``: no saving.
- ``tg_lead``: 30 % less CPU, but the clock levels 150 ps before and after
  the latch edge (``ck_low_v``, ``ck_high_v``) moved by 0.85 and 0.28 %,
  and ``release_ps`` from 12.207 to 12.192 ps (0.12 %). Its ``tran 1p
  2.4n`` has no step limit, so ngspice may take steps of up to 48 ps, and
  the solver's rounding moves the time points. ``lead_ps`` and
  ``lead_odd_ps``, which the model reads, moved by 0.085 and 0.074 %.
- ``latch_noise`` was not tried. It runs ``.noise``, which needs
  ``.options sparse``. ``clock_path`` is changed with the phase
  interpolator and was not tried.

``minbreak`` merges only breakpoints that fall within 10 fs of each other.
In ``latch_tcq`` the end of one replica input's ramp falls on the start of
the ``tgx`` fall at ``t0+UI-20p``. With ``.options minbreak=10f`` alone that
deck at tt printed every figure unchanged, so no pair of breakpoints lay
close enough to be merged and the option was not kept. In ``loop`` and
``droop`` the data starts a quarter period before the first TG close, and
the ``dac_steps`` clocks lie 20 ps apart. These decks were not run with
``minbreak``.

Clock path deck time
~~~~~~~~~~~~~~~~~~~~

The clock path deck runs in every model and lane bench, eight times a CI
run. With the retimed pi it took 445 s of the model bench's 592 s of block
decks at tt in the clean CI run of 2984577. We ran that run's tt deck as
plain ngspice, side by side, with each change below, and read ngspice's
statistics (``rusage all``). Device evaluation was 277 of its 436 s, and
the sweep's 19427 time points sat at the 3 ps step limit, so the limit sets
the cost.

.. list-table:: Clock path deck of the clean CI run of 12b16dc at tt, plain ngspice side by side
   :header-rows: 1

   * - Deck
     - Time points
     - CPU, s
     - Largest close change, ps
   * - As in CI (3 ps step limit)
     - 19427
     - 436
     -
   * - ``.options klu``
     - 19427
     - 380
     - none
   * - ``.options minbreak=10f``
     - 19427
     - 422
     - none
   * - KLU, ``minbreak``, 5 ps limit
     - 12729
     - 265
     - 0.12
   * - KLU, ``minbreak``, 10 ps limit
     - 7845
     - 176
     - 0.63

"None" means that every figure the deck prints is equal to its last digit.
With the 10 ps limit every even and odd close moved later, by 0.17 to
0.63 ps at tt and by 0.49 to 0.88 ps at ``ss_m40C_1v71`` (168 s of CPU
there), so the closes of the 16 measured codes stay within 0.5 ps of each
other. The span of the even closes at ``ss_m40C_1v71`` went from 666.26 to
666.29 ps, under the 666.67 ps period that the model needs. The deck now
runs its sweep with KLU at the lane transient's 10 ps limit (commit
d6b04be). ``minbreak`` merged no breakpoint here and was left out. With the
new deck, ``signoff sim signoff/lane.toml model --corner ss_m40C_1v71`` took
360 CPU s (block decks 341 s, against 597 s in the clean CI run of
2984577) and trained to the same phase code (114), h1 and trim codes, with
an eye of 0.723 UI. ``signoff sim signoff/lane.toml lane --corner
tt_27C_1v80`` took 1103 CPU s on a machine with about six busy threads
(block decks 265 s, transient 824 s), with 0 errors in 192 bits, phase code
19 and a model agreement of 9.23 %.
