.subckt deser de do dck dckb d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk187 clk94 vdd vss

* CLOCK BUFFERS
* Each phase is taken from the opposite input through one inverter, so the sampling edges lag dck and dckb by a single gate.
XMcka_p cka dckb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1 ; 20 TSPC clock inputs and wire, sharp edge for the hold side
XMcka_n cka dckb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
XMckb_p ckb dck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1 ; three clock inputs at the fanout of cka
XMckb_n ckb dck vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=1
Cest_cka cka vss 20f ; wire estimate
Cest_ckb ckb vss 5f ; wire estimate

* EVEN SHIFT REGISTER
* The samplers take de and do straight from cml2cmos. Any delay on the data side moves the sampling edge towards the
* data transitions at the slow corners, where the data arrive late under a latch-supply droop.
* One stage longer than the odd register, so each word pairs an even bit with the odd bit launched after it.
Xe0 de cka e0 vdd vss dff
Xe1 e0 cka e1 vdd vss dff
Xe2 e1 cka e2 vdd vss dff
Xe3 e2 cka e3 vdd vss dff
Xe4 e3 cka e4 vdd vss dff
Xe5 e4 cka e5 vdd vss dff
Xe6 e5 cka e6 vdd vss dff
Xe7 e6 cka e7 vdd vss dff
Xe8 e7 cka e8 vdd vss dff

* ODD SAMPLER AND SHIFT REGISTER
* do is sampled on the dckb edge and moved to the cka domain half a period later, so both registers shift together.
Xos do ckb os vdd vss dff
Xo0 os cka o0 vdd vss dff
Xo1 o0 cka o1 vdd vss dff
Xo2 o1 cka o2 vdd vss dff
Xo3 o2 cka o3 vdd vss dff
Xo4 o3 cka o4 vdd vss dff
Xo5 o4 cka o5 vdd vss dff
Xo6 o5 cka o6 vdd vss dff
Xo7 o6 cka o7 vdd vss dff

* WORD CLOCK
* Each ripple stage is retimed to cka, and the last one to ckb, so the load edge sits half a period away from every shift.
Xdiv1 cka ckb ck750 ck750b vdd vss div2
Xdiv2 ck750 vss ck375r ck375rb vdd vss div2
Xrt375 ck375r cka ck375 vdd vss dff
Xdiv3 ck375 vss ck187r ck187rb vdd vss div2
Xrt187 ck187r cka ck187a vdd vss dff
Xrtld ck187a ckb ck187b vdd vss dff

* LOAD CLOCK AND OUTPUT CLOCKS
XMld1_p ldb ck187b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XMld1_n ldb ck187b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=1
XMld2_p ld ldb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 ; 16 word flops and wire
XMld2_n ld ldb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
Cest_ld ld vss 20f ; wire estimate
* clk187 is the load clock inverted, so its rising edge falls in the middle of each word.
XMc187_p clk187 ck187b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1 ; 20 fF pin load and the clk94 divider
XMc187_n clk187 ck187b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
Xdiv4 clk187 vss clk94 clk94b vdd vss div2

* WORD REGISTER
Xw0 e8 ld d0 vdd vss dff
Xw1 o7 ld d1 vdd vss dff
Xw2 e7 ld d2 vdd vss dff
Xw3 o6 ld d3 vdd vss dff
Xw4 e6 ld d4 vdd vss dff
Xw5 o5 ld d5 vdd vss dff
Xw6 e5 ld d6 vdd vss dff
Xw7 o4 ld d7 vdd vss dff
Xw8 e4 ld d8 vdd vss dff
Xw9 o3 ld d9 vdd vss dff
Xw10 e3 ld d10 vdd vss dff
Xw11 o2 ld d11 vdd vss dff
Xw12 e2 ld d12 vdd vss dff
Xw13 o1 ld d13 vdd vss dff
Xw14 e1 ld d14 vdd vss dff
Xw15 o0 ld d15 vdd vss dff

.ends deser
