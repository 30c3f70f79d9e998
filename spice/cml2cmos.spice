.subckt cml2cmos inp inn out vdd vss vbn

* LEVEL SHIFT
* The vddl levels leave no room for a mirror load under an NMOS pair, so followers first move them down by about one threshold.
* Each follower sits in its own p-well over deep n-well with its body on its source. Without the body effect the pair keeps
* its tail headroom while the latch output is still settling, so the delay hardly follows vddl when it droops.
XMfp vdd inp fp fp sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1 ; low threshold, bootstrapped gate loads the latch little
XMfn vdd inn fn fn sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
XMtfp fp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 ; 3 units, sets the falling slew on the pair gates and the shift that keeps ina out of triode
XMtfn fn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3

* AMPLIFIER
* While inb holds the tail, the mirror gives it no current, so the tail and nb fall to vss and nb swings rail to rail.
XMina na fn tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=1 ; low threshold leaves the tail its headroom
XMinb nb fp tail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=1
XMtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=14 mult=14 ; 14 units, 650 uA at 0.3 V drain (tail_unit.csv, tt), only while ina holds the tail
XMlda na na vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1 ; mirror load, passes the tail above the pair's drain
XMldb nb na vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1

* CMOS DRIVER
XMi1p out nb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; dff input and wire
XMi1n out nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 ; wide, balances the slower rise of nb

* WIRE LOADS
Cest_fp fp vss 2f ; wire estimate
Cest_fn fn vss 2f ; wire estimate
Cest_fp_well fp vss 8f ; estimate, p-well of about 80 um2 to the deep n-well
Cest_fn_well fn vss 8f ; estimate, p-well of about 80 um2 to the deep n-well
Cest_na na vss 2f ; wire estimate
Cest_nb nb vss 2f ; wire estimate
Cest_tail tail vss 1f ; wire estimate
.ends cml2cmos
