.subckt dff d ck q vdd vss

* INPUT STAGE, TRANSPARENT WHILE CK LOW
XM1 na d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1 ; two PMOS in series against one NMOS
XM2 x ck na vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
XM3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; minimum, x is only discharged

* PRECHARGE STAGE
XM4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; y recharges within half a 1.5 GHz period
XM5 y x nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XM6 nb ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; series pair, twice minimum

* OUTPUT STAGE
XM7 s y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XM8 s ck nc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XM9 nc y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* OUTPUT BUFFER
XM10 q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1 ; 20 fF word line within 100 ps at ss
XM11 q s vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 m=1

* WIRE LOADS
Cest_x x vss 0.5f ; wire estimate
Cest_y y vss 0.5f ; wire estimate
Cest_s s vss 0.5f ; wire estimate
Cest_q q vss 1f ; wire estimate
.ends dff
