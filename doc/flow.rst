Training logic flow
~~~~~~~~~~~~~~~~~~~

The training logic ``rx_ctrl`` is taken from the RTL to a routed block by
the stock OpenROAD-flow-scripts on the kit's sky130hd platform. ``python3
flow/run.py`` (``make flow``, and the ``flow`` bench of the lane
configuration) runs the flow's make with ``flow/config.mk`` and the flow's
work folders under ``build/flow``. Yosys reads the SystemVerilog through its
built-in slang frontend. Timing repair and the final timing use two Liberty
corners of the kit, slow (``ss_100C_1v60``) and fast (``ff_n40C_1v95``), with
a 5% derate (late paths 1.05, early paths 0.95, on cells and nets) and a
hold margin of 0.2 ns. Synthesis does not use ``a222oi_1`` and
``a221oi_1``, whose pins the detailed router reaches only with many
violations. The floorplan has 30% core utilisation and a placement density
of 0.55, with cell padding for the detailed router's pin access. Antenna
jumpers and diodes are inserted after global routing for every net within
20% of its limit, so that the detailed routes need no repair. The final
slacks are read from the flow's own extraction of the routed block
(OpenRCX, the platform's one set of rules for both corners), one corner and
check at a time, and the violation counts from its detailed router and
antenna check. The run ends with the final report: the GDS merge, the IR
drop analysis and the metrics reports of the stages are not run, because no
row reads them.

clk_187 has a period of 5.333 ns. clk_94 is generated as clk_187 divided by
two, and its edge follows clk_187's by the divider's clock-to-Q. The deser
bench measures that delay at 151 to 247 ps over the four corners
(``div_delay_min_ps`` and ``div_delay_ps`` of ``signoff sim
signoff/lane.toml deser --corner CORNER``, schematic, figures for each
corner in the datasheet's deserialiser table). The SDC takes a wider 0.1 to
1.0 ns: 0.1 ns is the source latency of clk_94, and the other 0.9 ns is
uncertainty on the two crossings in ``word_step``. ``toggle`` into
``toggle_seen`` has one clk_187 period less the divider delay for setup.
``pair`` into ``word`` has one period plus the delay for setup, and a
multicycle hold of one clk_187 period on that crossing alone gives its hold
check one period less the delay. ``rst_n`` is a false path from its port,
and the synchronised resets are timed as recovery and removal. ``din`` is
timed from the falling edge of clk_187, on which the deserialiser loads its
word, with an input delay of 0 to 1.0 ns. The same bench measures the word's
bits changing 220 to 424 ps after that edge over the four corners
(``word_after_fall_min_ps`` and ``word_after_fall_ps``, schematic). The APB,
code and status ports are timed against clk_94.

.. list-table:: Routed ``rx_ctrl`` (``python3 flow/run.py``, as the ``flow`` bench runs it, OpenROAD flow on the RTL)
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, tap cells and repair buffers included, fill excluded (``cells``)
     - 7019
   * - Cell area, um² (``area_um2``)
     - 53307
   * - Core utilisation, % (``utilisation_pct``)
     - 36.6
   * - Setup slack, slow corner, ns (``setup_slack_slow_ns``)
     - 0.267
   * - Hold slack, slow corner, ns (``hold_slack_slow_ns``)
     - 0.514
   * - Setup slack, fast corner, ns (``setup_slack_fast_ns``)
     - 1.463
   * - Hold slack, fast corner, ns (``hold_slack_fast_ns``)
     - 0.170
   * - Detailed-routing violations (``route_violations``)
     - 0
   * - Antenna violations (``antenna_violations``)
     - 0
   * - Flow CPU time, s (``cpu_s``)
     - 1204
   * - Flow wall time on three cores, s (``wall_s``)
     - 535

The figures come from one run with two to six other jobs on the eight-core
machine. The clean CI run of 4f92d99, with the flow settings before this
revision, took 972 s of wall time and 2064 CPU s.

Run time
^^^^^^^^

The table gives the wall and CPU time of each step, from the flow's own
logs, for the settings before this revision and for the present ones (both
``python3 flow/run.py``, one run each on the same machine with two to six
other jobs on it, the present ones being run C below). The sum leaves out
the make and start-up time between steps. With that load, the wall time of
a step varied by about a factor of two between runs of equal settings, so
the CPU time is the better guide.

.. list-table:: Flow steps, wall s / CPU s on three cores
   :header-rows: 1

   * - Step
     - Before
     - Now
   * - Synthesis
     - 33 / 32
     - 32 / 32
   * - Floorplan
     - 20 / 20
     - 12 / 13
   * - Global placement
     - 41 / 67
     - 29 / 49
   * - Resizing
     - 17 / 21
     - 6 / 7
   * - Detailed placement
     - 15 / 18
     - 5 / 5
   * - Clock tree
     - 25 / 33
     - 16 / 26
   * - Global routing, pin access included
     - 130 / 323
     - 109 / 288
   * - Detailed routing, antenna repair included
     - 448 / 1176
     - 280 / 736
   * - Fill
     - 6 / 6
     - 6 / 6
   * - GDS merge
     - 7 / 6
     - not run
   * - Final report
     - 33 / 37
     - 12 / 13
   * - Whole flow (``wall_s``, ``cpu_s``)
     - 813 / 1774
     - 535 / 1204

The detailed router spends most of its time in three passes that rip up
and route every net, whatever the number of violations, and its later
passes only clean up what is left. The pin access of every cell is found
once in the global routing step and reused by the detailed router.

.. list-table:: Runs of each change (``python3 flow/run.py``, or the same make command for D), C kept
   :header-rows: 1

   * - Run
     - Change
     - Wall / CPU s
     - Global / detailed route wall s (antenna repair)
     - Setup slow / hold slow / setup fast / hold fast, ns
     - Route / antenna violations
   * - Before
     - settings of 4f92d99
     - 813 / 1774
     - 130 / 448 (153)
     - 0.523 / 0.408 / 1.473 / 0.116
     - 0 / 0
   * - C
     - no ``a222oi_1``, ``a221oi_1``, antenna diodes and jumpers within
       20% after global routing, no metrics reports, IR drop or GDS, hold
       margin 0.2 ns
     - 535 / 1204
     - 109 / 280 (none)
     - 0.267 / 0.514 / 1.463 / 0.170
     - 0 / 0
   * - D
     - C with ABC's area script and two access points a pin
     - 522 / 1163
     - 71 / 312 (122)
     - 0.303 / 0.540 / 1.455 / 0.181
     - 0 / 0
   * - E
     - D with jumpers only, within 50%
     - 579 / 1234
     - 84 / 304 (93)
     - 0.389 / 0.543 / 1.459 / 0.174
     - 0 / 0
   * - F
     - D with diodes only, within 50% (58 diodes)
     - 710 / 1295
     - 88 / 359 (128)
     - 0.376 / 0.540 / 1.456 / 0.177
     - 0 / 0
   * - G
     - D, the repair after detailed routing also with two access points
     - 617 / 1273
     - 91 / 343 (116)
     - 0.303 / 0.540 / 1.455 / 0.181
     - 0 / 0

Each change is described below with its reason.

- ``a222oi_1`` and ``a221oi_1`` left out of synthesis. Before, the 44
  ``a222oi_1`` cells held 218 of the 657 violations left after the detailed
  router's second pass, about five a cell, and the 42 ``a221oi_1`` another
  34. In run C the first pass ended with 1498 violations instead of 1725,
  and the block was clean after five passes instead of six.
- Antenna repair after global routing. Before, 2 nets still broke the
  antenna rule after detailed routing, and their diodes cost a second pin
  access of the whole block and another detailed route (153 s of wall
  time). With jumpers and diodes for every net within 20% of its limit, the
  check after detailed routing of run C finds none.
- The metrics reports of every stage, the IR drop analysis and the GDS
  merge are not run. The rows read only the router's counts and our own
  corner report, which now also writes the area figures.
- The hold margin of timing repair raised from 0.1 to 0.2 ns, which moves
  ``hold_slack_fast_ns`` from 0.116 ns to 0.170 ns.

Runs D to G were not kept. ABC's area script maps in one pass where its
speed script takes five, so synthesis takes half the time, and it uses
fewer kinds of cells (172 unique cell placements for the pin access instead
of 238). With two access points a pin instead of the router's default
(``pin_access`` wrapped in the hook before global routing), the pin access
took 29 to 38 s instead of 64 s, and the detailed route before any antenna
repair 465 to 540 CPU s instead of 703 CPU s. But every one of these runs
left one or two nets over their antenna ratio after detailed routing,
whether the margin pass used jumpers and diodes within 20% (D, G), jumpers
only within 50% (E) or diodes only within 50% (F), and the repair took 93
to 128 s. The flow is deterministic (D and G gave the same figures), so
with this RTL that repair would run every time, and the whole flow came
out no faster than run C.

We also tried, on the placement of the run before this revision, global
routing with half of met2 and a fifth of met1 (instead of 70% and half).
The first detailed pass ended with 1028 violations instead of 1725, but the
detailed route took as long, and with the same setting at the floorplan
the routability loop of global placement ran 15 times instead of once. A
detailed route stopped after its first pass and resumed by a second call
does not rip up again, but its clean-up passes then start from 3065
violations, and the first of them had not ended after 90 s. Both were left
out.

The worst setup path at the slow corner runs from ``paddr`` through the
read multiplexer to ``prdata``, which is combinational and spends both the
2.0 ns input and the 2.0 ns output delay in one clk_94 period. The worst hold
path at the fast corner is the removal check of a clk_94 register's
asynchronous reset.

The flow's own DRC and LVS were not run (its ``make lvs`` fails as
installed), and signoff's DRC, LVS and timing checks do not cover this
block. The cell count and the slacks will move a little with any change to
the RTL.
