# Flow: detailed routing stops after an antenna diode

The first flow run with the phase step and the eye scan (`signoff sim signoff/lane.toml flow --out build/work/rtl/flow`, OpenROAD flow on the RTL) stopped in the routing step. The detailed router reached no violation, the antenna check after it found one net over its ratio (`ph_target[3]`), the flow's repair inserted a diode, and the second detailed route ended with `[ERROR DRT-0218] Guide is not connected to design for net ph_target[3]`.

Cause: the detailed router runs with `-no_pin_access` on the access points that the global routing step found (see flow-route-runtime.md). A diode inserted after detailed routing has none, so its net's guide cannot reach it. Before the phase logic no net needed a repair after detailed routing, and the global routing step's own repair had used jumpers only, which add no instance.

Fix (flow/config.mk, flow/antenna_margin.tcl, flow/antenna_repair.tcl): the flow's repair after detailed routing is skipped, and our own hook after detailed routing repairs any antenna violation and routes again without `-no_pin_access`, so that the route finds the diodes' access points. A second hook after global routing adds jumpers to every net within 20% of its antenna ratio, which makes that repair rarer. In the next run (`--out build/work/rtl/flow2`) the margin pass fixed 4 of 6 nets, the detailed routes still left 4 nets over their ratio, and the hook inserted 4 diodes and routed again in 161 s of wall time. The run ended with no routing and no antenna violation. In the last run (`--out build/work/rtl/flow4`) the margin pass fixed 9 of 10 nets, 2 nets needed a diode after detailed routing, and the hook took 152 s. So the margin pass makes the repair smaller but has not yet made it unnecessary, and every run with the phase logic has paid about 150 s of wall time (about 6 CPU minutes) for the second route.
