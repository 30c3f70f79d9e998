.subckt pi ip in qp qn c6 c5 c4 c3 c2 c1 c0 outp outn vdd vss vbn

* MIXING PAIRS
* The minus pairs have crossed drains.
XMIPa outn ip tip vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; lvt for tail headroom under three switch levels, 16 um steers the whole 1.5 mA on 0.35 V of input
XMIPb outp in tip vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMIMa outp ip tim vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMIMb outn in tim vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMQPa outn qp tqp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMQPb outp qn tqp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMQMa outp qp tqm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMQMb outn qn tqm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* LOADS
XR1 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=5.5 ; about 380 ohm with its head at tt, 0.45 to 0.55 V swing a side into clk2cmos
XR2 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=5.5

* BUS SELECT
* Bus x feeds a Q pair and bus y an I pair. A bus changes pair only at a quadrant boundary where the
* folded weight leaves it empty, so that boundary moves the fixed unit alone.
XMXQP tqp c6b busx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 ; 32 um, about 60 mV across it at the full 1.5 mA
XMXQM tqm c6t busx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XMYIP tip sb busy vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XMYIM tim s busy vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8

* FIXED UNIT
* To I+ in quadrant 0, Q+ in 1, I- in 2 and Q- in 3.
XMFU fix vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF0 tip q0 fix vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1 tqp q1 fix vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2 tim q2 fix vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF3 tqm q3 fix vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL KEEPERS
* One unit on every pair tail. The plus and minus pairs of I and of Q cancel at the output, so these
* add only common mode, but a pair that the code leaves without units keeps its tail near its working
* level and takes its first unit within the period instead of slewing its tail down from a threshold
* below the input high level.
XMKIP tip vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKIM tim vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKQP tqp vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKQM tqm vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UNIT BIAS
* The units' gates sit on a local filtered copy of vbn, so their drain steps at each code change
* neither reach the shared bias nor come back to the units.
XRb vbn vbnl vss sky130_fd_pr__res_high_po w=0.35 l=10 ; about 10 kohm
XCb vbnl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF, 10 ns

* ROW SWITCHES
* Row p holds units 4p to 4p+3. Its node hi takes the units whose column term is set, and goes to bus x
* once the row has been reached (g above p-1); its node lo takes the rest, on bus x once the row is full.
XMHX0 busx vdd hi0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; up to four units
XMLX0 busx g0 lo0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLY0 busy g0b lo0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHX1 busx g0 hi1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHY1 busy g0b hi1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLX1 busx g1 lo1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLY1 busy g1b lo1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHX2 busx g1 hi2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHY2 busy g1b hi2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLX2 busx g2 lo2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLY2 busy g2b lo2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHX3 busx g2 hi3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHY3 busy g2b hi3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLX3 busx g3 lo3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLY3 busy g3b lo3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHX4 busx g3 hi4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHY4 busy g3b hi4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLX4 busx g4 lo4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLY4 busy g4b lo4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHX5 busx g4 hi5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHY5 busy g4b hi5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLX5 busx g5 lo5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLY5 busy g5b lo5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHX6 busx g5 hi6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHY6 busy g5b hi6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLX6 busx g6 lo6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLY6 busy g6b lo6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHX7 busx g6 hi7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMHY7 busy g6b hi7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMLY7 busy vdd lo7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* UNITS
* Column r of every row goes to its row's hi node while the column term b_r is set. Column 3 has no term
* and sits on lo behind a switch held on, so that every unit sees the same drop.
XMU0 u0 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the tail unit of the bias block, about 48 uA with its drain above 0.35 V
XMCH0 hi0 b0 u0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit
XMCL0 lo0 b0b u0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU1 u1 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH1 hi0 b1 u1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL1 lo0 b1b u1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2 u2 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH2 hi0 b2 u2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL2 lo0 b2b u2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3 u3 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCL3 lo0 vdd u3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4 u4 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH4 hi1 b0 u4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL4 lo1 b0b u4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU5 u5 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH5 hi1 b1 u5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL5 lo1 b1b u5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU6 u6 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH6 hi1 b2 u6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL6 lo1 b2b u6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU7 u7 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCL7 lo1 vdd u7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU8 u8 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH8 hi2 b0 u8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL8 lo2 b0b u8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU9 u9 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH9 hi2 b1 u9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL9 lo2 b1b u9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU10 u10 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH10 hi2 b2 u10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL10 lo2 b2b u10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU11 u11 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCL11 lo2 vdd u11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU12 u12 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH12 hi3 b0 u12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL12 lo3 b0b u12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU13 u13 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH13 hi3 b1 u13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL13 lo3 b1b u13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU14 u14 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH14 hi3 b2 u14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL14 lo3 b2b u14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU15 u15 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCL15 lo3 vdd u15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU16 u16 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH16 hi4 b0 u16 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL16 lo4 b0b u16 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU17 u17 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH17 hi4 b1 u17 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL17 lo4 b1b u17 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU18 u18 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH18 hi4 b2 u18 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL18 lo4 b2b u18 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU19 u19 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCL19 lo4 vdd u19 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU20 u20 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH20 hi5 b0 u20 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL20 lo5 b0b u20 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU21 u21 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH21 hi5 b1 u21 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL21 lo5 b1b u21 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU22 u22 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH22 hi5 b2 u22 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL22 lo5 b2b u22 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU23 u23 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCL23 lo5 vdd u23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU24 u24 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH24 hi6 b0 u24 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL24 lo6 b0b u24 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU25 u25 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH25 hi6 b1 u25 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL25 lo6 b1b u25 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU26 u26 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH26 hi6 b2 u26 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL26 lo6 b2b u26 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU27 u27 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCL27 lo6 vdd u27 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU28 u28 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH28 hi7 b0 u28 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL28 lo7 b0b u28 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU29 u29 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH29 hi7 b1 u29 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL29 lo7 b1b u29 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU30 u30 vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH30 hi7 b2 u30 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCL30 lo7 b2b u30 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* QUADRANT DECODE
XMNC5 c5b c5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC5 c5b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNC6 c6n c6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPC6 c6n c6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNC6P c6p c6n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPC6P c6p c6n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNC6B c6b c6p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; select lines rise fast and fall slowly, so a bus is never left open
XMPC6B c6b c6p vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMNC6T c6t c6n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPC6T c6t c6n vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMNSA sr c5 c6 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; sr is c6 xnor c5, s sets the sign of the I weight
XMPSA sr c5b c6 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNSB sr c5b c6n vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPSB sr c5 c6n vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNS sn sr vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPS sn sr vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNSP sp sn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPSP sp sn vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNSL s sp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPSL s sp vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMNSBL sb sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPSBL sb sn vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMNQ0a q0 c6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNQ0b q0 c5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPQ0a q0 c6 q0_p0 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMPQ0b q0_p0 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMNQ1a q1 c6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNQ1b q1 c5b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPQ1a q1 c6 q1_p0 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMPQ1b q1_p0 c5b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMNQ2a q2 c6n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNQ2b q2 c5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPQ2a q2 c6n q2_p0 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMPQ2b q2_p0 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMNQ3a q3 c6n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNQ3b q3 c5b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPQ3a q3 c6n q3_p0 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMPQ3b q3_p0 c5b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* WEIGHT FOLD
* In odd quadrants the weight counts down (d is c4..c0 xor c5), so no unit moves across a boundary.
XMNC0 c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPC0 c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNC1 c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPC1 c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNC2 c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPC2 c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNC3 c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPC3 c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNC4 c4b c4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPC4 c4b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND0a d0x c5 c0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD0a d0x c5b c0 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND0b d0x c5b c0b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD0b d0x c5 c0b vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND0I d0i d0x vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; the fold's pass gates drive a buffer, never the 60 um of row-term gates on a d line
XMPD0I d0i d0x vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND0O d0b d0i vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPD0O d0b d0i vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XMND1a d1x c5 c1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD1a d1x c5b c1 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND1b d1x c5b c1b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD1b d1x c5 c1b vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND1I d1i d1x vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD1I d1i d1x vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND1O d1b d1i vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPD1O d1b d1i vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XMND2a d2x c5 c2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD2a d2x c5b c2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND2b d2x c5b c2b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD2b d2x c5 c2b vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND2I d2i d2x vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD2I d2i d2x vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND2O d2b d2i vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPD2O d2b d2i vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XMND3a d3x c5 c3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD3a d3x c5b c3 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND3b d3x c5b c3b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD3b d3x c5 c3b vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND3I d3i d3x vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD3I d3i d3x vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND3O d3b d3i vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPD3O d3b d3i vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XMND4a d4x c5 c4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD4a d4x c5b c4 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND4b d4x c5b c4b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD4b d4x c5 c4b vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND4I d4i d4x vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPD4I d4i d4x vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMND4O d4b d4i vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPD4O d4b d4i vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74

* ROW TERMS
* g_p is set while d4..d2 exceeds p.
XMNG0a g0r d4b g0_n0 vss sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 nf=1 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
XMNG0b g0_n0 d3b g0_n1 vss sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 nf=1 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
XMNG0c g0_n1 d2b vss vss sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 nf=1 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
XMPG0a g0r d4b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPG0b g0r d3b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPG0c g0r d2b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNG1a g1r d4b g1_n0 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNG1b g1_n0 d3b vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPG1a g1r d4b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPG1b g1r d3b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNG2a g2_n d3b vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNG2b g2_n d2b vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNG2c g2r d4b g2_n vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPG2a g2r d3b g2_p vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XMPG2b g2_p d2b vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XMPG2c g2r d4b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNG3 g3r d4b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPG3 g3r d4b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNG4a g4r d3b g4_n vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNG4b g4_n d2b vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNG4c g4r d4b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPG4a g4_p d3b vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XMPG4b g4_p d2b vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XMPG4c g4r d4b g4_p vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XMNG5a g5r d4b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNG5b g5r d3b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPG5a g5r d4b g5_p0 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XMPG5b g5_p0 d3b vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XMNG6a g6r d4b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNG6b g6r d3b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNG6c g6r d2b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPG6a g6r d4b g6_p0 vdd sky130_fd_pr__pfet_01v8 w=15.12 l=0.15 nf=1 ad=4.3848 as=4.3848 pd=30.82 ps=30.82
XMPG6b g6_p0 d3b g6_p1 vdd sky130_fd_pr__pfet_01v8 w=15.12 l=0.15 nf=1 ad=4.3848 as=4.3848 pd=30.82 ps=30.82
XMPG6c g6_p1 d2b vdd vdd sky130_fd_pr__pfet_01v8 w=15.12 l=0.15 nf=1 ad=4.3848 as=4.3848 pd=30.82 ps=30.82
XMNGN0 g0n g0r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPGN0 g0n g0r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNGT0 g0 g0n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; row and column lines fall faster than they rise, so a unit never joins both buses
XMPGT0 g0 g0n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNGC0 g0b g0r vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPGC0 g0b g0r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNGN1 g1n g1r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPGN1 g1n g1r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNGT1 g1 g1n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPGT1 g1 g1n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNGC1 g1b g1r vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPGC1 g1b g1r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNGN2 g2n g2r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPGN2 g2n g2r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNGT2 g2 g2n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPGT2 g2 g2n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNGC2 g2b g2r vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPGC2 g2b g2r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNGN3 g3n g3r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPGN3 g3n g3r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNGT3 g3 g3n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPGT3 g3 g3n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNGC3 g3b g3r vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPGC3 g3b g3r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNGN4 g4n g4r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPGN4 g4n g4r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNGT4 g4 g4n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPGT4 g4 g4n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNGC4 g4b g4r vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPGC4 g4b g4r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNGN5 g5n g5r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPGN5 g5n g5r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNGT5 g5 g5n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPGT5 g5 g5n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNGC5 g5b g5r vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPGC5 g5b g5r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNGN6 g6n g6r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPGN6 g6n g6r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNGT6 g6 g6n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPGT6 g6 g6n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNGC6 g6b g6r vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPGC6 g6b g6r vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* COLUMN TERMS
* b_r is set while d1..d0 exceeds r.
XMNB0a b0r d1b b0_n0 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMNB0b b0_n0 d0b vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMPB0a b0r d1b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMPB0b b0r d0b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMNB1 b1r d1b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMPB1 b1r d1b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XMNB2a b2r d1b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNB2b b2r d0b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMPB2a b2r d1b b2_p0 vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMPB2b b2_p0 d0b vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
XMNBN0 b0n b0r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPBN0 b0n b0r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNBT0 b0 b0n vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 ; drives eight column switches
XMPBT0 b0 b0n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNBC0 b0b b0r vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPBC0 b0b b0r vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNBN1 b1n b1r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPBN1 b1n b1r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNBT1 b1 b1n vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPBT1 b1 b1n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNBC1 b1b b1r vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPBC1 b1b b1r vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNBN2 b2n b2r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPBN2 b2n b2r vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNBT2 b2 b2n vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPBT2 b2 b2n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMNBC2 b2b b2r vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMPBC2 b2b b2r vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

* WIRE LOADS
Cest_outp outp vss 10f ; wire estimate
Cest_outn outn vss 10f ; wire estimate
Cest_busx busx vss 10f ; wire estimate
Cest_busy busy vss 10f ; wire estimate
.ends pi
