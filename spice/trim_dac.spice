.subckt trim_dac b4 b3 b2 b1 b0 outp outn vdd vss vbn
* Devices with m above 1 repeat it as mult. The kit divides a device's mismatch by mult alone, so without
* it every finger of a device would share one draw with the spread of a single finger.

* COMPLEMENTS
XMi4p b4n b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; drives 16 switch gates
XMi4n b4n b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMi3p b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMi3n b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMi2p b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMi2n b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMi1p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMi1n b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMi0p b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMi0n b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* STEERING SPLITTER
XMs4p outp b4 com vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16 ; lvt against the regular dump, every conducting switch carries one 32nd of the steered current
XMs4n outn b4n com vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
XMs3p outp b3 com vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XMs3n outn b3n com vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
XMs2p outp b2 com vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XMs2n outn b2n com vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
XMs1p outp b1 com vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XMs1n outn b1n com vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
XMs0p outp b0 com vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMs0n outn b0n com vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMsc outn vdd com vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; fixed 32nd on outn puts zero offset at code 16

* DUMP AND SINK
XMd vdd vdd com vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32 ; takes a share that grows with temperature and at slow process, where the latch gain is lowest
XMc com vbn mid vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=1 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 m=5 mult=5 ; scaled with the sink, so it still holds the sink near 60 mV drain, where tail_unit.csv (vd=0.05) falls from 21 uA at -40 C to 15 uA at ss_100C like the latch gain
XMu mid vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=13 mult=13 ; 13 units set a step near 3.3 mV, so that 15 steps cover 4 sigma of the raw offset at the slicer input (bench/offset.sp); simulated on bench/slicer_threshold.sp
.ends trim_dac
