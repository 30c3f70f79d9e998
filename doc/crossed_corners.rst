Crossed corners
===============

The locked corners tie the passives and the supply to the process: slow
devices run at 1.71 V with res and cap high, and fast devices at 1.89 V and
-40 °C with res and cap low. The specification's ranges (1.8 V ±5%, -40 to
100 °C, and the kit's res and cap corners) also allow the opposite pairings.
We run every block's shortest bench once at six such crossings, outside CI,
to find a block that stops working or misses its budget there. The figures
on this page are from the run after the latch, ``ck2cml`` and the h1 DAC were
resized for the drawn load (``doc/latch_changes.md``). Every one of them is
from schematic simulation (junction areas and estimated wire loads, no
layout), because ``crossed.toml`` lists the schematic of every block,
``dfe_half`` included.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (°C)
     - res and cap
   * - ``ss_m40C_1v89``
     - ss
     - 1.89
     - -40
     - high
   * - ``ff_100C_1v71``
     - ff
     - 1.71
     - 100
     - low
   * - ``ss_27C_1v71_rclow``
     - ss
     - 1.71
     - 27
     - low
   * - ``ff_27C_1v80_rchigh``
     - ff
     - 1.80
     - 27
     - high
   * - ``tt_27C_1v80_rchigh``
     - tt
     - 1.80
     - 27
     - high
   * - ``tt_27C_1v80_rclow``
     - tt
     - 1.80
     - 27
     - low

- The first two keep the res and cap of the locked corner of their process
  and swap its supply and temperature: slow and cold at the high supply, fast
  and hot at the low supply.
- The other four set the passives against the devices. The slow one runs at
  1.71 V, because the low supply is the worse one for slow devices (both
  locked slow corners sit there, and the clock-to-Q, setup, mux select and
  cml2cmos delays at ``ss_m40C_1v89`` below are all shorter than at
  ``ss_m40C_1v71`` in the datasheet). The others run at 27 °C and 1.8 V,
  since neither end of temperature or supply is worse for every block.

Running them
------------

The crossings are the corners of ``bench/crossed/crossed.toml``, a
configuration of its own with the leaf blocks and block decks of
``signoff/lane.toml``. It is kept out of ``signoff/``, because CI runs every
configuration there. ``make -C bench/crossed crossed`` (or
``bench/crossed/run.sh`` with a list of benches) runs::

    signoff sim bench/crossed/crossed.toml BENCH --corner CROSSING \
        --out build/runs/crossed/BENCH/CROSSING

for each bench and crossing, two at a time unless ``CROSSED_JOBS`` gives
another count. ``bench/crossed/table.py`` then writes
``build/runs/crossed/results.md`` and ``results.rst`` from the run logs. The
make exits non-zero when a run fails or a figure is missing. We read the
header of all 84 run decks, and each one carries its crossing: the
title line (for example ``* run at ss, 1.71 V, 27 C, res low, cap low``),
``corners/ss.spice`` with ``continuous/parameters_fet_ss.spice``,
``rescap/res_low__cap_low.spice`` with ``parameters_res_low.spice`` and
``parameters_cap_low.spice``, ``.temp 27`` and ``.param vdd=1.71``.

The DAC figures come from ``bench/dac_steps.sp`` and ``bench/shift_dac.sp``,
not from ``bench/slicer_threshold.sp`` (300 to 450 s a corner). We also ran
the droop and select-loop decks, whose figures are rows of the specification.
Budgets are those of the architecture and the datasheet. The slicer
clock-to-Q and the select-loop slack bind at the slow corners, here the two
ss crossings.

Results
-------

The table below is ``build/runs/crossed/results.rst`` as ``table.py``
wrote it, with its CPU time rows moved to the table under CPU time. It
comes from ``CROSSED_JOBS=3 make -C bench/crossed crossed`` at 51e056d,
whose circuits and decks are those of the current design. Figures in bold
miss their budget.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Budget
     - ss_m40C_1v89
     - ff_100C_1v71
     - ss_27C_1v71_rclow
     - ff_27C_1v80_rchigh
     - tt_27C_1v80_rchigh
     - tt_27C_1v80_rclow
   * - CTLE DC gain, dB (``ctle_ac``)
     - 
     - 1.186
     - -1.256
     - -0.6267
     - 0.7492
     - 1.023
     - -0.7874
   * - CTLE gain at 1.5 GHz, dB (``ctle_ac``)
     - 
     - 11.21
     - 5.242
     - 6.14
     - 10.32
     - 10.63
     - 6.151
   * - CTLE peak frequency, GHz (``ctle_ac``)
     - 
     - 2.666
     - 2.991
     - 3.168
     - 2.517
     - 2.517
     - 3.168
   * - CTLE output common mode, V (``ctle_ac``)
     - 
     - 1.449
     - 1.356
     - 1.377
     - 1.342
     - 1.349
     - 1.457
   * - CTLE current, mA (``ctle_ac``)
     - at most 3
     - 2.84
     - 2.849
     - 2.774
     - 2.876
     - 2.847
     - 2.847
   * - Calibration residue at the slicer input, mV (``cal_residue``)
     - at most 1
     - 0.0561
     - 0.1297
     - 0.07097
     - 0.03679
     - 0.05117
     - 0.05033
   * - Bench clock to even TG close, ps (``clock_path``)
     - 
     - 374.8
     - 329.3
     - 480.4
     - 292.9
     - 340.2
     - 353.1
   * - Gap, even TG closing, ps (``clock_path``)
     - 15 to 40
     - **51.86**
     - **2.74**
     - 39.04
     - 19.63
     - 30.59
     - 30.86
   * - Gap, odd TG closing, ps (``clock_path``)
     - 15 to 40
     - **51.87**
     - **2.74**
     - 39.04
     - 19.72
     - 30.65
     - 30.86
   * - Skew within a TG clock pair, ps (``clock_path``)
     - at most 10
     - 3.51
     - 9.17
     - 3.83
     - 6.55
     - 2.95
     - 3.27
   * - Power of clkbuf and clk2cmos, mW (``clock_path``)
     - 
     - 13.25
     - 11.99
     - 11.45
     - 12.71
     - 12.55
     - 12.58
   * - Both halves' TGs conducting, ps (``tg_gap``)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Held level change when the other half opens, % (``tg_gap``)
     - at most 1
     - 0.2087
     - 0.77
     - 0.1393
     - 0.5972
     - 0.3225
     - 0.3322
   * - Rising delay of cml2cmos, ps (``cml2cmos``)
     - at most 120
     - 97.64
     - 86.8
     - 116.1
     - 83.36
     - 91.82
     - 91.82
   * - Falling delay of cml2cmos, ps (``cml2cmos``)
     - at most 120
     - 110.2
     - 108.3
     - **121.4**
     - 98.18
     - 110.1
     - 110.1
   * - Power of cml2cmos, mW (``cml2cmos``)
     - at most 1.5
     - 1.489
     - **1.555**
     - 1.046
     - **1.693**
     - **1.528**
     - **1.528**
   * - Deserialiser word errors in 12 words (``deser``)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Deserialiser power, mW (``deser``)
     - at most 6
     - 1.859
     - 1.644
     - 1.538
     - 1.752
     - 1.74
     - 1.74
   * - TG lead, even half, ps (``tg_lead``)
     - 15 to 40
     - 27.9
     - 15.16
     - 22.46
     - 21.2
     - 23.49
     - 21.26
   * - TG lead, odd half, ps (``tg_lead``)
     - 15 to 40
     - 27.9
     - 15.16
     - 22.46
     - 21.2
     - 23.49
     - 21.26
   * - Slicer clock-to-Q at 10 mV, ps (``latch_tcq``)
     - at most 120 at ss
     - 76.92
     - 120.7
     - 93.78
     - 87.46
     - 90.37
     - 86.59
   * - Retiming latch D to Q, ps (``latch_tcq``)
     - at most 90
     - 42.39
     - 39.38
     - 42.06
     - 40.65
     - 43.1
     - 38.23
   * - Retiming latch setup, ps (``latch_tcq``)
     - at most 30
     - 29.56
     - 21.61
     - **30.66**
     - 23.99
     - 27.05
     - 24.65
   * - Discharge device under the high output, share, % (``discharge``)
     - at most 5
     - 4.8e-05
     - 0.541
     - 0.06589
     - 0.00737
     - 0.003259
     - 0.05026
   * - Discharge pair power per latch, mW (``discharge``)
     - 
     - 0.5813
     - 0.5077
     - 0.5134
     - 0.5391
     - 0.5368
     - 0.5509
   * - Mux data to output, ps (``mux_delay``)
     - at most 80
     - 19.58
     - 17.18
     - 16.27
     - 19.38
     - 20.43
     - 16.1
   * - Mux select to output, ps (``mux_delay``)
     - at most 90
     - 52.1
     - 49.6
     - 55.05
     - 49.34
     - 53.75
     - 48.09
   * - Latch supply droop, mV (``droop``)
     - at least 50
     - 58.16
     - 58.24
     - 57.89
     - 58.3
     - 58.24
     - 58.16
   * - Clock-to-Q change under droop, ps (``droop``)
     - at most 10
     - 2.153
     - 6.485
     - 3.126
     - 1.786
     - 1.791
     - 2.252
   * - Select-loop slack, ps (``loop``)
     - at least 30 at ss
     - missing
     - 96.61
     - 131.8
     - 147.2
     - 142
     - 147.7
   * - Shift range, mV (``shift_dac``)
     - 
     - 408.4
     - 326.7
     - 297.4
     - 439.1
     - 425.8
     - 316.7
   * - Largest shift step, mV (``shift_dac``)
     - at most 8
     - 6.783
     - 6.671
     - 5.068
     - **8.5**
     - 7.451
     - 5.315
   * - Slicer input common mode change, mV (``shift_dac``)
     - at most 10
     - 3.171
     - 6.056
     - 2.14
     - 4.277
     - 3.733
     - 2.457
   * - Shift settling, mV (``shift_dac``)
     - 
     - 0.011
     - 0.027
     - 0.008
     - 0.041
     - 0.021
     - 0.015
   * - Shift DAC current at zero shift, uA (``shift_dac``)
     - 
     - 0.0008357
     - 10.9
     - 0.003492
     - 0.716
     - 0.05296
     - 0.04498
   * - Slicer A threshold at trim 16, mV (``dac_steps``)
     - 
     - -0.2812
     - -0.6562
     - -1.219
     - -0.6562
     - -0.6562
     - -0.6562
   * - Slicer B threshold at trim 16, mV (``dac_steps``)
     - 
     - 0.6562
     - 0.6562
     - 1.219
     - 0.6562
     - 1.406
     - 0.6562
   * - Trim step, slicer A, mV (``dac_steps``)
     - at most 4
     - 2.227
     - 2.725
     - 2.092
     - 2.486
     - 2.299
     - 2.372
   * - Trim step, slicer B, mV (``dac_steps``)
     - at most 4
     - 2.287
     - 2.818
     - 2.143
     - 2.497
     - 2.353
     - 2.442
   * - h1 step, slicer A, mV (``dac_steps``)
     - at most 5
     - 3.011
     - 3.839
     - 3.173
     - 3.217
     - 3.085
     - 3.268
   * - h1 step, slicer B, mV (``dac_steps``)
     - at most 5
     - 3.063
     - 3.898
     - 3.18
     - 3.334
     - 3.253
     - 3.326
   * - Mean shift step, mV (``dac_steps``)
     - at most 8
     - 6.481
     - 5.186
     - 4.72
     - 6.97
     - 6.759
     - 5.026

All 84 runs finished. The loop bench at ``ss_m40C_1v89`` gives no slack,
because it finds no retiming setup there (below), so ``table.py`` marks the
figure missing and the make exits with an error. The loop bench gives a
slack at the other five crossings, two of which (``ff_27C_1v80_rchigh`` and
``tt_27C_1v80_rchigh``) gave none before the resize.

What missed
-----------

- **TG gap at** ``ff_100C_1v71`` **(clk2cmos).** The gap with both halves'
  TGs off is 2.7 ps against 15 to about 40 ps (21.8 to 55.7 ps at the locked
  corners in the datasheet). ``clkbuf`` and ``clk2cmos`` were not resized, so
  it is as in the run before the resize. At ``vdd``/2 the TG clock pairs are
  still 36.5 ps apart, but the TG PMOS turn-off level of the bench's replica
  (source at the 1.65 V signal top) is 1.20 V, only 0.51 V under the 1.71 V
  supply. The closing ``tgeb`` edge therefore reaches it late and the opening
  ``tgob`` edge early. ``tg_gap`` still shows no overlap and a held-level
  change of 0.77%, so R6 holds, with almost no margin. With the signal top at
  1.50 or 1.45 V (the CTLE output common mode is 1.36 V here) the same path
  gives 20.9 or 26.6 ps. Doubling the ``tgeb`` and ``tgob`` drivers, tried on
  a copy, gives only 8.6 ps, and raises ``ss_m40C_1v71`` to 63 ps and the
  pair skew to 12 to 15 ps. Proposed fix: make the gap track the PMOS
  threshold, for example by taking the NAND latch's cross feedback from the
  driven ``tgeb`` and ``tgob`` nets through a gate whose trip point sits at
  the TG PMOS turn-off level, and then re-trim the predriver skew at the cold
  slow end.
- **TG gap at** ``ss_m40C_1v89``. 51.9 ps against about 40 ps, as at the
  locked ``ss_m40C_1v71`` (55.7 ps). The fix above narrows it too.
- **Largest shift step at** ``ff_27C_1v80_rchigh`` **(shift_dac).** 8.50 mV
  against at most 8 mV, at the first step out of zero shift (code 64 to 65),
  while the mean step over codes 64 to 127 is 6.97 mV. res high raises every
  step, because the CTLE load resistance turns the DAC current into the
  shift, and no locked corner pairs res high with fast devices
  (``tt_27C_1v80_rchigh`` gives 7.45 mV). Proposed fix: reduce the first step
  out of zero, where the push and pull devices turn on from off, or scale the
  unit current down by about 7%, which leaves about 277 mV of range at
  ``ss_27C_1v71_rclow``.
- **Retiming latch setup at** ``ss_27C_1v71_rclow`` **(new).** 30.7 ps
  against 30 ps, up from 29.6 ps before the resize, and inside the 30.3 and
  35.8 ps of the locked slow corners (datasheet), so no new case. The setup
  rose by 0.5 to 2.4 ps at every crossing. The likely cause is the faster
  ``ck2cml``, which shortened the TG lead by 6 to 7.5 ps and so leaves the held
  input less time before the latch regenerates. The select loop, which
  measures its own retiming setup (34.6 ps here), keeps 131.8 ps of slack.
- **cml2cmos.** Its three rows come from a run of the cml2cmos bench alone
  (``bench/crossed/run.sh cml2cmos``) on the circuits of a75ec33. The bench
  takes the worse of a quiet and a 60 mV drooped input. The falling delay at
  ``ss_27C_1v71_rclow`` is 121.4 ps against about 120 ps, 0.1 ps above the
  121.3 ps of ``ss_m40C_1v71`` (datasheet), so no new case. The power
  misses 1.5 mW at four crossings by up to 0.19 mW, as it does at
  ``tt_27C_1v80`` and ``ff_m40C_1v89``.
- **Select-loop slack not given** at ``ss_m40C_1v89``. The retiming replicas
  still capture at the last point of the loop bench's setup sweep, 21 ps
  before the TG close, where their D to Q is within 3% of its least value.
  The bench therefore finds no setup and prints no slack. The worst bit's
  time from the settled level to the TG close is 168.9 ps there, so the slack
  is at least 138 ps even with the 30 ps setup budget. Proposed fix (loop
  bench): extend the replica sweep past the TG close, so that a fast latch's
  setup is found.

The slicer clock-to-Q no longer misses. Before the resize it was 125.5 ps at
``ss_27C_1v71_rclow``, and it is now 93.8 ps there and 76.9 ps at
``ss_m40C_1v89``. At ``ff_100C_1v71``, where the budget does not bind, it is
120.7 ps (156.5 ps before). The select-loop slack is least at
``ff_100C_1v71``, 96.6 ps (62.0 ps before).

Everything else holds at every crossing: the calibration residue (at most
0.13 mV), the TG lead, the mux and retiming latch D to Q, the discharge pair's
share under the high output (at most 0.54%), the deserialiser (no word
errors), the trim and h1 steps (at most 2.82 and 3.90 mV), the slicer input
common mode under the shift, the droop depth (at least 57.9 mV) and the
clock-to-Q change under droop. That change is largest at ``ff_100C_1v71``
(6.49 ps, 7.82 ps before the resize), under the 10 ps row but above the 6 ps
designed and the 5 ps stretch.

Other observations:

- **TG lead at** ``ff_100C_1v71`` **(new).** 15.2 ps against its 15 ps lower
  bound. The resized ``ck2cml`` is faster, so the lead fell from 21.5 to
  35.3 ps to 15.2 to 27.9 ps over the crossings. The locked corners give
  27.1 to 34.3 ps on the extracted half (datasheet), whose clock wiring the
  schematic does not carry, so the two sets are not directly comparable.
- The discharge pairs draw 0.51 to 0.58 mW a latch at their 0.3 mA tails
  (0.33 to 0.36 mW before the resize), 3.0 to 3.5 mW for six latches against
  the 2.2 mW budget, as at the locked corners (datasheet). ``table.py`` holds
  this figure to no budget.
- The CTLE gain at 1.5 GHz falls to 5.2 to 6.2 dB at ``ff_100C_1v71`` and at
  the res-low crossings, against 6.35 dB at ``ff_m40C_1v89``, where the model
  gives a 215 mV main cursor (datasheet). By that comparison the main cursor
  at ``ss_27C_1v71_rclow`` stays above the 150 mV of the slow corners. This is
  an estimate, because neither the model nor the lane ran at a crossing.
- The shift range must reach the crossing's own half-height plus 30 mV, and
  no crossing has a lane run to give it. The least range is 297 mV at
  ``ss_27C_1v71_rclow``, whose CTLE gain is close to ``ff_m40C_1v89``'s, where
  the first lane's least distance from threshold plus 30 mV was 214 mV
  (datasheet).
- The shift DAC draws 10.9 µA at zero shift at ``ff_100C_1v71`` (leakage) and
  under 1 µA elsewhere. Calibration runs at zero shift, so the offset that
  this leaves is trimmed with the rest.

CPU time
--------

CPU seconds of each run (user and system of ``signoff sim`` and its ngspice,
one thread, from the run's ``.time`` file). The whole set took 4969 CPU s,
794 to 850 s a crossing, against 3757 s before the resize, mostly in the
``loop`` and ``latch_tcq`` benches. The runs went three at a time on 8 cores
shared with other work, so wall times are not given.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_m40C_1v89
     - ff_100C_1v71
     - ss_27C_1v71_rclow
     - ff_27C_1v80_rchigh
     - tt_27C_1v80_rchigh
     - tt_27C_1v80_rclow
   * - ``ctle_ac``
     - 2.0
     - 2.0
     - 2.0
     - 1.7
     - 1.7
     - 1.7
   * - ``cal_residue``
     - 6.9
     - 6.4
     - 6.7
     - 6.9
     - 6.7
     - 7.0
   * - ``clock_path``
     - 36.7
     - 35.3
     - 36.7
     - 40.5
     - 39.1
     - 38.5
   * - ``tg_gap``
     - 37.6
     - 37.1
     - 36.8
     - 39.8
     - 40.2
     - 42.0
   * - ``cml2cmos``
     - 2.3
     - 2.5
     - 2.5
     - 1.9
     - 2.6
     - 2.2
   * - ``deser``
     - 123.0
     - 106.0
     - 108.9
     - 104.9
     - 95.9
     - 91.7
   * - ``tg_lead``
     - 16.5
     - 19.7
     - 15.8
     - 19.0
     - 21.6
     - 21.5
   * - ``latch_tcq``
     - 65.5
     - 70.7
     - 65.3
     - 67.2
     - 73.2
     - 69.2
   * - ``discharge``
     - 5.0
     - 4.6
     - 4.8
     - 4.6
     - 4.7
     - 4.6
   * - ``mux_delay``
     - 5.0
     - 4.8
     - 5.1
     - 5.2
     - 5.2
     - 4.8
   * - ``droop``
     - 97.2
     - 88.7
     - 90.6
     - 84.6
     - 82.7
     - 80.4
   * - ``loop``
     - 283.8
     - 251.3
     - 245.0
     - 282.1
     - 270.8
     - 274.1
   * - ``shift_dac``
     - 137.2
     - 134.5
     - 126.9
     - 148.7
     - 140.5
     - 145.6
   * - ``dac_steps``
     - 31.4
     - 30.0
     - 90.2
     - 42.7
     - 40.7
     - 28.9
