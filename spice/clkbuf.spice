.subckt clkbuf inp inn outp outn vdd vss vbn

* INPUT PAIR
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; steers the 150 uA tail fully on the 0.4 V bench clock at ss_m40C_1v71
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL
XM3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 ; three 49 uA units, 0.26 mW at tt

* LOADS
* The load pole makes the slow edges that the phase interpolator mixes linearly (20 to 80% rise near a
* quarter period). A fixed MIM load keeps the pole from following the interpolator's code-dependent gate load.
XR1 vdd outp vss sky130_fd_pr__res_high_po w=1 l=10.2 ; about 3.7 kohm with its head at tt, 0.3 to 0.35 V swing a side into the interpolator
XR2 vdd outn vss sky130_fd_pr__res_high_po w=1 l=10.2
XCp outp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 20 fF, the INL and DNL are flattest between 12 and 30 fF
XCn outn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* WIRE LOADS
Cest_outp outp vss 5f ; wire estimate
Cest_outn outn vss 5f ; wire estimate
.ends clkbuf
