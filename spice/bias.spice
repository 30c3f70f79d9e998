.subckt bias iref vdd vss vbn
XMdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; unit device, 50 uA sets vbn for every m x unit tail (0.841 V at tt, tail_unit.csv)
XRfilt iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=10 ; about 10 kohm, with the MIM a 20 ns filter against tail drain kicks
XCdec vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF on the distributed tail gates

* WIRE LOADS
Cest_iref iref vss 2f ; wire estimate
Cest_vbn vbn vss 20f ; wire estimate, distribution to every tail
.ends bias
