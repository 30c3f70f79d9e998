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
the quadrant boundaries too, and the phase is monotonic by construction. The
thermometer is decoded in rows of four units: a column term (the two low
folded bits) steers each unit to its row's hi or lo node, and a row term (the
three high folded bits) sends each row node to bus x or bus y. Every unit thus
sees two switch levels and a bus select above it.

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
  two switch levels and the bus select between the tail and the units at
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
  two-inverter buffer (5 um and 10 um at the output), because the row terms of
  one folded bit present about 60 um of gate and a pass gate alone would take
  most of a period to swing them. The row and column terms are
  three to four times minimum size and drive their lines through their own
  inverters. The bus selects rise fast and fall slowly, so a bus is never left
  open while it changes pair.

Bench
^^^^^

``bench/pi.sp`` feeds the bench quadrature clock (I and Q at 1.5 GHz through
50 ohm a side with 40 ps edges) through the two clkbufs into ``pi``, then into
clk2cmos with the TG loads of the clock path bench and the deserialiser's
first divider on dck and dckb. vbn comes from the bias block. Each code bit
comes from a source with 40 ps edges through 50 ohm into the two devices of
the kit's ``sky130_fd_sc_hd__inv_2``. A short first run at code 0 finds the
output's rising crossing at the corner. After a warm-up of four periods, one
transient holds every code for one period plus one step, from code 0 to 127
and back to 0. Each code is set 0.1 of a period after the previous code's
expected rising crossing, as the logic would change it, and the rising
crossing one period later is the one measured for that code. It is taken as
the last rising crossing before the next code change, so a runt while the
code settles is passed over and counted by the pulse figures instead. After
the sweep come 2-step moves across every quadrant boundary in both directions
(31 to 33 and back, 63 to 65 and back, 95 to 97 and back, 127 to 1 and back),
and last codes 16, 48, 80 and 112 are held for four periods each.

The crossing times give the step of each code against one step (a period over
128), including the step from 127 back to 0, and the INL against the line of
that slope with the offset that centres the error. ``dnl_lsb`` and
``inl_lsb`` are the largest magnitudes over all 128 codes. In the sweep every
falling crossing follows a code change, so ``duty_error_ps`` is taken at the
four held codes: the largest difference between dck's high time and half a
period after their second and third rising crossings. ``power_mw`` is the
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

.. list-table:: Phase interpolator (``signoff sim signoff/lane.toml pi --corner CORNER``, schematic)
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_100C_1v71
     - ss_m40C_1v71
     - ff_m40C_1v89
     - Limit
   * - DNL, steps (``dnl_lsb``)
     - 1.01
     - 4.05
     - 12.5
     - 2.88
     - at most 0.5
   * - INL, steps (``inl_lsb``)
     - 1.40
     - 2.99
     - 8.50
     - 2.54
     - at most 2
   * - Duty-cycle error at dck, ps (``duty_error_ps``)
     - 12.2
     - 20.0
     - 72.8
     - 31.0
     - at most 5
   * - Pi power, mW (``power_mw``)
     - 4.12
     - 3.76
     - 3.76
     - 4.53
     - at most 4 at tt
   * - Narrowest TG pulse, % of nominal (``tg_pulse_min_pct``)
     - 26.2
     - 64.2
     - 48.9
     - 23.6
     - at least 90
   * - Widest TG pulse, % of nominal (``tg_pulse_max_pct``)
     - 155
     - 314
     - 388
     - 304
     - reported
   * - Divider slips (``div_slips``)
     - 10
     - 6
     - 8
     - 8
     - 0
   * - CPU, s
     - 284
     - 270
     - 280
     - 333
     - at most 300

Only the INL at tt is met. The figures come from the design committed with
this section and the bench above, which sets each code 0.1 of a period after
the previous crossing. At tt every step lies between 0.08 and 2.01 steps. At the
slow corners every step that leaves a row from its top still comes out
negative and the next one large, about -2.5 and +4.5 in every quadrant, and
at ss_m40C_1v71 some pairs reach -11.5 and +13.4 (codes 47 and 48), because
the row terms there settle in about a period
(doc/failures/pi-odd-quadrant-steps.md). The same bench on the decode without
the fold buffers gave ``dnl_lsb`` 6.66, 4.98, 9.31 and 9.97 and ``inl_lsb``
3.49, 3.92, 5.59 and 5.10 at tt, ss_100C, ss_m40C and ff. The duty error is
taken at four held codes and is the clock path's own. The power includes a
code change every period, and rose at tt from 3.77 to 4.12 mW with the
fold buffers. The CPU times are for the four corners run side by
side with another lane bench on the machine. A copy of the bench with a 10 ps
largest step and a twelve-period warm-up at tt_27C_1v80 (schematic) moved
``dnl_lsb`` by 0.013 and ``inl_lsb`` by 0.033 steps and no code's step by
more than 0.11, on a decode with a local inverter on both polarities of each bit.

The planted decode fault (unit 10 on the column 0 term instead of its own)
was run on a patched copy of the earlier decode and bench at tt_27C_1v80
(schematic), and has not been rerun with this one. It adds a step pair of
+1.15 and -1.01 in row 2 of the first and third quadrants and raises
``inl_lsb`` from 1.44 to 1.94, but ``dnl_lsb`` stays at 1.26, because the
design without the fault already misses that row by more.

.. figure:: pi_ss_100C_1v71.png

   Phase step and INL against code (``signoff sim signoff/lane.toml pi
   --corner ss_100C_1v71``, schematic, plotted by ``tools/pi_plot.py``).

Whole turn
^^^^^^^^^^

``bench/pi_turn.sp`` (``make pi-turn``, outside CI) turns the code through
all 128 steps, one step every eight periods, each set 0.38 of a period before
the new code's expected crossing, and reports the narrowest and widest TG
pulse over the turn against the pulse at code 0 and the divider's periods and
slips.

.. list-table:: Whole turn (``signoff sim signoff/lane.toml pi_turn --corner ss_100C_1v71``, schematic)
   :header-rows: 1

   * - Figure
     - Value
   * - Narrowest TG pulse, % of nominal (``tg_pulse_min_pct``)
     - 92.0
   * - Widest TG pulse, % of nominal (``tg_pulse_max_pct``)
     - 111.5
   * - Divider periods over the turn (``div_periods``)
     - 510
   * - Divider slips (``div_slips``)
     - 0
   * - CPU, s
     - 1422

Single steps held for eight periods make no runt and keep the divider's count
at this corner, so the runts in the pi bench come from the 2-step boundary
moves alone.
