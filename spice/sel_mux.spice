.subckt sel_mux ap an bp bn sp sn yp yn vddl vss vbn

* SELECT LEVEL SHIFT
XMfp vddl sp ssp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 ; shifts the select down by about 0.8 V so that the select pair fits under the data pairs; lvt keeps the tail at 0.11 V or more at ss_m40C_1v71
XMfn vddl sn ssn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 ; matches XMfp
XMkp ssp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 ; 100 uA, the falling follower edge into the select gates sets the select delay
XMkn ssn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 ; matches XMkp

* SELECT PAIR
XMsa ca ssp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 ; wide lvt, Vgs small enough to leave the tail headroom
XMsb cb ssn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 ; matches XMsa

* DATA PAIRS
XMap yn ap ca vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1 ; switches the whole tail with 0.4 V in, data delay 36 ps at ss_100C_1v71
XMan yp an ca vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
XMbp yn bp cb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
XMbn yp bn cb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1

* TAIL AND LOADS
XMt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=18 mult=18 ; 0.9 mA with loads at 2/3, so the output settles in time for the retiming latch at ss_100C_1v71; at ss_m40C_1v71 the tail sits near 0.09 V and gives 0.58 mA
XRp vddl yp vss sky130_fd_pr__res_high_po w=2.85 l=2.78 ; about 535 ohm at ss_100C_1v71 with heads counted, 0.29 to 0.37 V swing over the corners
XRn vddl yn vss sky130_fd_pr__res_high_po w=2.85 l=2.78
.ends sel_mux
