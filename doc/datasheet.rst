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
delivers 16-bit words at 187.5 MHz. A shift DAC on the CTLE outputs moves all
four slicer thresholds together during training and is off in service.

The training logic (``rx_ctrl``, SystemVerilog) makes the last 16:32 step,
calibrates the slicer offsets, searches h1 and holds the codes in an APB
register block. The lane is hand-written SPICE on the SKY130 PDK, and a NumPy
statistical model built from block simulations at each corner gives the eye
and closes the training loop. One DFE half (``dfe_half``) is drawn, and
every bench that holds it simulates its extracted layout (Drawn dfe_half
below). Sections written before the layout existed give schematic figures
(junction areas and estimated wire loads) and say so in their table titles,
and every figure says whether it comes from the model.

Ports
-----

.. list-table:: Receiver (``rx_lane``)
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``padp``, ``padn``
     - in
     - line inputs, AC coupled off chip, 100 ohm differential termination to
       a centre tap at 2/3 ``vdd``
   * - ``ckip``, ``ckin``, ``ckqp``, ``ckqn``
     - in
     - 1.5 GHz differential clocks I and Q, Q a quarter period after I, CML
       levels (common mode 1.55 V, ±0.2 V a side). The phase interpolator
       places the sampling clock between them.
   * - ``iref``
     - in
     - 50 µA reference current into the chip
   * - ``trim_ea[4:0]``, ``trim_eb[4:0]``, ``trim_oa[4:0]``, ``trim_ob[4:0]``
     - in
     - slicer offset trims, offset binary, 16 is zero, a higher code raises
       that slicer's threshold. A is the +h1 slicer.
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
   * - ``shift[6:0]`` (``shift6`` to ``shift0``)
     - in
     - common threshold shift for the h1 search, offset binary, 64 is zero.
       A code above 64 raises all four thresholds. Training only: the lane
       runs at 64 in service, where the DAC carries no current.
   * - ``ph[6:0]`` (``ph6`` to ``ph0``)
     - in
     - phase interpolator code, 128 codes a clock period (5.21 ps a step).
       ``ph6`` and ``ph5`` pick the quadrant and ``ph4`` to ``ph0`` the
       weight inside it. The code must move by at most 2 steps a ``clk187``
       cycle (the ramp in ``rx_ctrl``).
   * - ``dout[15:0]``
     - out
     - received word, ``dout[2i]`` from the even half, ``dout[2i+1]`` from
       the odd half, ``dout[0]`` the oldest bit. Stable around the rising
       edge of ``clk187``.
   * - ``clk187``, ``clk94``
     - out
     - 187.5 MHz word clock and 93.75 MHz logic clock
   * - ``vdd``, ``vddl``, ``vss``
     - supply
     - 1.8 V core supply, 1.8 V latch supply (slicers, muxes and retiming
       latches), ground

.. list-table:: Training logic (``rx_ctrl``)
   :header-rows: 1

   * - Port
     - Direction
     - Clock
     - Description
   * - ``clk_187``, ``clk_94``
     - in
     -
     - from the deserialiser (``clk187``, ``clk94``)
   * - ``rst_n``
     - in
     -
     - asserted asynchronously, released through a two-stage synchroniser in
       each clock domain
   * - ``din[15:0]``
     - in
     - ``clk_187``
     - deserialiser word (``dout``)
   * - ``word[31:0]``
     - out
     - ``clk_94``
     - received word, ``word[0]`` the oldest bit
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - in
     - ``clk_94``
     - APB register access
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - out
     - ``clk_94``
     - APB read data and response, no wait states
   * - ``trim_ea``, ``trim_eb``, ``trim_oa``, ``trim_ob`` [4:0]
     - out
     - ``clk_94``
     - slicer trims to the lane
   * - ``h1_e[4:0]``, ``h1_o[4:0]``
     - out
     - ``clk_94``
     - h1 codes to the lane
   * - ``shift[6:0]``
     - out
     - ``clk_94``
     - common threshold shift to the lane, 64 outside the h1 search
   * - ``cal``, ``force_en_e``, ``force_val_e``, ``force_en_o``,
       ``force_val_o``
     - out
     - ``clk_94``
     - calibration controls to the lane
   * - ``ph[6:0]``
     - out
     - ``clk_187``
     - phase interpolator code to the lane, moved by at most 2 steps a
       ``clk_187`` cycle
   * - ``train_done``, ``train_fail``
     - out
     - ``clk_94``
     - training status, also in the STATUS register

Operating conditions
--------------------

The lane runs at 3 Gb/s from a 1.5 GHz clock and a 50 µA reference, with
``vdd`` and ``vddl`` at 1.8 V ±5% (1.71 to 1.89 V) and -40 to 100 °C. Every
row is judged at the four corners below, except where the row names its own
corners.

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

The slicer offset runs 24 fixed-seed mismatch samples at ``tt_27C_1v80``.
The crossed corners (Crossed corners below, and every figure on the
`crossed corners page <crossed_corners.rst>`__) run outside CI, on the
schematic of the resized latch.

Specification rows
------------------

Each row below is judged by ``signoff run`` on its configuration, and each
bench can be run alone with the command given. The figures are in the
README's results table, generated from the last clean CI run, and in the
section named. From says whether a row comes from transistors with the
extracted DFE halves and every other block as a schematic (extracted), from
the statistical model (model), from the RTL in Icarus (RTL) or from the
OpenROAD flow of the RTL (flow).

.. list-table:: Rows of ``signoff/lane.toml``
   :header-rows: 1
   :widths: 22 14 16 30 8 10

   * - Row
     - Limit
     - Corners
     - Run
     - From
     - Section
   * - ``prbs_errors_tt``, ``prbs_bits_tt``
     - 0 errors, at least 127 bits
     - ``tt_27C_1v80``
     - ``signoff sim signoff/lane.toml lane --corner tt_27C_1v80``
       (``make lane``)
     - extracted
     - Lane results
   * - ``prbs_errors``, ``prbs_bits``
     - 0 errors, at least 127 bits
     - all four
     - ``signoff sim signoff/lane.toml lane --corner CORNER``
       (``make lane CORNER=CORNER``)
     - extracted
     - Lane results
   * - ``lane_droop`` (a row of ``signoff/lane.toml`` itself)
     - at least 50 mV at every neighbour step
     - all four
     - ``signoff sim signoff/lane.toml lane --corner CORNER``
     - extracted
     - Lane results
   * - ``select_slack``
     - at least 30 ps
     - ``ss_100C_1v71``, ``ss_m40C_1v71``
     - ``signoff sim signoff/lane.toml loop --corner CORNER``
     - extracted
     - Droop and select loop, Drawn dfe_half
   * - ``droop_depth``, ``droop_tcq``, ``droop_tcq_stretch``
     - at least 50 mV, at most 10 ps (stretch 5 ps)
     - all four
     - ``signoff sim signoff/lane.toml droop --corner CORNER``
     - extracted
     - Droop and select loop
   * - ``offset_residual``, ``offset_untrimmed``
     - at most 8 mV, sigma reported
     - ``tt_27C_1v80``, 24 samples
     - ``signoff sim signoff/lane.toml offset --corner tt_27C_1v80``
     - extracted
     - Slicer offset
   * - ``energy_per_bit``
     - at most 25 pJ
     - ``tt_27C_1v80``
     - ``signoff sim signoff/lane.toml lane --corner tt_27C_1v80``
     - extracted
     - Lane results
   * - ``eye_width``, ``eye_width_stretch``
     - at least 0.3 UI (stretch 0.4 UI)
     - ``ss_100C_1v71``, ``ss_m40C_1v71``
     - ``signoff sim signoff/lane.toml model --corner CORNER``
       (``make model`` at ``ss_m40C_1v71``)
     - model
     - Statistical model
   * - ``training_time``
     - at most 50 µs
     - all four
     - ``signoff sim signoff/lane.toml model --corner CORNER``
     - model
     - Statistical model
   * - ``model_agreement``
     - at most 20%
     - all four
     - ``signoff sim signoff/lane.toml lane --corner CORNER``
     - model and extracted
     - Lane results
   * - ``logic_bench``
     - 0 failed checks
     - no corners (shown at ``tt_27C_1v80``)
     - ``signoff sim signoff/lane.toml logic``
     - RTL
     - Training
   * - ``logic_reset``
     - 0 unknown bits
     - no corners (shown at ``tt_27C_1v80``)
     - ``signoff sim signoff/lane.toml reset``
     - RTL
     - Training
   * - ``flow_setup_slow``, ``flow_hold_slow``, ``flow_setup_fast``,
       ``flow_hold_fast``
     - at least 0 ns, slow and fast library corners, 5% derate
     - the flow's own corners (shown at ``tt_27C_1v80``)
     - ``signoff sim signoff/lane.toml flow --corner tt_27C_1v80``
     - flow
     - Logic implementation
   * - ``flow_route``, ``flow_antenna``
     - 0 routing markers, 0 antenna nets
     - shown at ``tt_27C_1v80``
     - ``signoff sim signoff/lane.toml flow --corner tt_27C_1v80``
     - flow
     - Logic implementation

.. list-table:: Row and checks of ``signoff/dfe_half.toml``
   :header-rows: 1
   :widths: 22 14 16 30 8 10

   * - Row or check
     - Limit
     - Corners
     - Run
     - From
     - Section
   * - ``select_slack``, two extracted halves connected as in the lane
     - at least 30 ps
     - ``ss_100C_1v71``, ``ss_m40C_1v71``
     - ``signoff run signoff/dfe_half.toml`` (bench ``loop``)
     - extracted
     - Drawn dfe_half
   * - DRC, LVS and extraction of ``dfe_half``
     - zero DRC errors in KLayout and Magic, LVS match in netgen
     -
     - ``signoff run signoff/dfe_half.toml``
     - layout
     - Drawn dfe_half

The planted faults and the rows that catch them are under Planted faults.

Training
--------

Training starts when ``rst_n`` is released and again on every write of
``CTRL.START``. The sequencer runs offset calibration, then the h1 search,
each phase under its own time-out, and ends with ``train_done`` or with
``train_fail`` and a cause in STATUS.

- **Offset calibration.** ``cal`` is raised, so the CTLE's calibration pair
  shorts the inputs inside the chip whatever the far end sends. h1 and the
  shift are held at zero, and only the other half's retiming latch is
  pinned, on the value that selects the slicer under test. A binary search
  sets that slicer's trim from the share of ones among its own half's bit
  positions (``din[2i]`` or ``din[2i+1]``) over 32 words. A slicer whose
  share never crosses one half within the trim range is flagged, and
  training fails with cause 1.
- **Release and lock.** ``cal`` and the force are released, the words in
  flight are discarded, and the sequencer waits for the PRBS7 checker to
  lock. The checker seeds itself from received bits, counts a bit after
  seven zeros as an error, and locks only after 8 words (256 bits) predicted
  without an error, reseeding otherwise. A silent, constant or 1010 input
  never locks it, and the phase ends in a lock time-out (cause 3).
- **h1 search.** For each half the search bisects on the common shift for
  the largest shift at which the half still has an error-free h1 code. At
  each trial shift it scans the codes inside the last error-free range, and
  a trial ends at its first error. The half's h1 is the centre of its range
  at the final shift, rounded to the nearer code, and the shift then returns
  to 64. The final shift and range of each half stay readable in RESULT_E
  and RESULT_O.

The logic differs from the planned algorithm in three places, each found
with the words generator in the loop:

- Six words (CONFIG.SETTLE) are discarded after every code change and after
  the release, not two. With the model's deserialiser latency of two 16-bit
  words the settle count must be at least 4, and six leaves two words of
  margin.
- A trial shift at which the other half makes any error counts as failing,
  and the halves are searched even, odd, then even again. Counting the
  searched half's errors only after a correct bit of the other half was not
  enough, because the bits that close the range were then the ones skipped,
  and h1 ended up to 9 codes high (``doc/failures/h1-search-other-half.md``).
  With the odd h1 at zero the first even search stops low, so the third
  search repeats it with both h1 codes set.
- After the binary search, calibration also counts at the code above the
  result when that code was not tried, and keeps whichever of the two has
  its share of ones nearer one half. The plain search could keep a code a
  whole step from ideal (``doc/failures/trim-search.md``).

The register map below is copied from the
`rx_ctrl registers page <registers.rst>`__, which also gives the access
rules and the PHASE and CAUSE codes. A word is one ``clk_94`` cycle
(10.67 ns).

.. list-table:: Register map
   :header-rows: 1
   :widths: 8 16 46 14 16

   * - Address
     - Name
     - Fields
     - Access
     - Reset
   * - 0x00
     - CTRL
     - [0] START: start or restart training.
       [1] CLEAR: clear both error counters.
     - write, reads 0
     - 0
   * - 0x04
     - STATUS
     - [0] BUSY. [1] DONE, as ``train_done``. [2] FAIL, as ``train_fail``.
       [3] LOCKED, PRBS7 checker locked. [7:4] CAUSE.
       [11:8] FLAGS, slicers whose share of ones never crossed one half
       (bit 8 ea, 9 eb, 10 oa, 11 ob). [14:12] PHASE.
     - read
     - 0
   * - 0x08
     - TRAIN_TIME
     - [15:0] ``clk_94`` cycles from the start of training to done or
       fail, saturating
     - read
     - 0
   * - 0x0C
     - CONFIG
     - [3:0] SETTLE: words discarded after every code change and after the
       release of ``cal`` and the force, before words are counted
     - read, write
     - 6
   * - 0x10
     - TRIM
     - [4:0] TRIM_EA. [12:8] TRIM_EB. [20:16] TRIM_OA. [28:24] TRIM_OB.
       Offset binary, 16 is zero, a higher code raises the threshold.
     - read, write when idle
     - 16 each
   * - 0x14
     - H1
     - [4:0] H1_E. [12:8] H1_O.
     - read, write when idle
     - 0
   * - 0x18
     - SHIFT
     - [6:0] SHIFT, offset binary, 64 is zero and is the service value
     - read, write when idle
     - 64
   * - 0x1C
     - CALFORCE
     - [0] CAL. [1] FORCE_EN_E. [2] FORCE_VAL_E. [3] FORCE_EN_O.
       [4] FORCE_VAL_O.
     - read, write when idle
     - 0
   * - 0x20
     - RESULT_E
     - [6:0] FINAL_SHIFT, the largest shift code at which the even half
       had an error-free h1 code while the odd half made no error.
       [12:8] RANGE_LOW and [20:16] RANGE_HIGH, the error-free h1 codes at
       that shift.
     - read
     - 64, 0, 0
   * - 0x24
     - RESULT_O
     - The same for the odd half.
     - read
     - 64, 0, 0
   * - 0x28
     - ERRORS_E
     - [23:0] errors of the even bits while the checker is locked,
       saturating. Cleared by CTRL.CLEAR and by the start of training.
     - read
     - 0
   * - 0x2C
     - ERRORS_O
     - [23:0] the same for the odd bits.
     - read
     - 0
   * - 0x30
     - TIMEOUT_CAL
     - [15:0] words allowed for offset calibration
     - read, write
     - 2000
   * - 0x34
     - TIMEOUT_LOCK
     - [15:0] words allowed for the checker to lock after calibration
     - read, write
     - 1024
   * - 0x38
     - TIMEOUT_SEARCH
     - [15:0] words allowed for each h1 search of one half
     - read, write
     - 2000

The logic bench (``signoff sim signoff/lane.toml logic``, cocotb on Icarus)
closes the RTL around the words generator, which turns the codes into
deserialised words from a front-end record with seeded noise. It reads the
records in ``tests/cases`` (``frontend_CORNER.json``), written by ``make
frontends`` from the block decks at each corner with the extracted DFE
halves of the resized latch. The reset test (``signoff sim signoff/lane.toml reset``)
counts unknown output bits after reset in Icarus.

.. list-table:: Logic bench and reset test (``signoff sim signoff/lane.toml logic`` and ``reset``, RTL on Icarus, with the records above; the reset test from the clean CI run of c141f15)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Logic bench cases, checks
     - 19, 134
     -
   * - Failed checks (``logic.failures``)
     - 0
     - 0
   * - Training time, ordinary case, seed 11, µs (tt, ss 100 °C,
       ss -40 °C, ff -40 °C)
     - 28.2, 28.2, 26.1, 25.4
     - 35 (designed)
   * - Unknown output bits after reset, over 513 samples
       (``reset.unknown_outputs``)
     - 0
     - 0

The cases are: ordinary training at each corner's record (the ff_m40C_1v89
case also checks that the odd half errs during the first even search);
exactly one half pinned while a slicer is calibrated, with the other half's
bits toggling; the far end sending through calibration; a slicer offset
beyond the trim range (cause 1, only that slicer flagged); known offsets of
+20 mV even A and -20 mV odd B; an open eye with h1 = 30 mV and with
h1 = 0.5 mV; a far end that starts late (locks only after it starts) and one
that never starts (cause 3); a silent far end with residual offsets of both
signs, all positive and all negative (never locks, cause 3); an eye taller
than the shift range (cause 7); phase time-outs; register reads, writes and
overrides; and reset in the middle of training. Every trim must be the code
nearest its ideal within 0.6 step, and every h1 must lie within one step of
the centre of the model's own window at the logic's final shift.

.. image:: training_ss_m40C_1v71.png
   :alt: trims, h1 codes and shift against time during training at ss_m40C_1v71

The trace above is the model bench's training at ``ss_m40C_1v71`` from the
clean CI run of c141f15 (``make model`` runs the same ``signoff sim
signoff/lane.toml model --corner ss_m40C_1v71``, RTL on the model, block
decks with the DFE halves extracted).

.. include:: phase_training.rst

Logic implementation
--------------------

``rx_ctrl`` goes through the kit's OpenROAD flow on ``sky130hd`` by the
``flow`` bench (``signoff sim signoff/lane.toml flow --corner tt_27C_1v80``,
or ``make flow``). The bench prints the six flow rows: the worst setup and
hold slack at the slow and at the fast library corner with a 5% derate, the
detailed-routing violations and the antenna violations of the routed logic.
Its figures come from the flow on the RTL, not from a simulation.

.. include:: flow.rst

Lane results
------------

One script, ``bench/lane.py``, is both the ``model`` and the ``lane`` bench.
At its corner it runs the block decks through the corner's PDK header and
the lane netlist: the front end's AC response (``ctle_response``), slicer
noise (``latch_noise``), the TG closes of every eighth phase code and the TG
lead (``clock_path``, ``tg_lead``), latch clock-to-Q (``latch_tcq``), the trim, h1 and shift steps
with the slicer offsets (``dac_steps``), and the droop clock-to-Q change
(``droop``). It builds the statistical model from those figures, runs the RTL
training in Icarus closed around the model's words generator (seed 1), and
prints the eye, the training time and the codes. The lane bench runs only the
decks that its training and comparison read, without ``latch_tcq`` and
``droop``, whose figures feed only the model bench's eye, and goes on to the
whole transistor lane:

- the bench's I and Q clocks start at one fixed phase at every corner (the
  I clock's first rising edge at 0 ps, the transmitter's first symbol at
  3 ns), so only the trained phase code places the sampling instants;
- the trained trims, h1 codes and phase code ``ph`` drive the lane, with the
  shift at 64, and the model takes that code's sampling instants from the
  clock-path deck at the corner;
- the transmitter holds zero differential through the operating point and
  3 ns of idle, then sends 250 PRBS7 bits through the channel and pads;
- ``vddl`` comes through the bench package, and the neighbour's current
  steps by 30 mA in 100 ps at the die node seven times while compared bits
  pass, starting at 20 ns and 24 UI plus 2/7 of a clock period apart, so the
  deepest droop meets seven evenly spread points of the clock period on
  different bits. Each step holds 3 ns and ramps off over 3 ns, about one
  period of the package resonance. The least droop at the die over the
  seven steps is ``droop_mv`` (row ``lane_droop``, at least 50 mV);
- the deserialised bits are compared with those sent after the channel
  delay, deserialiser latency and word alignment, and energy is taken from
  ``vdd`` and from the lane's own ``vddl`` current, metered after the die
  node, over the compared words, so the neighbour's current is left out;
- ``deser_setup_ps`` and ``deser_hold_ps`` are the least setup and hold of
  the deserialiser's two first samplers over the compared words, from each
  data crossing of ``vdd``/2 to the rising edge of its sampling clock;
- the sampling margin is the least distance of the slicer input from its
  threshold over the compared bits, read on transistors at the lane's own TG
  closes with the thresholds at the trained codes, and computed by the model
  for the same bits with no noise. The agreement is the magnitude of the
  model's margin less the transistors', in percent of the transistors'.

The channel is our own line model (``model/channel.py``): 0.6 m with skin
and dielectric loss, 14.0 dB at 1.5 GHz between 50 ohm ports, and 3.81 ns of
front delay. ``make build`` fits it for ngspice (``tools/make_channel.py``) by
a passive vector fit of 14 poles with the delay taken out and put back as a
T line, and that run prints a fit error of 6.7e-5 on S21.

.. image:: channel_loss.png
   :alt: channel loss against frequency, 14.0 dB at 1.5 GHz

The loss above is plotted from the channel model itself by
``make channel-plot``, with no simulation.

The bench fails when the mean pad differential over the compared bits
exceeds 5 mV, which would mean a charged coupling capacitor. Nothing in the
lane run comes from a whole-lane probe or from codes derived by the bench.

.. list-table:: Lane figures (clean CI run of a75ec33, ``signoff run signoff/lane.toml``, bench ``lane``, DFE halves extracted, other blocks schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Limit
   * - PRBS7 bit errors (``errors``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bits compared (``bits_compared``)
     - 192
     - 192
     - 192
     - 192
     - 127
   * - Energy per bit, pJ, ``vdd`` and the lane's own ``vddl``, clock path and
       deserialiser included (``energy_pj_per_bit``)
     - 18.36
     - 15.77
     - 16.10
     - 20.48
     - 25 at tt
   * - Least droop at the die over the seven steps, mV (``droop_mv``)
     - 63.5
     - 62.7
     - 62.8
     - 63.5
     - 50 (``lane_droop``)
   * - Deepest droop at the die, mV (``droop_max_mv``)
     - 66.3
     - 65.6
     - 65.3
     - 66.9
     -
   * - Least setup at the deserialiser's samplers, ps (``deser_setup_ps``)
     - 364
     - 260
     - 182
     - 428
     -
   * - Least hold at the deserialiser's samplers, ps (``deser_hold_ps``)
     - 289
     - 360
     - 330
     - 228
     -
   * - Sampling margin, model, mV (``model_margin_mv``)
     - 206.3
     - 261.5
     - 275.1
     - 150.9
     -
   * - Sampling margin, transistors, mV (``margin_mv``)
     - 227.7
     - 277.7
     - 284.3
     - 164.1
     -
   * - Margin agreement, % (``margin_error_pct``)
     - 9.41
     - 5.84
     - 3.22
     - 8.03
     - 20
   * - Trained trims ea, eb, oa, ob
     - 20, 18, 20, 18
     - 20, 17, 20, 17
     - 18, 16, 18, 16
     - 20, 19, 20, 18
     -
   * - Trained h1 even, odd
     - 8, 8
     - 10, 11
     - 6, 10
     - 10, 9
     -
   * - Final shift code of each half (64 is zero)
     - 100, 100
     - 102, 102
     - 110, 110
     - 94, 94
     -
   * - Trained phase code (``ph``)
     - 19
     - 2
     - 114
     - 35
     -
   * - Measured TG close against the model's sampling instant, ps (``sampling_error_ps``)
     - 4.4
     - 3.4
     - -5.8
     - 2.2
     -
   * - Mean pad differential over the compared bits, mV (``pad_mean_mv``)
     - 0.64
     - 0.03
     - 0.30
     - 0.40
     - 5

Every figure in this table is from the clean CI run of a75ec33, the run
behind the README's results table, with both DFE halves as the extracted
layout. Every run carries the neighbour's seven current steps. The
transistors read the margin at the lane's own TG closes, which fall within
5.8 ps of the model's sampling instant (the later of TG close and latch clock
edge). The margins agree within 9.5%. The trained trims sit up to four steps
above code 16, where the drawn slicers' systematic offset puts them.

The least setup at the deserialiser's samplers, 182 ps at
``ss_m40C_1v71``, is taken during a neighbour step and is 70 ps more than the
112.5 ps that the sampler bench finds for falling data at that corner. The
least hold, 228 ps at ``ff_m40C_1v89``, is far from the sampler's 17.9 ps.

.. image:: eye_tt_27C_1v80.png
   :alt: slicer input folded on two UI, lane bench at tt_27C_1v80

The eye above is the lane bench's slicer input at ``tt_27C_1v80``, folded on
two UI over the compared bits, from the clean CI run of a75ec33 (``make
lane`` runs the same ``signoff sim signoff/lane.toml lane --corner
tt_27C_1v80``, DFE halves extracted, other blocks schematic).

.. include:: power.rst

Statistical model
-----------------

The model is a chain of NumPy stages, one module each, fed by the block
decks of its corner.

- **Pulse response.** The response at the slicer input to one symbol is the
  inverse FFT, on a 0.5 ps grid over 40 ns, of the transmitter's 0.8 V
  trapezoid with 40 ps edges, the transmitter pad
  (H_tx = Z / (50 + Z), Z = 50 ohm parallel 200 fF), twice the channel's S21
  with its full delay, and the simulated front end from ``ctle_response``
  (pads, termination, CTLE, shift DAC at code 64 and both DFE halves as
  load).
- **Sampling instants.** Each half samples at the later of its TG close and
  its latch CML edge: t_e = 20 ps + delay + max(lead, 0) after the bench
  clock phase, and the odd half one UI later with its own delay and lead.
  Their difference less one UI is the odd half's skew.
- **Cursors and ISI.** The slicer input is y_n = sum_k c_k a_(n-k), with
  c_k = p(tau + k UI), 3 pre-cursors and 40 post-cursors, and a in {-1, +1}.
  The threshold is the slicer's offset plus s_trim (trim - 16) plus or minus
  s_h1 h1, with slicer A after a decided 1. The ISI distribution is the
  convolution of the two-point distributions of every cursor except c0 and
  c1, on a 0.05 mV grid, for equiprobable random data.
- **Noise and BER.** At one phase the BER is the mean, over the previous bit
  and the ISI distribution, of Phi(-(c0 + c1 a_(n-1) - theta + D) / sigma)
  for a 1 and Phi((-c0 + c1 a_(n-1) - theta + D) / sigma) for a 0, where
  D is the ISI term, theta the chosen slicer's threshold at the trained
  codes and sigma the ``latch_noise`` figure.
- **Jitter.** The static BER is averaged over a Gaussian of 2 ps rms around
  two Diracs at ±DJ/2, where DJ is the droop bench's clock-to-Q change.
  The transition density is 0.5 (random data), so jitter alone closes a
  clean eye at UI - 2 x 6.94 sigma at 1e-12, against 7.03 sigma for a
  density of 1.
- **Eye.** Both halves share one clock phase, so the BER over phase is the
  worse of the even half at tau and the odd half at tau plus its skew. The
  eye width is the span around the lowest BER where it stays at or below
  1e-12, and its centre is the midpoint.
- **Sampling phase.** The phase is the fixed point at which the eye centre,
  with h1 held at c1 of that phase, returns the same phase, because that is
  where training puts h1.
- **Sampling margin.** The least of a_n (y_n - theta_n) over the compared
  bits, at the trained codes with no noise.

We note these limits of the model:

- The AC response misses a transient at the TG close. In a clocked transient
  at tt the slicer input jumps about 30 mV as the TG closes (308 mV peak,
  against 274 mV from the AC model and 270 mV with the TGs held), so the
  model's main cursor is about 11% under the first lane's whole-lane probes.
  The sampling margins still agree within 6.9% at tt.
- ``noise_mv_rms`` is the input-referred noise of the front end and slicer
  together, 0.67 mV at tt and 0.58 to 0.78 mV over the four corners
  (``latch_noise`` inside the lane bench, clean CI run of c141f15). Before
  the latch was resized it was 0.79 mV at tt, of which the slicer alone
  gave 0.64 mV.
- There is no mismatch at a corner, so the calibration-pair offset equals
  the signal-pair offset, and the residual offset is that of the trained
  codes against the ``dac_steps`` offsets.
- The model samples about 25 ps before the pulse peak, so h1 at the sample
  is 30 to 45 mV.

.. list-table:: Model figures (clean CI run of c141f15, ``signoff run signoff/lane.toml``, bench ``lane`` at each corner, model from block decks with the DFE halves extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Limit
   * - Eye width at 1e-12, UI (``eye_width_ui``)
     - 0.727
     - 0.748
     - 0.776
     - 0.673
     - 0.3 at slow corners (stretch 0.4)
   * - Main cursor at the slicer input, mV (``main_cursor_mv``)
     - 259.9
     - 305.4
     - 324.2
     - 211.3
     - budget 150 at slow corners
   * - First post-cursor at the sampling phase, mV (``h1_mv``)
     - 35.4
     - 45.0
     - 29.7
     - 36.2
     -
   * - Eye centre after the transmitter's symbol start, ps
     - 4299.0
     - 4308.7
     - 4293.8
     - 4287.6
     -
   * - Training time, µs (``training_us``)
     - 31.3
     - 30.1
     - 26.4
     - 24.9
     - 50

The ``model`` bench of the same CI run printed the same eye widths, codes
and training times, because it runs the same decks, model and training. The
training time at tt was 27.7 µs before the resize. At ``ss_m40C_1v71`` the
BER stays below 1e-30 over ±0.36 UI of the centre (development run of
``make model`` before the latch was resized).

.. image:: bathtub_ss_m40C_1v71.png
   :alt: BER against phase, model at ss_m40C_1v71

The bathtub above is the model bench at ``ss_m40C_1v71`` from the clean CI
run of c141f15 (``make model`` runs the same ``signoff sim
signoff/lane.toml model --corner ss_m40C_1v71``, model from block decks
with the DFE halves extracted).

Clock path and phase interpolator
---------------------------------

The bench supplies the 1.5 GHz clock as two quadrature pairs, I and Q, each
through 50 ohm a side with 40 ps edges. Each pair has its own ``clkbuf``,
which slows its edges for linear mixing, and the phase interpolator ``pi``
mixes them by the 7-bit code ``ph`` from ``rx_ctrl`` and drives ``clk2cmos``
directly. ``clk2cmos`` then gives the TG clocks of both halves and the
deserialiser clock as before, so one code moves every sampling instant and
the deserialiser together. 128 codes span one clock period (5.21 ps a step).

.. include:: pi.rst

Shift DAC
---------

The shift DAC is a push-pull current DAC on the CTLE outputs. Above code 64
it sinks from ``outp`` and pushes the same current into ``outn``, which
raises all four thresholds, and below 64 it does the reverse. Each bank
carries as many 10 µA units (W = 2 µm, L = 2 µm) as the code lies from 64,
and an extra unit gives code 63 its step. The unit current is set by the
8 mV step limit at ``ss_100C_1v71``.

- The banks have their own gate line, fed by a 200 µA mirror from ``vbn``
  into 20 diode units. The mirror is cut at code 64 and the line pulled to
  ``vss``, so the DAC draws no current in service and code changes do not
  kick ``vbn``, which every tail shares.
- Each bit switches its units' gates between that line and ``vss`` through
  an lvt NMOS sized to the bit, while the sources stay at ``vss``, so no
  node floats.
- The PMOS sources (44 µm lvt) run in triode with about 0.2 V left at full
  scale, each copying an 8-finger replica whose drain is held at the
  output's own voltage by a matched level device and cascode. A saturated
  source would have needed about 300 µm and loaded each output with about
  100 fF.
- A zero detect opens the sink's ``outp`` switch at code 64, so both outputs
  carry the same load in service. That is about 30 fF on each output and
  0.25 dB of CTLE gain at 1.5 GHz (``ctle_ac`` at tt with the DAC added,
  schematic). The model's front-end response includes it.
- At code 64 every switch on an output side is open, and minimum-size
  devices tie the internal nodes to ``vss`` or ``vdd``. Nodes left to
  leakage there more than doubled the CPU time of every front-end transient
  and could stop a run (``doc/failures/shift-dac-off-cost.md``).

.. list-table:: Shift DAC (``make benches CORNER=CORNER`` at c141f15, bench ``shift_dac``, DAC and front end schematic, DFE halves extracted as load)
   :header-rows: 1

   * - Figure
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Budget
   * - Range at the slicer input, mV (``shift_range_mv``)
     - 372.5
     - 424.0
     - 378.6
     - 329.0
     - least distance from threshold + 30
   * - Least distance from threshold + 30 mV, mV (first lane)
     - 279
     - 308
     - 347
     - 214
     -
   * - Largest, smallest step, mV (``shift_step_max_mv``,
       ``shift_step_min_mv``)
     - 6.35, 4.98
     - 7.56, 5.45
     - 6.29, 4.91
     - 5.75, 4.39
     - 8
   * - Slicer input common mode change against code 64, mV
       (``cm_change_mv``)
     - 2.78
     - 5.87
     - 3.48
     - 2.52
     - 10
   * - Change between 36 and 57 ns after a code change, mV
       (``shift_settle_mv``)
     - 0.019
     - 0.039
     - 0.011
     - 0.019
     -
   * - Current at code 64, µA (``shift_off_current_ua``)
     - 0.049
     - 0.278
     - 0.0007
     - 0.006
     -

The distance row is from the first lane run on the schematic, before the
layout, and the range still exceeds it by 31 mV or more at every corner.

The bench steps the codes in a transient, 60 ns a code, because a DC sweep
does not converge at ``ff_m40C_1v89`` (``doc/failures/ff-operating-point.md``).
It took 124 to 144 CPU s a corner on the schematic and is not a CI bench.

The model reads the DAC steps from a quick deck, ``dac_steps``, which runs
the slicers at the CTLE's own output common mode through the CTLE load
resistor with real TG clocks. The trim step of A comes from codes 0 and 16,
of B from 16 and 31, the h1 step from codes 0 and 16, and the shift step
from codes 64 and 127 at the CTLE and shift DAC operating point. A step with
the wrong sign is not printed, so the model bench fails on it.

.. list-table:: DAC steps for the model (``make benches CORNER=CORNER`` at c141f15, bench ``dac_steps``, DFE half extracted, front end schematic)
   :header-rows: 1

   * - Figure, mV
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
   * - Threshold of A, B at trim 16 (``offset_a_mv``, ``offset_b_mv``)
     - -8.72, -4.41
     - -8.72, -2.34
     - -4.41, 0.84
     - -10.59, -6.66
   * - Trim step of A, B (``trim_step_a_mv``, ``trim_step_b_mv``)
     - 2.34, 2.32
     - 2.18, 2.20
     - 2.23, 2.20
     - 2.67, 2.67
   * - h1 step, A and B mean (``h1_step_mv``)
     - 3.33
     - 3.60
     - 3.19
     - 3.39
   * - Shift step (``shift_step_mv``)
     - 5.91
     - 6.73
     - 6.01
     - 5.22

The thresholds at trim 16 carry the drawn slicers' systematic offset, which
is why the trained trims sit above 16 in the lane.

On the schematic before the layout, these steps agreed with
``slicer_threshold`` within 1 to 4% when that bench was run at the same
common mode (``slicer_threshold`` holds its slicers at 1.45 V).

Slicer offset
-------------

A 6-sample mismatch run of ``slicer_threshold`` at tt first gave a raw
offset of about 15 mV sigma against the 8 mV design figure, with a trim
range of about ±36 mV. Most of that was a netlisting error. The multi-finger
devices carried their count as ``m`` only, while the PDK's device
subcircuits scale the threshold mismatch by the square root of
l · w · mult and never see ``m``, so each device drew the spread of a single
finger. Every device with ``m`` above 1 now also carries ``mult`` equal to
``m`` (mismatch only, the nominal circuit is unchanged).

With that fixed, the raw offset at the slicer input with the CTLE signal
path included is still 11.3 mV sigma. We mismatched each group of devices
alone to see where it comes from. These were design runs outside the
benches, at tt on the schematic before the latch was resized for the drawn
load: 100 operating points of the front end for the CTLE groups, and 10
transient samples of the slicer for the rest.

.. list-table:: Offset sources
   :header-rows: 1

   * - Devices mismatched
     - Sigma, mV
     - Referred to
     - Run
   * - CTLE load resistors
     - 8.9
     - CTLE output
     - 100 operating points
   * - CTLE signal pair
     - 2.1
     - CTLE output
     - 100 operating points
   * - CTLE tails
     - 1.9
     - CTLE output
     - 100 operating points
   * - latch input pair
     - 4.0
     - pads
     - 10 samples
   * - latch regeneration pair
     - 2.3
     - pads
     - 10 samples
   * - trim DAC at code 16
     - 0.3
     - pads
     - 10 samples
   * - rest of the latch, h1 DAC, mux and clocks
     - 3.7
     - pads
     - 10 samples

The CTLE loads dominate. Calibration removes their offset, because the
calibration pair shares the loads, but the trim range must still reach it.
Growing the latch pairs would have removed little of the total, so we
widened the trim DAC instead: its sink grows from 9 to 13 units and its
cascode from 4 x 4.5 µm to 5 x 5.2 µm, at the same current density. That
sizing aimed at a step of at most 4 mV and a range of at least 4 sigma of
the raw offset (45 mV) each way. The larger DAC current moved the slicer
clock-to-Q and the retiming setup by under 0.1 ps at tt and
``ss_100C_1v71``.

The 1.5 mA latch tail of the drawn block raised the input pair's gm and cut
every DAC step by about a fifth (Sizing for the drawn load in `Latch
changes from the reference design <latch_changes.md>`__). The h1 sinks and
cascodes grew from w = 4 to w = 5 to keep the h1 range over 100 mV, and the
trim DAC was kept. Its step is now 2.2 to 2.7 mV (``dac_steps`` above and
``slicer_threshold`` below) and its range -37.6 to
-40.9 mV and +35.6 to +38.6 mV, which meets the budget of design review
item R9 (a step of at most 3 mV and a range of at least ±32 mV) but no longer
the 45 mV of the first trim sizing.

.. list-table:: Trim and h1 DACs (``make benches CORNER=CORNER`` at c141f15, bench ``slicer_threshold``, DFE half extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Budget
   * - Trim step, mV (``trim_step_mv``)
     - 2.56
     - 2.56
     - 2.50
     - 2.58
     - 3
   * - Trim range, mV (``trim_range_neg_mv``, ``trim_range_pos_mv``)
     - -38.6, +36.3
     - -38.6, +36.3
     - -37.6, +35.6
     - -40.9, +38.6
     - ±32
   * - h1 step, mV (``h1_step_mv``)
     - 3.49
     - 4.13
     - 3.55
     - 3.38
     - 5
   * - h1 range, mV (``h1_range_mv``)
     - 108.1
     - 123.9
     - 107.1
     - 101.4
     - 100

The narrowest side, +35.6 mV at ``ss_m40C_1v71``, is 2.8 sigma of the raw
offset of the 24-sample run below. The largest raw offset of that run,
35.7 mV in magnitude, lies inside the narrower side of the range at tt
(36.3 mV).
The h1 range at ``ff_m40C_1v89`` clears its 100 mV bound by 1.4 mV. Wider h1
sinks would widen it, but at w = 5.5 the bench's threshold search found no
threshold for slicer B at h1 code 31 at that corner
(``doc/failures/h1-range-search-ff.md``).

Over mismatch (6 fixed-seed samples of ``slicer_threshold`` at tt, 12
slicers, through a copy of the configuration with sample rows, on the
schematic before the layout and before the latch was resized) the trim step
ranged from 3.31 to 3.75 mV, the trim range from -51.8 to -53.2 mV and
+47.8 to +49.6 mV, the h1 step from 3.99 to 4.88 mV and the h1 range from
117.7 to 122.4 mV.

The offset bench (``bench/offset.sp``) calibrates and measures each sample
inside one ngspice run, so the sample keeps its mismatch draw. It holds the
far end behind its source impedance and coupling capacitors, the pads, the
termination, the bias, the CTLE and the real even ``dfe_half`` with its
``cml2cmos``. The odd select is held on A by a source at CML levels in place
of the pinned odd retiming latch, and the odd slicers are reduced to their
TG and input-pair load. With ``cal`` high and h1 at zero, the bench runs the
logic's 5-bit binary search on slicer A through the calibration pair, then
releases ``cal`` and bisects the pad differential for the threshold through
the signal pair, at the calibrated code and at code 16, referred to the
slicer input through that sample's CTLE gain.

.. list-table:: Offset over mismatch (clean CI run of c141f15, ``signoff run signoff/lane.toml``, bench ``offset`` at ``tt_27C_1v80``, 24 samples, seeds 1 to 24, DFE half extracted)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Residue after calibration, worst sample, mV (``residual_mv``)
     - 4.15 (sample 1)
     - 8
   * - Residue, range over the samples, mV
     - 0.12 to 4.15
     -
   * - Raw offset, range, mV (``raw_mv``)
     - -35.7 to +12.9
     -
   * - Raw offset, mean, mV
     - -7.2
     -
   * - Raw offset, sigma, mV
     - 12.50
     - reported

On the extracted half the raw offsets lean negative, because the drawn
slicers' systematic offset of a few mV adds to the mismatch. Their sigma is
12.5 mV, where the schematic gave 11.3 mV. Before the latch was resized the
same bench gave a worst residue of 4.41 mV and a sigma of 13.3 mV.

The bench mirrors only the plain binary search, not the logic's final trial
at the code above, so its residue can be up to one step where the logic's is
about half a step. The shift DAC, which carries no current at code 64, is
left out of this bench and a 4 fF wire estimate stands for its stub. The
bench was set up while the DAC still doubled the CPU time of a front-end
transient.

Droop and select loop
---------------------

The three benches hold two DFE halves connected as in the lane, with TG
clocks from 40 ps sources behind 50 ohm.

- **Droop** (``bench/droop.sp``). ``vddl`` comes through the bench package
  model. h1 is off, slicer A of each half is first trimmed as the lane's
  calibration does it (slicer B stays at zero), and 10 mV alternating reaches
  the slicer input through 200 ohm. One run has a
  quiet supply and six runs put the neighbour's 30 mA step at six positions
  T/6 apart over one clock period. The clock-to-Q of slicer A of each half
  is taken from the CML clock zero crossing to half the held output, and
  each edge is compared with the same edge of the quiet run.
  ``tcq_shift_ps`` is the largest change. ``droop_mv`` is, for each step
  position, the droop at that position's lowest regeneration edge, and the
  least of those over the positions. If any slicer decides wrong, neither
  figure is printed. ``--at discharge=0`` scales the five discharge devices
  of every latch to 1e-6 for the comparison without the pair.
- **Select loop** (``bench/loop.sp``). The two halves are cross-coupled as
  in ``rx_lane``. Every slicer, the replicas' too, is first trimmed as the
  lane's calibration does it, then h1 goes to code 8 and slicer A's
  threshold is found by a 7-step bisection. Eight measured bits, two for each half and direction,
  put the selected slicer 10 mV past its threshold after an opposite
  sample, with the two slicers disagreeing and the select toggling.
- **Pinned half** (``bench/pinned.sp``). The odd half is pinned to 1 by its
  own force, then the even half to 0, and the retimed outputs are read
  200 ps after each TG close.

The slack of a bit is the retiming latch's TG close (``tgx`` falling through
``vdd``/2) less the time at which the mux output reaches its settled level,
less the retiming setup. The settled level is 80% of each signal's swing,
taken from bits at 150 mV. The setup comes from two replica halves whose TGs
close later in each period (19 steps of 8.3 ps) at 10 mV about their own
slicers' thresholds (each found by bisection in the same runs), as the
data-to-close time at which the delay from data settled to Q grows by 10%.
The row takes the least over the bits. All times below are from the
capturing slicer's TG close.

.. list-table:: Droop (clean CI run of c141f15, ``signoff run signoff/lane.toml``, bench ``droop``, DFE halves extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Limit
   * - Droop at a regeneration edge, mV (``droop_mv``)
     - 58.4
     - 58.4
     - 58.2
     - 58.3
     - 50 at least
   * - Clock-to-Q change, ps (``tcq_shift_ps``)
     - 2.56
     - **5.41**
     - 1.91
     - 1.92
     - 10 (stretch 5)
   * - Quiet clock-to-Q at 10 mV, ps (``tcq_quiet_ps``)
     - 112.7
     - 152.0
     - 105.1
     - 84.4
     -

The clock-to-Q change meets its 10 ps row at every corner and misses the
5 ps stretch goal at ``ss_100C_1v71`` (in bold). ``make benches`` at
c141f15 gave the same figures at all four corners. The resize took 0.7 to
1.5 ps off the change on the extracted block (4.1, 6.1, 3.0 and 3.3 ps
before, ``doc/failures/select-slack-extracted.md``).

The pair's effect was measured on the schematic with wire estimates and the
trims at zero, before the layout and before the latch was resized:

.. list-table:: Droop with and without the discharge pair (``signoff sim signoff/lane.toml droop --corner CORNER`` and ``--at discharge=0``, schematic with wire estimates, before the layout)
   :header-rows: 1

   * - Figure
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
   * - Clock-to-Q change, with, without the pair, ps (``tcq_shift_ps``)
     - 3.18, 3.81
     - 4.08, 5.89
     - 2.46, 2.93
     - 2.52, 2.70
   * - Quiet clock-to-Q at 10 mV, with, without the pair, ps
       (``tcq_quiet_ps``)
     - 114.7, 120.5
     - 154.2, 164.2
     - 106.5, 108.3
     - 87.2, 89.6

There the discharge pair took 0.2 to 1.8 ps off the droop change and 1.8 to
10 ps off the quiet clock-to-Q, most at ``ss_100C_1v71``. At that corner the
largest change came while ``vddl`` fell fast, at an edge only 30.7 mV low,
so the largest change and the deepest edge were different instants.

.. list-table:: Select loop, worst bit (``signoff sim signoff/lane.toml loop --corner CORNER``, DFE halves extracted: clean CI run of c141f15 at the slow corners, ``make benches`` at c141f15 at tt and ff)
   :header-rows: 1

   * - Figure, ps
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Limit
   * - Slack (``slack_ps``)
     - 108.3
     - 45.3
     - 62.9
     - 148.1
     - 30 at slow corners
   * - Selected slicer settled (``decision_settle_ps``)
     - 165.1
     - 212.4
     - 152.6
     - 126.4
     -
   * - Select settled (``select_settle_ps``)
     - -116.0
     - -72.2
     - -60.2
     - -145.8
     -
   * - Mux output settled (``settle_ps``)
     - 201.0
     - 261.7
     - 245.5
     - 157.5
     -
   * - Retiming TG close (``close_ps``)
     - 333.3
     - 333.3
     - 333.3
     - 333.3
     -
   * - Retiming setup (``setup_ps``)
     - 24.0
     - 26.3
     - 24.9
     - 27.7
     -
   * - Capture errors (``capture_errors``)
     - 0
     - 0
     - 0
     - 0
     - 0

The select settles 60 to 146 ps before the capturing slicer's TG closes,
so the slicer path sets the slack. ``signoff run signoff/dfe_half.toml`` in
the same CI run gave the same slack, 45.3 and 62.9 ps, on its own copy of
the loop bench, and ``make benches`` at c141f15 gave it again at both slow
corners. On the schematic with wire estimates, before the layout, the
slack was 116.8, 54.6 and 90.7 ps at tt, ``ss_100C_1v71`` and
``ss_m40C_1v71``.

The first loop run gave 29.3 ps at ``ss_100C_1v71``, because the mux output
settled 75 ps behind the selected slicer (``doc/failures/select-loop-slack.md``).
We grew the ``sel_mux`` tail from 12 to 18 units (0.6 to 0.9 mA) and cut its
loads to 2/3 of their resistance, which gave 55.6 ps and left the slicers,
the DAC steps and the TG lead as they were. A larger ``ck2cml`` tail gave
only 41.5 ps and moved the TG lead. The change has these side effects:

- the two muxes draw about 0.6 mA more from ``vddl`` (about 1 mW);
- at ``ss_m40C_1v71`` the larger tail runs with about 0.09 V across it, and
  the mux swing falls from 332 to 295 mV, which the retiming latch still
  resolves;
- the mux delays fall at every corner (DFE half table below).

The pinned-half bench gives ``toggles_other`` = 10, ``toggles_pinned`` = 0
and ``pinned_wrong`` = 0 at all four corners (``make benches CORNER=CORNER``
at c141f15, bench ``pinned``, DFE halves extracted), so exactly one half is
pinned and the other half's bits still toggle.

Drawn dfe_half
--------------

``dfe_half`` is drawn by ``layout/dfe_half.py`` (gdstk) and written to
``build/gds/dfe_half.gds`` by ``make build``. ``signoff run
signoff/dfe_half.toml`` holds it to zero DRC errors in the kit's KLayout
deck and in Magic's full rules, to an LVS match in netgen, and extracts its
capacitance with Magic. ``make build`` also writes our merged copy of that
extraction (``tools/merge_fingers.py``): Magic writes one transistor a
finger, and the copy joins the fingers of each schematic device back into one
instance with ``m`` and ``mult``, with the same wiring capacitors, so that the
lane keeps its run time and the kit's mismatch still scales with the finger
count. Both configurations simulate that copy (the ``extracted`` key), and
signoff checks that it matches the schematic and holds Magic's capacitance.
Children that a bench uses alone (``bench/discharge.sp``, the retiming
copies in ``bench/latch_tcq.sp``) stay schematics without wire estimates.

.. image:: layout_dfe_half.png
   :width: 60%
   :alt: layout of dfe_half

The plot above is drawn from ``build/gds/dfe_half.gds`` by
``make layout-plot`` (``tools/layout_png.py``).

The floor plan is built around the slicer outputs. The two slicer latches
sit at the top as mirror images about the centre line, with ``ck2cml``
between them, centred on its two outputs, so that the clock buses reach both
slicers alike. Under each latch is a column holding its output equaliser,
its half of the h1 DAC and its trim DAC. Every output pad in the column lies
exactly under the latch's ``qp`` or ``qn`` pad (14.94 um apart), so each
slicer output is one straight m4 line with a short m3 link to the select
mux. The mux, the retiming latch and ``cal_force`` form the centre column.
The children use li, m1, m2 and m3 pads; the top cell joins them with m3
buses in channels between the rows, m4 jumpers from the pads, and m4 risers
at the left edge that join each supply across the channels. Every port and
the probed nets (``ap``, ``an``, ``bp``, ``bn``, ``yp``, ``yn``, ``ckp``,
``ckn``) are labelled on metal in the top cell.

.. list-table:: Matched groups
   :header-rows: 1

   * - Block
     - Group
     - Arrangement
   * - latch
     - input pair
     - interdigitated ABBAAB, its own mirror image with gp and gn exchanged
   * - latch
     - regeneration pair
     - interdigitated ABBAAB in two mirrored halves, discharge devices inside
   * - latch
     - clock pair
     - interdigitated BBAABBAA between the tail columns
   * - latch
     - input TGs
     - source and drain strapped in li, gates shielded by vddl li, gp and gn
       leave on the far side from dp and dn
   * - trim DAC
     - splitter, per bit
     - common-centroid PP NN NN PP on one column grid, b4 and b3 rows about
       the array centre
   * - h1 DAC half
     - switches, per bit
     - common-centroid for b4 to b1, interdigitated for b0; the two halves
       are copies of one cell
   * - sel_mux
     - data pairs, select pair, followers
     - mirror-symmetric about the centre line (yp with yn, ap with an, bp
       with bn)
   * - ck2cml
     - switch pair
     - common-centroid ABBA
   * - cal_force
     - force pair
     - AABB, each output on one inner drain column

The latch is mirror-symmetric under a reflection that exchanges its p and n
sides: in its own extraction every coupling of ``gp`` matches the coupling
of ``gn`` to the partner net within 0.02 fF, and ``gp`` couples 0.18 fF to
its TG input ``dp``.

Figures (``signoff run signoff/dfe_half.toml`` in the clean CI run of
c141f15, extracted layout): ``dfe_half.area_um2`` = 16020 um² (98.4 x
162.8 um) and ``dfe_half.wiring_fF`` = 1636 fF. Before the latch and
``ck2cml`` were resized the block was 98.4 x 153.8 um (15134 um²).
The wiring of the main nets, summed over the capacitors of the merged
extraction (``python3 tools/extracted_table.py --wiring
build/extracted/dfe_half_merged.spice``):

.. include:: extracted_wiring.rst

Schematic and extracted side by side, every corner (``make
layout-figures``). Each cell is one ``signoff sim signoff/lane.toml BENCH
--corner CORNER`` run, with ``--schematic`` for the schematic rows, whose
``dfe_half`` and children carry no wire estimates. The retiming setup comes
from the standalone retiming copies of ``latch_tcq``, which are schematic in
both rows.

.. include:: extracted_figures.rst

The slicers of the drawn block carry a systematic offset of a few mV (the
outputs' wiring is not perfectly balanced, ``ap`` is about 4 fF heavier than
``an``), which calibration removes in the lane. The loop, droop and
``latch_tcq`` benches therefore trim each slicer first, as the lane's
calibration does: a successive approximation on the decisions at zero input
with h1 off. The loop bench also centres each replica's 10 mV input on its
slicer's own threshold. Without that, before the latch was resized, the
droop bench at ``ss_100C_1v71`` counted 14 wrong decisions and
``latch_tcq`` at tt read 214 ps where the trimmed slicer gave 148 ps.

The select-loop slack on the extracted layout meets its row: 45.3 ps at
``ss_100C_1v71`` and 62.9 ps at ``ss_m40C_1v71`` (``signoff run
signoff/dfe_half.toml`` in the clean CI run of c141f15). The first three
layouts left it at 16.1 ps or less at ``ss_100C_1v71``, because each slicer
output carries about 48 to 53 fF of wiring and each CML clock 43 to 47 fF,
and the slicer decided 255 ps after its TG close against 193 ps on the
schematic. The latch and ``ck2cml`` were then resized for that load: 1.5 mA
tails, loads cut to keep the swing, wider regeneration and discharge pairs,
and h1 sinks at w = 5. The slicer now settles 212 ps after the TG close.
``doc/failures/select-slack-extracted.md`` holds the attempts and sizing
trials, and Sizing for the drawn load in `Latch changes from the reference
design <latch_changes.md>`__ gives the sizes. No row stands in
``signoff/pending``.

Block results
-------------

Each figure below comes from ``make benches CORNER=CORNER`` at c141f15,
which runs the listed deck through ``signoff sim signoff/lane.toml BENCH
--corner CORNER``. A deck that holds ``dfe_half`` simulates its extracted
layout (``tg_lead``, the slicer of ``latch_tcq`` and ``dfe_pair``, marked
extracted), and the rest are schematic. Budgets are the architecture's.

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

The ``ctle_ac`` figures are without the shift DAC, whose load is given
under Shift DAC.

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
   * - TG lead over the latch CML edge, ps (``tg_lead``, extracted, R5)
     - 28.3
     - 30.0
     - 34.3
     - 27.1
     - 15 to 40

.. list-table:: DFE half
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Budget
   * - Slicer clock-to-Q at 10 mV, ps (``latch_tcq``, extracted)
     - 113
     - **158**
     - 104
     - 89
     - 120 at slow corners
   * - Retiming latch D to Q, ps (``latch_tcq``)
     - 40.4
     - 48.8
     - 45.7
     - 33.0
     - 90
   * - Retiming latch setup, ps (``latch_tcq``)
     - 26.3
     - **30.3**
     - **35.8**
     - 21.4
     - 30
   * - Mux data to output, ps (``mux_delay``)
     - 18.3
     - 22.5
     - 19.0
     - 13.8
     - 80
   * - Mux select to output, ps (``mux_delay``)
     - 51.0
     - 65.2
     - 57.8
     - 38.9
     - 90
   * - Mux output swing, mV (``mux_delay``)
     - 370
     - 349
     - 295
     - 330
     -
   * - Discharge device under the high output, share of the other, %
       (``discharge``, R8)
     - 0.011
     - 0.066
     - 0.0002
     - 0.004
     - 5
   * - Discharge pair power per latch, mW (``discharge``)
     - **0.54**
     - **0.48**
     - **0.50**
     - **0.60**
     - 2.2 for six
   * - Two halves, errors in 72 bits with h1 = 90 mV (``dfe_pair``, extracted)
     - 0
     - 0
     - 0
     - 0
     - 0

The slicer clock-to-Q and the retiming figures follow the resized latch,
whose 1.5 mA tail shortens the retiming latch's D to Q by 3 to 6 ps. The
discharge pair draws 0.3 mA since the resize, so six latches take 2.9 to
3.6 mW against the 2.2 mW budget, which six pairs at the first 0.2 mA met.

.. list-table:: CML to CMOS and deserialiser (``signoff sim signoff/lane.toml BENCH --corner CORNER``, schematic, circuits of a75ec33)
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Budget
   * - cml2cmos delay, rise and fall, quiet input, ps (``cml2cmos``)
     - 91, 110
     - 111, **129**
     - 110, 114
     - 80, 89
     - about 120
   * - cml2cmos delay, rise and fall, input 60 mV low, ps (``cml2cmos``)
     - 92, 104
     - 116, **126**
     - 119, 121
     - 80, 84
     - about 120
   * - cml2cmos delay change under the droop, ps (``droop_shift_ps``)
     - 0.7
     - 5.2
     - 8.7
     - -0.2
     -
   * - cml2cmos power, mW (``cml2cmos``)
     - **1.53**
     - 1.14
     - 0.96
     - **1.81**
     - 1.5
   * - Sampler setup, falling and rising data, ps (``sampler``)
     - 69.8, -18.6
     - 86.7, -25.8
     - 112.5, -28.6
     - 58.5, -13.9
     -
   * - Sampler hold, rising and falling data, ps (``sampler``)
     - 26.7, -65.8
     - 29.8, -82.7
     - 36.7, -108.5
     - 17.9, -54.5
     -
   * - Deserialiser word errors in 12 words (``deser``)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Deserialiser power, mW (``deser``)
     - 1.71
     - 1.58
     - 1.47
     - 1.88
     - 6.0
   * - clk94 rise after the clk187 rise, least to most, ps (``deser``)
     - 180.6 to 181.0
     - 229.2 to 229.4
     - 244.2 to 247.2
     - 151.1 to 152.7
     - 100 to 1000 (SDC)
   * - Word bits after the clk187 fall, least to most, ps (``deser``)
     - 273 to 326
     - 335 to 420
     - 368 to 424
     - 220 to 245
     - 0 to 1000 (SDC)

The cml2cmos bench drives one converter from the levels of a retiming latch
on a quiet ``vddl`` and one from levels 60 mV lower, each 0.4 V single-ended
behind 400 ohm with 30 ps edges, and takes the slowest of four edges of each
kind. The sampler bench drives the first deserialiser flop from the cml2cmos
output inverter and clocks it through the ``cka`` inverter with all 20 clock
inputs of ``cka`` on it. Each period moves the data transition 2 ps later
against the clock edge, alternately rising and falling, and the figures are
the boundaries at which the flop still takes the new value (setup) and still
keeps the old one (hold), at ``vdd``/2 on both nets. Rising data need no
setup, because the flop's unclocked input NMOS still pulls its first node
low after the edge. A negative hold means the flop still keeps the old value
when the data change up to that much before the edge. The lane's own least setup
and hold at the samplers are in Lane results.

The deserialiser's two timing rows pair each clk94 rise with the last clk187
rise before it (six rises a corner), and each change of ``d0`` to ``d15`` in
the 12 compared words with the last clk187 fall before it (95 changes a
corner). Their budgets are the ranges that ``flow/rx_ctrl.sdc`` takes for
the logic's flow.

The figures in bold miss their budget. None of them is a row of the
specification. The slicer clock-to-Q and the retiming setup bear on the
select-loop slack, which the loop bench measures directly, the gap and
skew bear on the sampling instant, which the lane bench checks, and the
discharge power is inside the lane's energy per bit.

Crossed corners
---------------

The specification's ranges also allow pairings that the locked corners do
not hold. We run every block's shortest bench once, outside CI, at six
crossings from their own configuration (``bench/crossed/crossed.toml``, run
by ``make -C bench/crossed crossed``, which calls
``signoff sim bench/crossed/crossed.toml BENCH --corner CROSSING`` for each
bench). The crossings are slow and cold at 1.89 V with res and cap high
(``ss_m40C_1v89``), fast and hot at 1.71 V with res and cap low
(``ff_100C_1v71``), and the passives set against the devices
(``ss_27C_1v71_rclow``, ``ff_27C_1v80_rchigh``, ``tt_27C_1v80_rchigh``,
``tt_27C_1v80_rclow``). The `crossed corners page <crossed_corners.rst>`__
gives every figure and its CPU time. The figures below are from
``CROSSED_JOBS=3 make -C bench/crossed crossed`` at 51e056d, after the
latch, ``ck2cml`` and the h1 DAC were resized for the drawn load. They are
schematic figures, because the crossed configuration simulates every block,
``dfe_half`` included, as a schematic.

.. list-table:: Figures at the crossings that bear on a row or missed a budget
   :header-rows: 1

   * - Figure (bench)
     - ss -40 °C 1.89 V
     - ff 100 °C 1.71 V
     - ss rc low
     - ff rc high
     - tt rc high
     - tt rc low
     - Limit or budget
   * - Droop at a regeneration edge, mV (``droop``)
     - 58.2
     - 58.2
     - 57.9
     - 58.3
     - 58.2
     - 58.2
     - 50 at least
   * - Clock-to-Q change under droop, ps (``droop``)
     - 2.15
     - 6.49
     - 3.13
     - 1.79
     - 1.79
     - 2.25
     - 10
   * - Select-loop slack, ps (``loop``)
     - not found
     - 96.6
     - 131.8
     - 147.2
     - 142.0
     - 147.7
     - 30 at slow corners
   * - Gap with both halves' TGs off, ps (``clock_path``)
     - **51.9**
     - **2.74**
     - 39.0
     - 19.6
     - 30.6
     - 30.9
     - 15 to about 40
   * - TG lead over the latch CML edge, ps (``tg_lead``)
     - 27.9
     - 15.2
     - 22.5
     - 21.2
     - 23.5
     - 21.3
     - 15 to 40
   * - Largest shift step, mV (``shift_dac``)
     - 6.78
     - 6.67
     - 5.07
     - **8.50**
     - 7.45
     - 5.32
     - 8
   * - Slicer clock-to-Q at 10 mV, ps (``latch_tcq``)
     - 76.9
     - 120.7
     - 93.8
     - 87.5
     - 90.4
     - 86.6
     - 120 at slow corners
   * - Retiming latch setup, ps (``latch_tcq``)
     - 29.6
     - 21.6
     - **30.7**
     - 24.0
     - 27.1
     - 24.7
     - 30
   * - cml2cmos delay, rise and fall, ps (``cml2cmos``, circuits of a75ec33)
     - 98, 110
     - 87, 108
     - 116, **121**
     - 83, 98
     - 92, 110
     - 92, 110
     - about 120

No row of the specification misses at a crossing, and no block stops
working, so no crossing became a row of ``signoff/lane.toml``. All 84 runs
finished. The make exits with an error only because the loop bench gives no
slack at ``ss_m40C_1v89`` (below). The misses are against block budgets:

- The TG gap closes to 2.74 ps at ``ff_100C_1v71``, as before the resize,
  which left the clock path unchanged. At ``vdd``/2 the TG clocks are still
  36.5 ps apart, but the TG PMOS turn-off level sits only 0.51 V under the
  1.71 V supply, so the closing edge reaches it late and the opening edge
  early. ``tg_gap`` still shows no overlap and a held-level change of 0.77%,
  so R6 holds with little margin. Stronger drivers alone do not fix it
  (8.6 ps there, 63 ps at ``ss_m40C_1v71``), and the gap must track the PMOS
  threshold instead.
- The first shift step out of zero reaches 8.50 mV at
  ``ff_27C_1v80_rchigh``, where res high meets fast devices. The mean step
  there is 6.97 mV.
- The retiming setup (30.7 ps) and the cml2cmos falling delay (121.4 ps) at
  ``ss_27C_1v71_rclow`` lie within 0.1 ps of what the locked slow corners
  already show. The cml2cmos row comes from a run of its bench alone on the
  circuits of a75ec33. The setup missed at no crossing before the resize. It rose by 0.5
  to 2.4 ps at every crossing, most likely because the faster ``ck2cml``
  shortened the TG lead.
- The loop bench finds no retiming setup at ``ss_m40C_1v89``, because its
  replica sweep ends 21 ps before the TG close while the latch still
  captures. The settled level reaches the TG close 168.9 ps early there, so
  the slack is at least 138 ps with a 30 ps setup.

The slicer clock-to-Q no longer misses at ``ss_27C_1v71_rclow`` (93.8 ps,
125.5 ps before the resize), and the select loop keeps at least 96.6 ps,
least at ``ff_100C_1v71``. The TG lead at ``ff_100C_1v71`` is 15.2 ps,
0.2 ps inside its window, because the resized ``ck2cml`` is faster. The
discharge pairs draw 0.51 to 0.58 mW a latch, above their budget as at the
locked corners.

Planted faults
--------------

Each fault is a patch in ``tests/faults`` that CI applies to a copy of the
project before rerunning the row that must catch it. In the clean CI run of
c141f15 every fault was caught: 3 of 3 for ``signoff/lane.toml`` and 1 of 1
for ``signoff/dfe_half.toml``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Row that catches it
     - Without the fault
     - With the fault
   * - CTLE degeneration capacitor left out (``ctle_cs_open``)
     - ``ctle_cs_open.patch``: ``XCs`` tied to ``sa`` on both terminals
     - ``eye_width`` (model bench)
     - 0.748 UI at ``ss_100C_1v71``, 0.776 UI at ``ss_m40C_1v71``
     - 0 UI at both slow corners, training fails with cause 3
   * - Latch clock stage on the latch supply (``latch_droop``)
     - ``latch_droop.patch``: each half's ``ck2cml`` supplied from ``vddl``,
       in the schematic and in the layout alike (rebuilt by ``make layout``)
     - ``droop_tcq`` (droop bench)
     - 5.41 ps at ``ss_100C_1v71``
     - 12.43 ps at ``ss_100C_1v71`` (3.76 to 6.49 ps at the other corners)
   * - Missing via on the select net of the drawn block (``select_via``,
       ``signoff/dfe_half.toml``)
     - ``select_via.patch``: the via3 that lands the ``sp`` and ``sn``
       jumpers on the mux is left out of ``layout/dfe_half.py``
     - ``lvs`` of ``dfe_half``
     - match
     - ``sp`` and ``sn`` each lack the mux's select gate, two unmatched nets
       (100 nets in the layout against 98 in the schematic)
   * - Calibration counting the whole word (``cal_whole_word``)
     - ``cal_whole_word.patch``: ones counted over all 32 bits of the word
     - ``logic_bench`` (known-offset case)
     - 6 of 6 checks pass, 0 failures
     - known-offset case fails, 69 failed checks in all

The open capacitor is tied back to ``sa`` because a floating terminal makes
the operating point singular, which would void the run rather than move a
row. Without its zero the CTLE no longer peaks. In the CI run's fault check
the main cursor falls to 175 and 178 mV at the two slow corners and h1
rises to 92 mV. Before the latch was resized, the front end's gain at
1.5 GHz fell from +4.1 to -5.25 dB at ``ss_m40C_1v71`` (``ctle_response``),
and even a perfect DFE left 0.238 UI at ``ss_100C_1v71`` and 0.276 UI at
``ss_m40C_1v71``, under the 0.3 UI row, so the catch does not depend on the
training failing.

With the latch clock stage on ``vddl`` the droop row reads 4.30 ps at tt,
6.49 ps at ``ss_m40C_1v71`` and 3.76 ps at ``ff_m40C_1v89``, so only
``ss_100C_1v71`` fails. Three slips inside the latch, tried before the
resize, moved the row only to 4.9 to 6.5 ps at ``ss_100C_1v71`` and were
replaced.

The figures in the table and the paragraphs above are from the fault checks
of the clean CI run of c141f15, which patch a copy of the project and rerun
the row: the eye from the model bench (model), the droop change from the
droop bench (DFE halves extracted), the LVS result of ``dfe_half`` (layout)
and the failed checks from the logic bench (RTL on Icarus). The gain at
1.5 GHz and the ideal-DFE eyes are from development runs of ``signoff sim
signoff/lane.toml BENCH --corner CORNER`` on a patched copy before the
resize.

Bench CPU time
--------------

.. list-table:: Time a corner, s, from the clean CI run of a75ec33
   :header-rows: 1

   * - Bench
     - tt
     - ss 100 °C
     - ss -40 °C
     - ff -40 °C
     - Budget
   * - ``model``, CPU (``cpu_s``)
     - 168
     - 169
     - 167
     - 182
     - 300
   * - ``lane``, CPU (``cpu_s``), model stages included
     - 601
     - 606
     - 610
     - 671
     - 1100
   * - ``lane``, of which the 250-bit transient (``cpu_lane_s``)
     - 415
     - 418
     - 424
     - 452
     -
   * - ``pi``, wall
     - 236
     - 240
     - 238
     - 286
     - 300
   * - ``droop``, wall
     - 109
     - 115
     - 90
     - 86
     - 180
   * - ``loop``, wall, ``lane.toml``
     -
     - **263**
     - **254**
     -
     - 180
   * - ``logic`` (no corners), wall
     - 31
     -
     -
     -
     - 120 with ``reset``
   * - ``flow`` (shown at tt), CPU (``cpu_s``), 222 s of wall on 3 cores
     - 493
     -
     -
     -
     - 10 minutes

The script benches print their own CPU time. signoff records none for a
deck, so the deck benches show the wall time of each run from its files'
times. Each is one ngspice thread, and the run had about eight busy threads
on 8 cores, so a wall time is an upper bound on that run's CPU time. Figures
in bold are over their budget.

The whole CI run (``.ci/run`` on a clean clone of a75ec33 with an empty
``HOME``, nothing else on the machine) took 24.2 minutes on 8 cores,
against a 30-minute aim. Its CPU minutes were not recorded. The lane
configuration's spec stage took 15 minutes and its four fault runs 8.5.
Every bench took 0.4 to 0.7 times its time in the clean CI run of bc6b82b,
whose circuits differ only in cml2cmos and the deserialiser, so most of the
difference lies in the machine, not in the benches. The clean CI run of bc6b82b
took 46.0 minutes and 235 CPU minutes (user), its spec stage 32 minutes and
its four fault runs 13. Since
12b16dc the clock path deck runs at a 10 ps step limit with KLU (Clock path
deck time, below), which cut the block decks of the model and lane benches
from 491 to 588 s to 267 to 462 s, and the flow runs without its unused
reports, GDS merge and repair after detailed routing (Training logic flow),
690 s of wall against 973 s. The fifth fault adds four pi bench runs to the
fault stage. The flow starts last among the lane configuration's benches,
so its wall time still ends the spec stage. The clean CI run of 12b16dc
took 50.1 minutes and 273 CPU minutes, that of 991774d, with the pi before
the retiming, 50.0 minutes and 283 CPU minutes, and that of 226ab3b, before
the phase interpolator, 25.0 minutes and 154.8 CPU minutes.

Earlier CI runs give the scale. Before the layout the CI run took 13.8
minutes and 80 CPU minutes. With the drawn block before the resize (commit
c28ae78) it took 21.5 minutes and 128 CPU minutes, the two configurations
running side by side. The lane bench then spent 570 to 651 s of CPU on its
transistor lane and 267 to 303 s on its block decks a corner, against 618 to
702 s and 300 to 337 s in the run of 226ab3b. The OpenROAD flow adds about
17 CPU minutes, and the resized latch makes every transistor bench a little
slower. Before the resize the loop bench took 164 to 175 s of wall time a
corner.

.. include:: cpu_notes.rst

Open items
----------

One row of the phase interpolator is missed and stands in
``signoff/pending``, with the planted fault that waits for it. The items
after those are known and not yet acted on, none of them fails a row, and
the one stretch goal that is missed is listed first among them.

- ``pi_dnl`` is missed at tt (0.765 steps against 0.5) and met at
  ``ss_100C_1v71``, ``ss_m40C_1v71`` and ``ff_m40C_1v89`` (0.475, 0.416 and
  0.448), in the clean CI run of bc6b82b (Phase interpolator). ``pi_inl`` is
  met at every corner (0.91 to 1.83 steps). At tt the units switch 55 to
  125 ps before the measured crossing, and the first crossing after a
  quadrant boundary shows only part of its step. One variant met both rows
  at every corner, but it moved the clock path deck's TG closes at
  ``ss_m40C_1v71`` over a period, which the model cannot use. The attempts
  are in ``doc/failures/pi-switch-timing.md``. The planted decode slip waits
  in ``signoff/pending`` until the DNL row passes without it, because a
  fault check needs a row that the clean design passes and the INL row does
  not see the slip. The pi's row-line slip is caught by ``pi_inl``
  meanwhile.
- At ``ss_m40C_1v71`` clk2cmos's delay depends on the phase code (494 to
  533 ps from the pi's crossing to the even close in a probe of the pi
  before its c5 buffers), so the clock path deck's
  even TG closes step by 49 to 61 ps inside a quadrant and by under 4 ps
  across its boundaries and span 665.6 of the 666.7 ps that the model
  accepts (``doc/failures/clk2cmos-code-delay.md``).
- 2-step moves across a quadrant boundary still make runts on the TG clocks
  (narrowest TG pulse 71 to 97% of nominal) and slipped the divider once at
  ``ss_m40C_1v71`` (none at the other corners). The lane itself runs at a
  static code and the model's words generator has no runts, so neither sees
  it, but on a chip a slip during the phase step moves the stream by two
  bits (``doc/failures/pi-boundary-runts.md``).
- The duty-cycle error at ``dck`` is 5.0 to 19.5 ps at held codes at tt,
  ``ss_100C_1v71`` and ``ff_m40C_1v89`` and 102 ps at ``ss_m40C_1v71``,
  against the 5 ps budget, and the pi draws 4.65 mW at tt in its bench
  against 4 mW.
- The pi takes its code on dck's rising edge. The logic's ``ph`` bits come
  from flops on ``clk_187``, which dck itself clocks through the dividers,
  so their arrival against that edge is fixed at each corner but has not
  been timed. A bit that arrives at the edge would give one period of a
  mixed code.
- The clock-path deck measures every eighth code and the model interpolates
  the codes between (``doc/failures/clock-path-code-sweep.md``). Near code
  64 at ``ss_m40C_1v71`` the pi's phase is flat, and a measured code may
  fall behind the one before by a few ps.
- The crossed corners have not been run again with the phase interpolator.

- The droop clock-to-Q change is 5.38 ps at ``ss_100C_1v71``, against the
  5 ps stretch goal of its row (10 ps limit, met).
- The h1 range at ``ff_m40C_1v89`` is 101.4 mV against its 100 mV bound.
  Wider h1 sinks would add margin, but at w = 5.5 the ``slicer_threshold``
  search found no threshold for slicer B at h1 code 31 at that corner,
  because its fine ramp starts too close to the coarse bracket
  (``doc/failures/h1-range-search-ff.md``). The search margin has not been
  changed.
- The trim range, +35.6 mV on its narrowest side at ``ss_m40C_1v71``, meets
  the ±32 mV of design review item R9 but is 2.8 sigma of the 12.5 mV raw
  offset, against the 4 sigma of the first trim sizing. The largest raw offset of the 24-sample
  run reaches 35.7 mV.
- The AC front-end response misses the 30 mV jump of the slicer input at the
  TG close (Statistical model). The margins agree within 6.9% at tt, but the
  model's main cursor reads about 11% low.
- The raw slicer offset is 12.5 mV sigma on the extracted half (11.3 mV
  on the schematic) against the 8 mV design figure, led by the CTLE load
  resistors. The worst of 24 samples leaves 4.15 mV after calibration.
  Before the resize, with 2.2 mV of signal-pair residue and up to one trim
  step, we estimated that a fresh 24-sample draw would put some sample over
  8 mV about one time in eleven. The smaller trim step should lower that
  estimate, which has not been redone.
- The slicer clock-to-Q at 10 mV is 158 ps at ``ss_100C_1v71`` against its
  120 ps budget (``latch_tcq``). The select loop has 45.3 ps there.
- The discharge pairs of the six latches draw 2.9 to 3.6 mW at their
  0.3 mA tails, against their 2.2 mW budget.
- The ``sel_mux`` tail at ``ss_m40C_1v71`` has about 0.09 V across it.
- The DACs' constant balancing current (estimated at about 208 µA a node at
  tt before the h1 sinks were widened to w = 5) lowers the slicer output
  common mode by an estimated 80 mV, which the latch loads do not yet
  re-centre. Neither estimate has been redone for the resized latch.
- clk2cmos draws 5.45 mW at tt against its 4.0 mW budget, and its input bias
  takes about 10 ns to settle after power-up.
- While a slicer regenerates, its floating held gates are kicked by up to
  0.3 V (once above ``vddl``), and that charge returns to the CTLE output
  when the TG reopens. This was seen before the latch was resized.
- Decks that hold the front end need ``.options rshunt=1e12`` to find an
  operating point at ``ff_m40C_1v89``.
- The TG non-overlap gap closes to 2.74 ps at the ``ff_100C_1v71``
  crossing, against 15 ps. The fix is to make the gap track the TG PMOS
  threshold, then re-trim the pair skew at the cold slow end.
- The first shift step out of zero is 8.50 mV at the ``ff_27C_1v80_rchigh``
  crossing, against 8 mV.
- The loop bench's setup sweep must reach past the TG close, so that it
  finds a fast retiming latch's setup at ``ss_m40C_1v89``, the one crossing
  where it finds none.
- The droop clock-to-Q change reaches 6.49 ps at the ``ff_100C_1v71``
  crossing, under the 10 ps row but over the 6 ps designed.
- The TG lead is 15.2 ps at the ``ff_100C_1v71`` crossing (schematic),
  0.2 ps above the lower end of its 15 to 40 ps window.
- The cml2cmos followers need a p-well of their own over deep n-well each.
  The 8 fF of well junction on each follower output is an estimate, not
  taken from a layout.
- The loads on ``dck`` and ``dckb`` (about 5 and 25 fF) are estimates from
  gate area, not measured.
- The bench channel's fit carries transmission only (S11 = S22 = 0). The
  line's own reflection is under -23.7 dB above 100 MHz.
- The drawn slicers carry a systematic offset of a few mV from the
  imbalance of their output wiring, which calibration removes in the lane
  but which uses part of the trim range.
- The ``loop`` bench takes 254 to 263 s of wall time a slow corner against
  its 180 s budget in the clean CI run of a75ec33 (Bench CPU time).
- cml2cmos draws 1.53 mW at tt and 1.81 mW at ``ff_m40C_1v89`` in its bench
  against 1.5 mW, since each follower tail has three units.

Design notes
------------

The slicer and retiming latch, and each change made to them in carrying the
90 nm, 1.1 V latch of the reference design to SKY130 at 1.8 V, are described
in `Latch changes from the reference design <latch_changes.md>`__.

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
  bias takes about 10 ns to settle after power-up.
- **DACs.** The unit sinks of the trim and h1 DACs do not carry the lane's
  50 µA unit current. They run behind lvt cascodes at about 60 mV of drain
  voltage, where their current falls with temperature as the latch gain
  does, and the trim DAC dumps part of its current to ``vdd``. Plain unit
  sinks spread the threshold step by 1.7 to 1.8 times over the corners,
  which no step inside both the step and range budgets survives.
- **Select mux.** 18 tail units (0.9 mA) with loads of about 2/3 of the first
  design's resistance, sized for the select-loop slack at ``ss_100C_1v71``.
- **CML to CMOS.** lvt source followers shift the retiming output down to
  an lvt pair with a mirror load and a CMOS inverter. Each follower sits in
  its own p-well over deep n-well with its body on its source. Without the
  body effect the pair's gates sit high enough that its tail keeps its
  headroom while the retiming output is still settling, so the delay
  hardly follows ``vddl`` when it droops. Three tail units a follower keep
  the shift large enough that the pair's input device stays out of triode
  at tt and ff.
- **Deserialiser.** A 1.5 GHz shift register for each half with a parallel
  load at 187.5 MHz, timed from the falling edge of ``dck``, so that the load
  edge lies half a period from every shift. The first samplers take the
  cml2cmos outputs directly, with no delay on the data side, which places
  the sampling edge nearer the middle of the data window at the slow
  corners. It draws 1.7 mW at tt against a 6 mW budget.
