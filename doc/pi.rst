Phase interpolator
~~~~~~~~~~~~~~~~~~

The phase interpolator ``pi`` mixes the quadrature clock by a 7-bit code and
drives clk2cmos directly, so the data clock path is clkbuf (I) and clkbuf (Q)
into ``pi`` into clk2cmos. Four NMOS pairs (I+, I-, Q+, Q-, the minus pairs
with crossed drains) share one pair of res_high_po loads. 32 unit current
sources of 49 uA each set the weights. 31 of them are steered to bus x, which
always feeds a Q pair, or to bus y, which always feeds an I pair. The last
one is fixed and goes to I+, Q+, I- or Q- with the quadrant. c6 picks the sign
of bus x and c6 xor c5 the sign of bus y.

Within a quadrant the weight is a thermometer code of c4..c0, decoded inside
the block with CMOS logic. In odd quadrants the weight is folded (c4..c0 xor
c5), so it counts down, and a bus changes pair only at a boundary where the
fold leaves it empty. Each code step therefore moves exactly one unit, across
the quadrant boundaries too, and the phase is monotonic by construction. Row
terms (the three high folded bits) and column terms (the two low ones) feed
one decode gate a unit, t_k = g_p + g_(p-1).b_r for row p and column r.

Every unit has its own dynamic flop on the rising edge of ``ck`` (clk2cmos's
dck) and its own switch pair straight onto bus x or bus y. A code step thus
moves one unit at one instant, a fixed time after the output's own crossing,
however long its decode path took and wherever that instant falls against the
next crossing. The fixed unit's and the buses' selects are taken on the same
edge. The pi's code therefore takes effect one or two output crossings after
the dck edge that takes it, depending on the corner.

Ports
^^^^^

.. list-table:: Phase interpolator (``pi``)
   :header-rows: 1

   * - Port
     - Dir
     - Function
   * - ``ip``, ``in``
     - in
     - I clock from its clkbuf, CML
   * - ``qp``, ``qn``
     - in
     - Q clock from its clkbuf, CML, a quarter period after I
   * - ``c6``, ``c5``
     - in
     - quadrant, CMOS
   * - ``c4`` .. ``c0``
     - in
     - weight within the quadrant, CMOS, c0 least significant
   * - ``ck``
     - in
     - retiming clock, CMOS (dck from clk2cmos); the code must be stable from
       0.15 of a period after its rising edge to that edge a period later
   * - ``outp``, ``outn``
     - out
     - interpolated clock, CML, into clk2cmos
   * - ``vdd``, ``vss``
     - supply
     -
   * - ``vbn``
     - in
     - tail bias from the bias block

Code map
^^^^^^^^

Code n = 32 q + k moves the phase by n/128 of a period (5.21 ps a step at
1.5 GHz). Weights are in units. I and Q are taken as +1 when ``ip`` and
``qp`` are high.

.. list-table:: Weights against code
   :header-rows: 1

   * - Quadrant q (c6 c5)
     - Codes
     - Bus x
     - Bus y
     - Fixed unit
     - I weight
     - Q weight
   * - 0 (0 0)
     - 0 to 31
     - Q+, k units
     - I+, 31 - k units
     - I+
     - 32 - k
     - k
   * - 1 (0 1)
     - 32 to 63
     - Q+, 31 - k units
     - I-, k units
     - Q+
     - -k
     - 32 - k
   * - 2 (1 0)
     - 64 to 95
     - Q-, k units
     - I-, 31 - k units
     - I-
     - -(32 - k)
     - -k
   * - 3 (1 1)
     - 96 to 127
     - Q-, 31 - k units
     - I+, k units
     - Q-
     - k
     - -(32 - k)

Design notes
^^^^^^^^^^^^

- Unit and tail. Each unit is the bias block's tail device (w = 4 um, l = 0.5
  um, 49 uA at tt), so the 32 units carry 1.57 mA. One more unit sits on each
  of the four pair tails as a keeper. The plus and minus pairs carry equal
  keepers and cancel at the output, but a pair that the code leaves without
  units keeps its tail near its working level and takes its first unit within
  the period.
- Unit bias. The units take their gates from a local copy of vbn behind a 10
  kohm res_high_po and a 1 pF MIM capacitor, so that the drain steps at each
  code change neither reach the shared vbn nor come back to the units.
- Pairs and headroom. The pairs are lvt (16 um each) to leave room for the
  unit switch and the bus select between the tail and the units at
  ss_m40C_1v71.
- Loads and swing. The loads are 380 ohm res_high_po at tt. With 1.57 mA the
  output swings about 0.45 to 0.55 V a side into the 200 fF coupling
  capacitors of clk2cmos, least in mid-quadrant.
- Input edges. The I and Q clkbufs run at 150 uA into 3.7 kohm res_high_po
  loads with a 20 fF MIM capacitor on each output, which gives a 20 to 80%
  rise near 180 ps (a quarter period is 167 ps) and keeps the pole from
  following the pairs' code-dependent gate load. Together they take 0.53 mW
  at tt against 7.2 mW for the two clkbufs of the old clock path.
- Decode. Each folded bit drives the row and column terms through a
  two-inverter buffer (5 um and 10 um at the output), and the terms drive the
  31 unit gates directly. The decode only has to settle between two dck
  edges. The c5 pin drives one small inverter, and two 10 um inverters after
  it give c5 and its complement to the fold, the quadrant decode and the
  fixed unit's decode. With the pin on all of them (about 50 um of gates) c5
  rose 304 ps after its source edge at ss_m40C_1v71, and the fixed unit's new
  select and the bus y select were taken a period late at both slow corners.
- Retiming. 37 dynamic flops (31 units, four fixed-unit selects, two bus
  selects) share one local clock buffer on dck. Each unit's flop drives its
  switch pair through two inverters that rise fast and fall slowly, so a
  unit always has a bus while it moves.
- Bus selects. Each select is 32 um (about 60 mV at the full 1.5 mA), and a
  half-size dummy on the same tail, driven by the complementary line, takes
  the charge that the select's gate swing would kick into the pair tail.
  The select lines fall fast and rise slowly, so an empty bus never joins
  two tails while it changes pair. The select line and the dummy's line of
  a tail move one inverter and about 70 ps apart, so at tt the dummy takes
  the kick back only after the first crossing that follows three of the
  four boundaries (Figures). 12 um selects gave a smaller DNL at tt (0.537
  against 0.765 steps) but left the units less headroom, and at
  ss_m40C_1v71 the clock path deck's TG closes then spanned more than a
  period over the codes, which the model cannot use.

Bench
^^^^^

``bench/pi.sp`` feeds the bench quadrature clock (I and Q at 1.5 GHz through
50 ohm a side with 40 ps edges) through the two clkbufs into ``pi``, then into
clk2cmos with the TG loads of the clock path bench and the deserialiser's
first divider on dck and dckb, and dck clocks the pi's own code. vbn comes
from the bias block. Each code bit comes from a source with 40 ps edges
through 50 ohm into the two devices of the kit's ``sky130_fd_sc_hd__inv_2``.
The pi output starts at its common mode from a first operating point, as in
the clock path deck, because clk2cmos is AC coupled and a dck that misses
edges would leave the code untaken. A short first run at code 0 finds the
output's rising crossing and the dck edge that follows it at the corner.
Both steps are in ``bench/parts/pi_start.control``, which the pi bench and
the whole-turn deck include after setting their period, step and largest
time step. Moving them there left every figure of the pi bench at
tt_27C_1v80 unchanged to the last printed digit.
After a warm-up of four periods at code 127, one transient holds every code
for one period plus one step, from code 0 to 127 and back to 0. Each code is
set 0.15 of a period after a rising edge of dck, the next edge takes it, and
the rising crossing after that edge is the one measured for that code. It is
taken as the last rising crossing in a window of one period around its
expected time, so a runt while the code settles is passed over and counted by
the pulse figures instead. Where the units switch only after that crossing
(the slow corners) each crossing shows the code before, and starting from
code 127 keeps every measured step a step between neighbouring codes. After
the sweep come 2-step moves across every quadrant boundary in both directions
(31 to 33 and back, 63 to 65 and back, 95 to 97 and back, 127 to 1 and back),
and last codes 16, 48, 80 and 112 are held for five periods each.

The crossing times give the step of each code against one step (a period over
128), including the step from 127 back to 0, and the INL against the line of
that slope with the offset that centres the error. ``dnl_lsb`` and
``inl_lsb`` are the largest magnitudes over all 128 codes. In the sweep every
falling crossing follows a code change, so ``duty_error_ps`` is taken at the
four held codes: the largest difference between dck's high time and half a
period after their third and fourth rising crossings. ``power_mw`` is the
pi's own supply over the sweep, with a code change every period. Around each tested
move, ``tg_pulse_min_pct`` and ``tg_pulse_max_pct`` give the narrowest and
widest open pulse of the four TG nets against the same net's pulse at a held
code, and ``div_slips`` counts divider periods outside 2 periods plus or minus
a quarter, or missing. The largest time step is 15 ps and crossings are
interpolated. The step and INL arithmetic and the pulse measurement are tested
on synthetic waveforms in ``tests/test_pi_measure.py`` and
``tests/test_pi_pulses.py``.

Figures
^^^^^^^

.. list-table:: Phase interpolator (``signoff sim signoff/lane.toml pi --corner CORNER``, schematic, with the c5 buffers)
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_100C_1v71
     - ss_m40C_1v71
     - ff_m40C_1v89
     - Limit
   * - DNL, steps (``dnl_lsb``)
     - 0.765
     - 0.475
     - 0.416
     - 0.448
     - at most 0.5
   * - INL, steps (``inl_lsb``)
     - 0.91
     - 1.19
     - 0.58
     - 1.83
     - at most 2
   * - Duty-cycle error at dck, ps (``duty_error_ps``)
     - 5.0
     - 19.5
     - 102
     - 9.5
     - at most 5
   * - Pi power, mW (``power_mw``)
     - 4.65
     - 4.26
     - 4.28
     - 5.08
     - at most 4 at tt
   * - Narrowest TG pulse, % of nominal (``tg_pulse_min_pct``)
     - 91.9
     - 71.1
     - 75.2
     - 96.6
     - at least 90
   * - Widest TG pulse, % of nominal (``tg_pulse_max_pct``)
     - 108
     - 148
     - 156
     - 151
     - reported
   * - Divider slips (``div_slips``)
     - 0
     - 0
     - 1
     - 0
     - 0
   * - CPU, s (``/usr/bin/time``, three other benches running)
     - 406
     - 389
     - 400
     - 482
     - at most 300

The clean CI run of bc6b82b (``signoff run signoff/lane.toml``, bench ``pi``)
gave the same figures to three digits at every corner, with 413, 364, 392
and 470 s of wall time. The INL is met at every corner, and the DNL at every corner but tt. Inside a
quadrant the steps lie between 0.7 and 1.45 at every corner. At tt the steps
next to the boundaries miss (0.24 from code 0 to 1, then 1.57, and 1.46 to
1.62 at steps 31, 33, 65, 95, 97 and 127, counted as the bench prints them):
there the units move 55 to 125 ps before the measured crossing, and the
first crossing after a boundary or after the first unit onto a bus that has
just changed pair shows only part of its step, although every held code
settles to steps between 0.92 and 1.33 by the next crossing. At the slow
corners the units move around or after the measured crossing, most
crossings show the code before, and the row is met. Before the
c5 buffers the same bench gave 0.765, 0.453, 0.546 and 0.448 steps of DNL,
6 to 8 divider slips and narrowest TG pulses down to 47% (clean CI run of
2984577). The attempts are in ``doc/failures/pi-switch-timing.md``. The
clock path deck's even TG closes at ss_m40C_1v71 span 665.6 ps from code 0
to code 120 and the odd ones 645.1 ps (``signoff sim signoff/lane.toml
clock_path --corner ss_m40C_1v71``, schematic), against 666.3 and 644.4 ps
before the c5 buffers in the same deck. With 12 um bus selects the same
bench gave 0.537, 0.502, 0.504 and 0.725 steps of DNL and 1.11, 1.06, 0.87
and 2.51 of INL, but the clock path deck could not be used at ss_m40C_1v71
(Design notes). The same bench with the solver's default instead of KLU
gave the same figures to six digits and took a quarter more CPU. The duty
error is taken at four held codes; at ss_m40C_1v71 dck's high time comes
out up to 102 ps short of half a period, which is not understood yet. The
power includes a code change every period. The bench's CPU time in CI is
in the datasheet's Bench CPU time table.

The bench takes 330 to 480 CPU s a corner on this machine with three other
benches running, against the 300 s limit, and the same deck varies by a
fifth from run to run with the load. Run with ngspice's ``rusage`` at tt, the
transient has 14,500 time points and 3.8 Newton iterations a point, and
three quarters of its time goes into evaluating the devices. About 40% of
the points are the short steps that follow the breakpoints of the bench's
clock sources, four edges a period. Saving only the nine vectors the measurement reads changed neither
the figures nor the time. A 25 ps largest step saved 9% and moved
``inl_lsb`` by 0.04 steps, a 20 ps step saved 11% and moved ``dnl_lsb`` by
0.02, and a 45 ps ``minbreak`` left the time points as they were. Device
bypass saved 13 to 20% but stopped dck at ss_m40C_1v71 on one pi variant. None of these is used, so the bench still
misses its CPU aim.

The planted decode fault (unit 10 on the column 0 term instead of its own,
``tests/faults/pi_decode.patch``) on a patched copy at tt_27C_1v80
(schematic, with the 12 um bus selects) raised ``dnl_lsb`` from 0.537 to 1.16
steps and left ``inl_lsb`` at 1.11. With the c5 buffers the same patched copy gave
``dnl_lsb`` 1.13 at tt_27C_1v80 and 1.00 at ss_m40C_1v71, where the clean
design gives 0.765 and 0.416, and ``inl_lsb`` 1.27 and 0.88 (``signoff sim
signoff/lane.toml pi --corner CORNER`` on the patched copy, schematic). It is
not a fault check yet, because the DNL row is still missed at tt without it
and the INL row does not see it.

The pi's fault check is a row-line slip (``tests/faults/pi_row_lines.patch``,
the ``pi_row_lines`` fault on ``pi_inl``): the decode gates of units 12 to 15
take the row lines of row 5 instead of row 3, so those units switch with
units 20 to 23. On a patched copy (``signoff sim signoff/lane.toml pi
--corner CORNER``, schematic) ``inl_lsb`` came out 4.21, 4.05, 4.26 and 5.14
steps and ``dnl_lsb`` 1.17, 1.00, 1.25 and 1.83 at tt_27C_1v80,
ss_100C_1v71, ss_m40C_1v71 and ff_m40C_1v89. A sign slip in the quadrant
decode (the I sign from c6 alone instead of c6 xnor c5) was tried first and
not kept: at tt_27C_1v80 and ss_m40C_1v71 the pi output stopped crossing
zero for several periods after code 29, so the bench printed errors and no
figure, which is no catch.

.. figure:: pi_ss_100C_1v71.png

   Phase step and INL against code (``signoff sim signoff/lane.toml pi
   --corner ss_100C_1v71``, schematic, plotted by ``tools/pi_plot.py``).

Whole turn
^^^^^^^^^^

``bench/pi_turn.sp`` (``make pi-turn``, outside CI) turns the code through
all 128 steps, one step every eight periods, each set 0.15 of a period after
a rising edge of dck as in the pi bench, and reports the narrowest and widest TG
pulse over the turn against the pulse at code 0 and the divider's periods and
slips.

.. list-table:: Whole turn (``signoff sim signoff/lane.toml pi_turn --corner ss_100C_1v71``, schematic, pi of the clean CI run of bc6b82b)
   :header-rows: 1

   * - Figure
     - Value
   * - Narrowest TG pulse, % of nominal (``tg_pulse_min_pct``)
     - 99.3
   * - Widest TG pulse, % of nominal (``tg_pulse_max_pct``)
     - 102.2
   * - Divider periods over the turn (``div_periods``)
     - 510
   * - Divider slips (``div_slips``)
     - 0
   * - Wall time, s (one ngspice thread, no other job on the machine)
     - 2404

The pi before its units were retimed (the design of the clean CI run of
991774d) gave 92.0 and 111.5% and no slip in 1422 CPU s. The run is under
the bench's 60-minute limit with a third to spare.
Single steps held for eight periods make no runt and keep the divider's count
at this corner, so the runts in the pi bench come from the 2-step boundary
moves alone.
