.subckt clkbuf inp inn outp outn vdd vss vbn

* INPUT PAIR
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8 ; 31 uA/um at 1 mA a side, gm/ID about 9 (nfet_01v8_gmid.csv, l=0.15, vgs 0.85 to 0.9), steers fully on 0.4 V differential at ss_m40C_1v71
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8

* TAIL
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40 mult=40 ; 40 units at 49 uA with the tail near 0.7 V (tail_unit.csv), 2.0 mA and 3.6 mW at tt

* LOADS
XR1 vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.2 ; 197 ohm with its head at tt, 0.40 V swing a side (0.36 V ff, 0.48 V ss)
XR2 vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.2

* WIRE LOADS
Cest_outp outp vss 5f ; wire estimate
Cest_outn outn vss 5f ; wire estimate
.ends clkbuf
