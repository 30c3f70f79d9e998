.subckt ck2cml a ab outp outn vdd vss vbn

* SWITCH PAIR
XMa outp a cs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 ; full-swing gates, small to spare the TG clock load
XMb outn ab cs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMt cs vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=22 mult=22 ; 22 units, 1.0 mA (tail_unit.csv, drain near 0.43 V)

* LOADS
XRc vdd top vss sky130_fd_pr__res_high_po w=5.73 l=6 ; 0.5 V drop puts the clock high near 1.2 V at 1.71 V, under the data common mode
XRp top outp vss sky130_fd_pr__res_high_po w=2.85 l=1.9 ; 0.35 to 0.43 V swing, RC into about 120 fF of clock pairs sets the TG lead (cml_stage.csv, m=16 and 100 fF gives 36 ps)
XRn top outn vss sky130_fd_pr__res_high_po w=2.85 l=1.9
.ends ck2cml
