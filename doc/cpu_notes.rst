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
