.subckt term inp inn vdd vss
XRp inp ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4 ; 50 ohm with heads at tt, four in parallel because one head alone is about 59 ohm
XRn inn ctap vss sky130_fd_pr__res_high_po w=5.73 l=2.25 m=4 ; 50 ohm with heads at tt

XRtop vdd ctap vss sky130_fd_pr__res_high_po w=0.35 l=60 ; three equal units set 2/3 vdd independent of head resistance, 10 uA
XRbot1 ctap mid vss sky130_fd_pr__res_high_po w=0.35 l=60 ; lower two units of the divider
XRbot2 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=60
XCtap ctap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF, common-mode ground for the pads

* WIRE LOADS
Cest_ctap ctap vss 5f ; wire estimate
.ends term
