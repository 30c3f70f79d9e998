* written here: a small extracted netlist in the form Magic writes, for tools/merge_fingers.py
.subckt pair outp outn cs a ab vss
X0 outp cs vss sky130_fd_pr__res_high_po_2p85 l=1.9
X1 outp a cs vss sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15
X2 outn ab cs vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 cs a outp vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X4 cs ab outn vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X5 outp a cs vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=2 l=0.15
Cw0 a ab 8.318e-17
Cw1 cs vss 1.23629e-15
.ends pair
