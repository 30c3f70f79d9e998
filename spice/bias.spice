.subckt bias iref vdd vss vbn
XMdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; unit device, 50 uA sets vbn for every m x unit tail
XCdec vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF, holds vbn against tail drain kicks
.ends bias
