.subckt clk2cmos inp inn tge tgeb tgo tgob dck dckb vdd vss vbn

* INPUT COUPLING
* Each side is AC coupled into an inverter held at its own trip point by a feedback resistor, so the
* DC level is defined from the operating point on and the trip point tracks the corner. vbn is not used.
XCp inp gate_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 200 fF, large against the inverter gate
XCn inn gate_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRp gate_p amp_p vss sky130_fd_pr__res_high_po w=0.35 l=30 ; about 28 kohm, the coupling settles within 10 ns of start-up (l=10 cut the gain and worsened the skew at ss_m40C_1v71)
XRn gate_n amp_n vss sky130_fd_pr__res_high_po w=0.35 l=30

* SELF-BIASED INVERTERS
XMN1p amp_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a 1 um and 2 um pair slewed too slowly at ss_m40C_1v71
XMP1p amp_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1n amp_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1n amp_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2p ck amp_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 ; drives both latches and the dck chain
XMP2p ck amp_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMN2n ckb amp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMP2n ckb amp_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMNKp ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak cross pair keeps ck and ckb complementary
XMPKp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNKn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPKn ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NON-OVERLAP LATCHES
* The NAND latch sets the gap on the PMOS gate nets (tgeb, tgob) and the NOR latch is its dual for tge, tgo.
XMNRe nor_e ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMNRef nor_e nor_o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMPRe nor_e ck nor_e_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; series stack matched to the NAND pull-down
XMPRef nor_e_mid nor_o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMNRo nor_o ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMNRof nor_o nor_e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMPRo nor_o ckb nor_o_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMPRof nor_o_mid nor_e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMNGe nand_e ckb nand_e_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; series pull-down delay is the core of the gap
XMNGef nand_e_mid nand_o vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMPGe nand_e ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMPGef nand_e nand_o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMNGo nand_o ck nand_o_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMNGof nand_o_mid nand_e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMPGo nand_o ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMPGof nand_o nand_e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* TG CLOCK DRIVERS
* The predrivers of the PMOS gate nets are skewed (strong pull-up, weak pull-down) so that the opening
* edge runs ahead of the closing edge through them. This trims the gap the NAND latch leaves (about 50 ps at tt).
XMNPe tge_pre nor_e vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; wide pull-down brings tge's opening edge in line with tgeb's
XMPPe tge_pre nor_e vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMNDe tge tge_pre vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 ; about 100 fF on the net
XMPDe tge tge_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5 mult=5
XMNPeb tgeb_pre nand_e vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; weak, delays the closing edge
XMPPeb tgeb_pre nand_e vdd vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.15 nf=1 ad=1.711 as=1.711 pd=12.38 ps=12.38 ; strong, advances the opening edge
XMNDeb tgeb tgeb_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 ; larger than tge's, because the TG PMOS threshold moves by 0.3 V over the corners and slow edges turn that into gap spread
XMPDeb tgeb tgeb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5
XMNPo tgo_pre nor_o vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPPo tgo_pre nor_o vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMNDo tgo tgo_pre vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
XMPDo tgo tgo_pre vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5 mult=5
XMNPob tgob_pre nand_o vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPPob tgob_pre nand_o vdd vdd sky130_fd_pr__pfet_01v8 w=5.9 l=0.15 nf=1 ad=1.711 as=1.711 pd=12.38 ps=12.38
XMNDob tgob tgob_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMPDob tgob tgob_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5

* PAIR ALIGNMENT
* The two latches differ in their slow edges, so each pair's predriver outputs are tied by a cross-coupled inverter pair.
XMNAe tgeb_pre tge_pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; about a quarter of the predriver
XMPAe tgeb_pre tge_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNAeb tge_pre tgeb_pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPAeb tge_pre tgeb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNAo tgob_pre tgo_pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPAo tgob_pre tgo_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNAob tgo_pre tgob_pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPAob tgo_pre tgob_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* DESERIALISER CLOCK
XMNKd dck_pre ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPKd dck_pre ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDd dck dck_pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 ; drives the 60 fF deserialiser clock load
XMPDd dck dck_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3
XMNKdb dckb_pre ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPKdb dckb_pre ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNDdb dckb dckb_pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
XMPDdb dckb dckb_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3

* WIRE LOADS
Cest_tge tge vss 85f ; wire estimate, routes to both halves
Cest_tgeb tgeb vss 80f ; wire estimate
Cest_tgo tgo vss 85f ; wire estimate
Cest_tgob tgob vss 80f ; wire estimate
.ends clk2cmos
