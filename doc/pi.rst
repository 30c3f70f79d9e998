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
- Decode. The row and column terms are three to four times minimum size and
  drive their lines through their own inverters; the bus selects rise fast and
  fall slowly, so a bus is never left open while it changes pair.

Bench
^^^^^

``bench/pi.sp`` feeds the bench quadrature clock (I and Q at 1.5 GHz through
50 ohm a side with 40 ps edges) through the two clkbufs into ``pi``, then into
clk2cmos with the TG loads of the clock path bench and the deserialiser's
first divider on dck and dckb. vbn comes from the bias block. Each code bit
comes from a source with 40 ps edges through 50 ohm into the two devices of
the kit's ``sky130_fd_sc_hd__inv_2``. A short first run at code 0 finds the
output's rising crossing at the corner. Then one transient holds every code
for one period plus one step, each set 0.38 of a period before its expected
rising crossing, from code 0 to 127 and back to 0, and after that makes
2-step moves across every quadrant boundary in both directions (31 to 33 and
back, 63 to 65 and back, 95 to 97 and back, 127 to 1 and back).

The crossing times give the step of each code against one step (a period over
128), including the step from 127 back to 0, and the INL against the line of
that slope with the offset that centres the error. ``dnl_lsb`` and
``inl_lsb`` are the largest magnitudes over all 128 codes. ``duty_error_ps``
is the largest difference between dck's high time and half a period over all
codes, ``power_mw`` the pi's own supply over the sweep. Around each tested
move, ``tg_pulse_min_pct`` and ``tg_pulse_max_pct`` give the narrowest and
widest open pulse of the four TG nets against the same net's pulse at a held
code, and ``div_slips`` counts divider periods outside 2 periods plus or minus
a quarter, or missing. The largest time step is 10 ps and crossings are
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
     - 1.27
     - 9.05
     - 5.04
     - 1.39
     - at most 0.5
   * - INL, steps (``inl_lsb``)
     - 1.44
     - 4.54
     - 2.80
     - 1.57
     - at most 2
   * - Duty-cycle error at dck, ps (``duty_error_ps``)
     - 24.5
     - 32.0
     - 29.2
     - 182
     - at most 5
   * - Pi power, mW (``power_mw``)
     - 3.77
     - 3.48
     - 3.43
     - 4.08
     - at most 4 at tt
   * - Narrowest TG pulse, % of nominal (``tg_pulse_min_pct``)
     - 53.5
     - 57.1
     - 57.7
     - 27.4
     - at least 90
   * - Widest TG pulse, % of nominal (``tg_pulse_max_pct``)
     - 314
     - 301
     - 397
     - 273
     - reported
   * - Divider slips (``div_slips``)
     - 4
     - 6
     - 5
     - 13
     - 0
   * - CPU, s
     - 281
     - 249
     - 285
     - 274
     - at most 300

Only the INL at tt and ff and the power at tt are met. In the first and third
quadrants the steps at tt lie between 0.8 and 1.4. In the second and fourth
quadrants every step that leaves a row from its top comes out near zero and
the next near two, and these pairs grow at the slow corners. At ss_100C_1v71
the INL also bows by about 4.5 steps in every quadrant, because the clkbufs'
edges are slower and more exponential there. Every 2-step move across a
boundary makes runts and divider slips, because the fold sees c5 and most of
c4..c0 change together and passes through other weights while the bus and
sign selects move. The duty error comes from the same code-change transients,
which begin 0.1 of a period after each falling crossing. The figures come
from the design committed with this section. A copy of the bench with a 5 ps
largest step at tt_27C_1v80 (schematic, 338 CPU s) gave ``dnl_lsb`` 1.25 and
``inl_lsb`` 1.45, and no code's step or INL moved by more than 0.04 and 0.07
steps against the 10 ps run.

The planted decode fault (unit 10 on the column 0 term instead of its own)
was run on a patched copy at tt_27C_1v80 (schematic). It adds a step pair of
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
