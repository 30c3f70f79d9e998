Power by block
~~~~~~~~~~~~~~

The lane bench measures each block's supply current in the same run that
gives its energy per bit. ``bench/lane.py`` writes a copy of ``rx_lane`` in
which every block instance takes its own ``vdd`` net, and its own ``vddl``
net where it has one, each fed from the bench supply through a 0 V source
(``vddl`` behind the package model and the lane's own ``vddl`` meter, after
the die node where the neighbour's current steps enter). Each block's power
is its current times the bench supply voltage, averaged over the compared
words, which is also the span of ``energy_pj_per_bit``. Current that no
block's source sees (the calibration enable inverter at the top level) is
listed as the rest, so the rows add up to the lane's energy by construction,
and the rest shows how much of it is not assigned. The neighbour's own
current is in no row.

The bench runs the quadrature clock with the I clock's first rising edge at
0 ps and the transmitter's first symbol at 3 ns at every corner. The bench's
clock phase is therefore the same everywhere, and only the phase code that
the training finds on the model places the sampling instant.

.. list-table:: Power by block at ``tt_27C_1v80`` (clean CI run of a75ec33, ``signoff run signoff/lane.toml``, bench ``lane``, DFE halves extracted, other blocks schematic, phase code 19)
   :header-rows: 1

   * - Block (instance)
     - Supply
     - Holds
     - mW (``power_BLOCK_mw``)
   * - term (``xterm``)
     - ``vdd``
     - centre-tap divider
     - 0.02
   * - bias (``xbias``)
     - ``vdd``
     - mirror of the bench's 50 µA reference
     - 0.00
   * - ctle (``xctle``)
     - ``vdd``
     - signal and calibration pairs, loads
     - 5.13
   * - shift_dac (``xshift``)
     - ``vdd``
     - off at code 64
     - 0.00
   * - clkbuf I and Q (``xclkbufi``, ``xclkbufq``)
     - ``vdd``
     - 150 µA tails
     - 0.27 + 0.27
   * - pi (``xpi``)
     - ``vdd``
     - mixing tail, decode and retiming flops
     - 3.71
   * - clk2cmos (``xclk2cmos``)
     - ``vdd``
     - four TG clocks, ``dck``
     - 6.34
   * - dfe_half even (``xeven``)
     - ``vdd``
     - ck2cml, trim and h1 DACs, cal_force
     - 3.22
   * -
     - ``vddl``
     - two slicers, mux, retiming latch
     - 14.19
   * - dfe_half odd (``xodd``)
     - ``vdd``
     - ck2cml, trim and h1 DACs, cal_force
     - 3.22
   * -
     - ``vddl``
     - two slicers, mux, retiming latch
     - 14.19
   * - cml2cmos even and odd (``xc2ce``, ``xc2co``)
     - ``vdd``
     -
     - 1.44 + 1.44
   * - deser (``xdeser``)
     - ``vdd``
     - dividers and flip-flops
     - 1.66
   * - rest (``power_rest_mw``)
     -
     -
     - 0.00
   * - total (``power_total_mw``)
     -
     -
     - 55.07

The total is 55.07 mW, which at 3 Gb/s is the run's 18.36 pJ/bit, against
the 25 pJ/bit row and the 20 pJ/bit design target. The two DFE halves take
63% of it, most of that on ``vddl`` in the six CML latches and the two muxes.
Before the phase interpolator the lane drew 57.3 mW (19.1 pJ/bit, clean CI
run of 226ab3b). The quadrature clock path now costs 10.6 mW against 12.6 mW
for the two 2 mA clkbufs and clk2cmos: the I and Q clkbufs run at 150 µA
because their load pole only has to make slow edges for the pi, the pi adds
3.71 mW (3.17 mW before its units were retimed, in the clean CI run of
991774d), and clk2cmos draws 0.9 mW more than before, because its
self-biased input inverters pass more crowbar current on the pi's slower
edges.

At tt the lane leaves 16.9 mW (5.6 pJ/bit) under 24 pJ/bit, against the
9 mW that an edge path for the bang-bang CDR needs. The largest shares
after the latches are clk2cmos (6.34 mW), the CTLE (5.13 mW), the ``vdd``
share of the halves (6.43 mW, of which the DACs' constant balancing current
is a part that this table does not split, because the drawn halves are one
extracted netlist) and the pi (3.71 mW). These are where a saving would be
looked for first.
