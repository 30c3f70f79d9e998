Crossed corners
===============

The locked corners tie the passives and the supply to the process: slow
devices run at 1.71 V with res and cap high, and fast devices at 1.89 V and
-40 °C with res and cap low. The specification's ranges (1.8 V ±5%, -40 to
100 °C, and the kit's res and cap corners) also allow the opposite pairings.
We ran every block's shortest bench once at six such crossings, outside CI,
to find a block that stops working or misses its budget there. Every figure
on this page is from schematic simulation (junction areas and estimated wire
loads, no layout).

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
  locked slow corners sit there, and the clock-to-Q, setup, mux and cml2cmos
  delays at ``ss_m40C_1v89`` below are all shorter than at ``ss_m40C_1v71``
  in the datasheet). The others run at 27 °C and
  1.8 V, since neither end of temperature or supply is worse for every block.

Running them
------------

The crossings are the corners of ``bench/crossed/crossed.toml``, a
configuration of its own with the leaf blocks and block decks of
``signoff/lane.toml``. It is kept out of ``signoff/``, because CI runs every
configuration there. ``make -C bench/crossed crossed`` (or
``bench/crossed/run.sh`` with a list of benches) runs, two at a time::

    signoff sim bench/crossed/crossed.toml BENCH --corner CROSSING \
        --out build/runs/crossed/BENCH/CROSSING

for each bench and crossing, and writes ``build/runs/crossed/results.md``
from the run logs. It exits non-zero when a run fails or a figure is missing.
We read the header of every run deck, and each one carries its crossing: the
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

Figures in bold miss their budget.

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
     - 103.3
     - 89.5
     - **128.4**
     - 85.89
     - 95.79
     - 95.79
   * - Falling delay of cml2cmos, ps (``cml2cmos``)
     - at most 120
     - 108.1
     - 110.7
     - **132.8**
     - 100.9
     - 110.5
     - 110.5
   * - Power of cml2cmos, mW (``cml2cmos``)
     - at most 1.5
     - 1.099
     - 1.302
     - 0.7499
     - 1.447
     - 1.201
     - 1.201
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
     - 35.32
     - 21.47
     - 28.53
     - 28.45
     - 30.82
     - 27.41
   * - TG lead, odd half, ps (``tg_lead``)
     - 15 to 40
     - 35.32
     - 21.47
     - 28.53
     - 28.45
     - 30.82
     - 27.41
   * - Slicer clock-to-Q at 10 mV, ps (``latch_tcq``)
     - at most 120 at ss
     - 100.3
     - 156.5
     - **125.5**
     - 114.2
     - 117.7
     - 116.5
   * - Retiming latch D to Q, ps (``latch_tcq``)
     - at most 90
     - 47.45
     - 42.55
     - 45.53
     - 45.88
     - 48.58
     - 41.53
   * - Retiming latch setup, ps (``latch_tcq``)
     - at most 30
     - 27.15
     - 21.11
     - 29.58
     - 22.35
     - 25.86
     - 23.63
   * - Discharge device under the high output, share, % (``discharge``)
     - at most 5
     - 0.0001327
     - 0.4258
     - 0.08264
     - 0.005862
     - 0.003418
     - 0.06771
   * - Discharge pair power per latch, mW (``discharge``)
     - 
     - 0.3602
     - 0.3309
     - 0.3251
     - 0.3446
     - 0.3415
     - 0.3498
   * - Mux data to output, ps (``mux_delay``)
     - at most 80
     - 21.37
     - 18.75
     - 17.63
     - 21.31
     - 22.36
     - 17.52
   * - Mux select to output, ps (``mux_delay``)
     - at most 90
     - 54.06
     - 51.61
     - 56.73
     - 51.59
     - 55.96
     - 49.81
   * - Latch supply droop, mV (``droop``)
     - at least 50
     - 58.49
     - 58.52
     - 58.19
     - 58.61
     - 58.56
     - 58.45
   * - Clock-to-Q change under droop, ps (``droop``)
     - at most 10
     - 2.567
     - 7.82
     - 4.293
     - 1.952
     - 2.374
     - 3.588
   * - Select-loop slack, ps (``loop``)
     - at least 30 at ss
     - not given
     - 62.02
     - 101.7
     - not given
     - not given
     - 118.6
   * - Shift range, mV (``shift_dac``)
     - 
     - 408.3
     - 326.7
     - 297.4
     - 439.1
     - 425.8
     - 316.7
   * - Largest shift step, mV (``shift_dac``)
     - at most 8
     - 6.973
     - 6.671
     - 5.067
     - **8.505**
     - 7.455
     - 5.317
   * - Slicer input common mode change, mV (``shift_dac``)
     - at most 10
     - 3.178
     - 6.057
     - 2.141
     - 4.278
     - 3.74
     - 2.459
   * - Shift settling, mV (``shift_dac``)
     - 
     - 0.031
     - 0.027
     - 0.007
     - 0.034
     - 0.02
     - 0.015
   * - Shift DAC current at zero shift, uA (``shift_dac``)
     - 
     - 0.0008358
     - 10.9
     - 0.003492
     - 0.716
     - 0.05296
     - 0.04498
   * - Slicer A threshold at trim 16, mV (``dac_steps``)
     - 
     - -0.2812
     - -1.219
     - -0.6562
     - -1.219
     - -0.6562
     - -0.6562
   * - Slicer B threshold at trim 16, mV (``dac_steps``)
     - 
     - 0.2812
     - 1.219
     - 0.6562
     - 1.219
     - 0.6562
     - 0.6562
   * - Trim step, slicer A, mV (``dac_steps``)
     - at most 4
     - 3.098
     - 3.669
     - 2.881
     - 3.472
     - 3.213
     - 3.223
   * - Trim step, slicer B, mV (``dac_steps``)
     - at most 4
     - 3.172
     - 3.726
     - 2.896
     - 3.526
     - 3.25
     - 3.272
   * - h1 step, slicer A, mV (``dac_steps``)
     - at most 5
     - 3.348
     - 4.081
     - 3.378
     - 3.583
     - 3.458
     - 3.517
   * - h1 step, slicer B, mV (``dac_steps``)
     - at most 5
     - 3.451
     - 4.169
     - 3.407
     - 3.729
     - 3.568
     - 3.59
   * - Mean shift step, mV (``dac_steps``)
     - at most 8
     - 6.481
     - 5.186
     - 4.72
     - 6.97
     - 6.759
     - 5.026

The loop bench gives no slack at three crossings, where its setup sweep ends
before the retiming latch's setup edge (below).

What missed
-----------

- **TG gap at** ``ff_100C_1v71`` **(clk2cmos).** The gap with both halves'
  TGs off is 2.7 ps against 15 to about 40 ps (21.8 to 55.7 ps at the locked
  corners in the datasheet). At ``vdd``/2 the TG clock pairs are still
  36.5 ps apart, but the TG PMOS turn-off level of the bench's replica (source
  at the 1.65 V signal top) is 1.20 V, only 0.51 V under the 1.71 V supply. The
  closing ``tgeb`` edge therefore reaches it late and the opening ``tgob`` edge
  early. ``tg_gap`` still shows no overlap and a held-level change of 0.77%,
  so R6 holds, with almost no margin. With the signal top at 1.50 or 1.45 V
  (the CTLE output common mode is 1.36 V here) the same path gives 20.9 or
  26.6 ps. Doubling the ``tgeb`` and ``tgob`` drivers, tried on a copy, gives
  only 8.6 ps, and raises ``ss_m40C_1v71`` to 63 ps and the pair skew to 12
  to 15 ps. Proposed fix: make the gap track the PMOS threshold, for example
  by taking the NAND latch's cross feedback from the driven ``tgeb`` and
  ``tgob`` nets through a gate whose trip point sits at the TG PMOS turn-off
  level, and then re-trim the predriver skew at the cold slow end.
- **TG gap at** ``ss_m40C_1v89``. 51.9 ps against about 40 ps, as at the
  locked ``ss_m40C_1v71`` (55.7 ps). The fix above narrows it too.
- **Largest shift step at** ``ff_27C_1v80_rchigh`` **(shift_dac).** 8.50 mV
  against at most 8 mV, at the first step out of zero shift (code 64 to 65),
  while the mean step over codes 64 to 127 is 6.97 mV. res high raises every
  step, because the CTLE load resistance turns the DAC current into the
  shift, and no locked corner pairs res high with fast devices
  (``tt_27C_1v80_rchigh`` gives 7.46 mV). Proposed fix: reduce the first step
  out of zero, where the push and pull devices turn on from off, or scale the
  unit current down by about 7%, which leaves about 277 mV of range at
  ``ss_27C_1v71_rclow``.
- **Slicer clock-to-Q at** ``ss_27C_1v71_rclow``. 125.5 ps against 120 ps,
  below the locked ``ss_100C_1v71`` (156 ps in the datasheet). At
  ``ff_100C_1v71``, where the budget does not bind, it is 156.5 ps. Clock-to-Q
  follows temperature more than process: at ff and 1.71 V it is 97.6, 120.2
  and 155.7 ps at -40, 27 and 100 °C, and 139.9 ps at 100 °C and 1.89 V
  (``latch_tcq`` on ``ff_100C_1v71`` with ``--at``, run before the last select
  mux change, which moved it by under 1 ps). The row that it feeds holds: the
  select-loop slack is 62.0 ps at ``ff_100C_1v71``, the least of the
  crossings, and 101.7 ps at ``ss_27C_1v71_rclow``.
- **cml2cmos at** ``ss_27C_1v71_rclow``. 128 and 133 ps against about 120 ps,
  inside the 126 to 145 ps of the locked slow corners (datasheet), so no new
  case.
- **Select-loop slack not given** at ``ss_m40C_1v89``, ``ff_27C_1v80_rchigh``
  and ``tt_27C_1v80_rchigh``. The retiming replicas still capture at the last
  point of the loop bench's setup sweep (10 to 15 ps before the TG close), so
  the bench finds no setup and prints no slack. The worst bit's time from the
  settled level to the TG close is 133, 120 and 108 ps there, so the slack is
  at least 93 ps even with a 15 ps setup. Proposed fix (loop bench): extend the
  replica sweep past the TG close, so that a fast latch's setup is found.

Everything else holds at every crossing: the calibration residue (at most
0.13 mV), the TG lead (21.5 to 35.3 ps), the mux and retiming latch, the
deserialiser (no word errors), the trim and h1 steps, the slicer input common
mode under the shift, the droop depth (at least 58 mV) and the clock-to-Q
change under droop. That change is largest at ``ff_100C_1v71`` (7.8 ps), under
the 10 ps row but above the 6 ps designed and the 5 ps stretch.

Other observations:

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
one thread). The whole set took 3757 CPU s, 598 to 662 s a crossing, on
8 cores shared with other work.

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
     - 1.6
     - 2.2
     - 1.7
     - 2.0
     - 2.1
     - 2.2
   * - ``cal_residue``
     - 5.4
     - 5.0
     - 5.1
     - 5.2
     - 5.6
     - 6.8
   * - ``clock_path``
     - 30.2
     - 29.2
     - 33.0
     - 36.7
     - 33.6
     - 34.0
   * - ``tg_gap``
     - 40.1
     - 38.1
     - 39.5
     - 35.6
     - 33.2
     - 35.3
   * - ``cml2cmos``
     - 2.2
     - 2.4
     - 2.3
     - 2.0
     - 2.4
     - 2.4
   * - ``deser``
     - 103.7
     - 96.2
     - 90.5
     - 104.5
     - 98.3
     - 92.6
   * - ``tg_lead``
     - 14.2
     - 16.1
     - 14.3
     - 14.6
     - 16.0
     - 17.4
   * - ``latch_tcq``
     - 31.3
     - 31.2
     - 40.2
     - 33.3
     - 33.2
     - 33.4
   * - ``discharge``
     - 4.6
     - 4.0
     - 3.2
     - 3.3
     - 3.3
     - 4.0
   * - ``mux_delay``
     - 3.9
     - 3.3
     - 3.7
     - 3.7
     - 3.7
     - 3.5
   * - ``droop``
     - 50.4
     - 62.2
     - 64.2
     - 65.3
     - 66.1
     - 65.1
   * - ``loop``
     - 157.6
     - 141.8
     - 130.5
     - 139.3
     - 161.2
     - 154.1
   * - ``shift_dac``
     - 145.5
     - 128.7
     - 137.7
     - 139.8
     - 117.5
     - 121.9
   * - ``dac_steps``
     - 43.8
     - 37.6
     - 96.3
     - 40.6
     - 46.6
     - 40.9
