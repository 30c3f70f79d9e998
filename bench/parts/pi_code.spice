.subckt pi_code src c vdd vss
Rsrc src gate 50
* The two devices of the kit's sky130_fd_sc_hd__inv_2, as the code register's output cell would drive the bit
XMn c gate vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2 mult=2
XMp c gate vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Cwire c vss 5f
.ends pi_code
