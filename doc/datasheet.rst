fathom-slicer datasheet
=======================

fathom-slicer is the receive half of a 3 Gb/s NRZ lane in SKY130 at 1.8 V
(±5%), rated from -40 to 100 °C. The pads feed a 100 ohm termination and one
source-degenerated CML CTLE. Two half-rate DFE halves sample the CTLE output
on the two phases of a 1.5 GHz clock. Each half has two slicers pre-biased at
+h1 and -h1, a CML select mux driven by the other half's last decision, and a
retiming latch. Every slicer and retiming latch is a current-steering CML
latch with transmission-gate input isolation and a cross-coupled discharge
pair. CML-to-CMOS converters hand both halves to a CMOS deserialiser that
delivers 16-bit words at 187.5 MHz. The lane is hand-written SPICE on the
SKY130 PDK. Everything on this page is from schematic simulation (junction
areas and estimated wire loads, no layout yet) unless it says otherwise.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``padp``, ``padn``
     - in
     - line inputs, AC coupled off chip, 100 ohm differential termination to
       a centre tap at 2/3 ``vdd``
   * - ``ckinp``, ``ckinn``
     - in
     - 1.5 GHz differential clock, CML levels (common mode 1.55 V, ±0.2 V a
       side); the even half samples on its rising edge
   * - ``iref``
     - in
     - 50 µA reference current into the chip
   * - ``trim_ea[4:0]``, ``trim_eb[4:0]``, ``trim_oa[4:0]``, ``trim_ob[4:0]``
     - in
     - slicer offset trims, offset binary, 16 is zero; A is the +h1 slicer
   * - ``h1_e[4:0]``, ``h1_o[4:0]``
     - in
     - h1 magnitude codes of the even and odd halves
   * - ``cal``
     - in
     - high: the CTLE's calibration pair takes the tails and the slicers see
       shorted inputs
   * - ``force_en_e``, ``force_val_e``, ``force_en_o``, ``force_val_o``
     - in
     - pin one half's retiming latch to a value during calibration
   * - ``dout[15:0]``
     - out
     - received word, ``dout[2i]`` from the even half, ``dout[2i+1]`` from
       the odd half, ``dout[0]`` the oldest bit; stable around the rising
       edge of ``clk187``
   * - ``clk187``, ``clk94``
     - out
     - 187.5 MHz word clock and 93.75 MHz logic clock
   * - ``vdd``, ``vddl``, ``vss``
     - supply
     - 1.8 V core supply, 1.8 V latch supply (slicers, muxes and retiming
       latches), ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - res and cap
   * - ``tt_27C_1v80``
     - tt
     - 1.80
     - 27
     - typical
   * - ``ss_100C_1v71``
     - ss
     - 1.71
     - 100
     - high
   * - ``ss_m40C_1v71``
     - ss
     - 1.71
     - -40
     - high
   * - ``ff_m40C_1v89``
     - ff
     - 1.89
     - -40
     - low

Lane results
------------

The lane bench (``bench/lane.py``, run by ``signoff sim signoff/lane.toml
lane --corner CORNER`` and by CI at every corner) simulates the whole receiver
on transistors: it probes an isolated pulse to find the clock path delay, the
TG lead and the cursors at the slicer input, derives the h1 and trim codes
from the simulated pulse response and the simulated DAC steps
(``bench/slicer_threshold.sp``), sets the bench clock phase so that the even
TG closes at the pulse peak, and runs 250 PRBS7 bits. 192 to 208 bits are
compared after the channel delay, deserialiser latency and word alignment.
The figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Limit
   * - PRBS7 bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bits compared
     - 192
     - 208
     - 192
     - 192
     - 127
   * - Energy per bit, pJ (``vdd`` and ``vddl``, clock path and
       deserialiser included)
     - 15.1
     - 13.4
     - 13.5
     - 16.7
     - 25 at tt
   * - Main cursor at the slicer input, mV
     - 302
     - 349
     - 360
     - 247
     - budget 150 at slow corners
   * - First post-cursor at the sampling phase, mV
     - 13.4
     - 2.5
     - 9.3
     - 24.9
     -
   * - Least distance from the threshold at the slicer input, mV
     - 249
     - 278
     - 317
     - 184
     -
   * - Bench clock to even TG close, ps
     - 358
     - 434
     - 514
     - 286
     -
   * - TG lead, ps
     - 23.5
     - 32.3
     - 28.5
     - 15.9
     - budget 15 to 40
   * - Mean pad differential over the compared bits, mV
     - 0.10
     - 0.31
     - 0.01
     - 0.01
     - 5 (the bench fails above it)

The lane draws about 45 mW at tt, against the 50 mW of the energy plan.

Block results
-------------

Each figure below comes from ``make benches CORNER=...``, which runs the
listed deck through ``signoff sim signoff/lane.toml BENCH --corner CORNER`` on
the schematic. Budgets are the architecture's.

.. list-table:: Front end
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Budget
   * - CTLE DC gain, dB (``ctle_ac``)
     - 0.24
     - 1.26
     - 1.32
     - -0.82
     -
   * - CTLE gain at 1.5 GHz, dB (``ctle_ac``)
     - 8.60
     - 10.06
     - 11.06
     - 6.35
     -
   * - CTLE peak frequency, GHz (``ctle_ac``)
     - 2.82
     - 2.24
     - 2.82
     - 3.56
     -
   * - CTLE output common mode, V (``ctle_ac``)
     - 1.40
     - 1.26
     - 1.28
     - 1.55
     -
   * - CTLE current with calibration pair, mA (``ctle_ac``)
     - 2.85
     - 2.77
     - 2.77
     - 2.89
     - 3.0
   * - Calibration residue at the slicer input, mV (``cal_residue``, R1)
     - 0.051
     - 0.260
     - 0.066
     - 0.035
     - 1

.. list-table:: Clock path
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Budget
   * - Bench clock to even TG close, ps (``clock_path``)
     - 346
     - 429
     - 498
     - 274
     -
   * - Gap with both halves' TGs off, ps (``clock_path``, R6)
     - 30.6
     - 21.8
     - **55.7**
     - 28.4
     - 15 to about 40
   * - Skew within a TG clock pair, ps (``clock_path``)
     - 2.9
     - 4.4
     - **10.8**
     - 6.8
     - 10
   * - Both halves' TGs conducting, ps (``tg_gap``, R6)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Held level change when the other half opens, % (``tg_gap``, R6)
     - 0.32
     - 0.44
     - 0.22
     - 0.34
     - 1
   * - TG lead over the latch CML edge, ps (``tg_lead``, R5)
     - 29.2
     - 30.6
     - 34.2
     - 28.4
     - 15 to 40

.. list-table:: DFE half
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Budget
   * - Slicer clock-to-Q at 10 mV, ps (``latch_tcq``)
     - 116
     - **156**
     - 106
     - 89
     - 120 at slow corners
   * - Retiming latch D to Q, ps (``latch_tcq``)
     - 45.1
     - 55.0
     - 51.0
     - 36.2
     - 90
   * - Retiming latch setup, ps (``latch_tcq``)
     - 24.9
     - **30.4**
     - **35.1**
     - 20.4
     - 30
   * - Mux data to output, ps (``mux_delay``)
     - 28.7
     - 35.7
     - 30.6
     - 21.7
     - 80
   * - Mux select to output, ps (``mux_delay``)
     - 66.9
     - 84.6
     - 75.4
     - 51.7
     - 90
   * - Trim step, mV (``slicer_threshold``, R9)
     - 2.56
     - 2.56
     - 2.40
     - 2.56
     - 3
   * - Trim range, mV (``slicer_threshold``, R9)
     - -38.6, +36.3
     - -38.6, +36.8
     - -38.1, +36.1
     - -40.4, +37.8
     - ±32
   * - h1 step, mV (``slicer_threshold``, R9)
     - 3.94
     - 4.56
     - 4.08
     - 3.69
     - 5
   * - h1 range, mV (``slicer_threshold``, R9)
     - 120.9
     - 140.4
     - 120.6
     - 110.6
     - 100
   * - Discharge device under the high output, share of the other, %
       (``discharge``, R8)
     - 0.014
     - 0.038
     - 0.0002
     - 0.009
     - 5
   * - Discharge pair power per latch, mW (``discharge``)
     - 0.35
     - 0.31
     - 0.31
     - 0.37
     - 2.2 for six
   * - Two halves, errors in 72 bits with h1 = 90 mV (``dfe_pair``)
     - 0
     - 0
     - 0
     - 0
     - 0

.. list-table:: CML to CMOS and deserialiser
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Budget
   * - cml2cmos delay, rise and fall, ps (``cml2cmos``)
     - 96, 111
     - **126, 135**
     - **137, 145**
     - 82, 91
     - about 120
   * - cml2cmos power, mW (``cml2cmos``)
     - 1.20
     - 0.84
     - 0.67
     - 1.57
     - 1.5
   * - Deserialiser word errors in 12 words (``deser``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Deserialiser power, mW (``deser``)
     - 1.74
     - 1.59
     - 1.48
     - 1.89
     - 6.0

The figures in bold miss their budget. None of them is a row of the
specification, and each is taken up where it bears on a row (slicer
clock-to-Q and setup on the select-loop slack, the gap and skew on the
sampling instant).

Bench CPU time, one corner, from the development runs of each deck: term and
CTLE AC under 1 s, calibration residue 6 s, clock path 40 s, TG gap 40 s,
TG lead 20 s, latch clock-to-Q 45 s, discharge 3 s, two-half DFE 150 s, mux
delay 4 s, slicer threshold 300 to 450 s, cml2cmos 1 s, deserialiser 90 to
175 s. The lane bench takes 1481 to 1595 CPU s a corner,
which covers four probe runs, the threshold deck and the 250-bit lane, against
the plan's 250 s for the lane alone. CI runs the four corners in parallel.

Open items
----------

These were seen in block runs and are not yet acted on. None moves a row of
the specification in the runs above.

- The DACs' constant balancing current (about 208 µA a node at tt) lowers
  the slicer output common mode by an estimated 80 mV, which the latch loads
  do not yet re-centre.
- clk2cmos draws 5.45 mW at tt against its 4.0 mW budget, and its input bias
  takes about 10 ns to settle after power-up.
- While a slicer regenerates, its floating held gates are kicked by up to
  0.3 V (once above ``vddl``), and that charge returns to the CTLE output
  when the TG reopens (the notch in the eye just after each TG opens).
- The cml2cmos bench ran only with ``vddl`` 50 mV below ``vdd``.
- The loads on ``dck`` and ``dckb`` (about 5 and 25 fF) are estimates from
  gate area, not measured.
- The bench channel's fit carries transmission only (S11 = S22 = 0). The
  line's own reflection is under -23.7 dB above 100 MHz.

Design notes
------------

The slicer and retiming latch and each change made to them for this process
are described in ``doc/latch_changes.md``.

- **Termination.** Each side is four res_high_po (5.73 x 2.25 µm) in
  parallel, because one resistor's head alone is about 59 ohm. The centre tap
  divider is three equal 60 kohm units, so it sits at exactly 2/3 ``vdd``.
- **CTLE.** An lvt NMOS pair (100/0.15) on split tails of 30 units a side,
  Rs of 393 ohm in parallel with 0.8 pF, 280 ohm loads. The pair is lvt
  because the 1.14 V input common mode at ``ss_m40C_1v71`` leaves a regular
  pair's tail at only 0.21 V. While ``cal`` is high, switches move both tails
  to the calibration pair, whose gates sit at the pads' own common mode, and
  cascode switches cut the signal pair from the outputs, so the far end's
  signal reaches the outputs only through off-state capacitance.
- **Clock path.** Two CML buffers (2 mA each) and clk2cmos, which converts
  to CMOS through a self-biased inverter and builds the non-overlapping TG
  clock pairs from cross-coupled NAND and NOR latches. The input inverter's
  bias takes about 10 ns to settle after power-up, so every lane run idles
  that long before its data.
- **DACs.** The unit sinks of the trim and h1 DACs do not carry the lane's
  50 µA unit current. They run behind lvt cascodes at about 60 mV of drain
  voltage, where their current falls with temperature as the latch gain
  does, and the trim DAC dumps part of its current to ``vdd``. Plain unit
  sinks spread the threshold step by 1.7 to 1.8 times over the corners,
  which no step inside both the step and range budgets survives.
- **Deserialiser.** A 1.5 GHz shift register for each half with a parallel
  load at 187.5 MHz, timed from the falling edge of ``dck``, so that the load
  edge lies half a period from every shift. It draws 1.7 mW at tt against a
  6 mW budget.
