.subckt shift_dac b6 b5 b4 b3 b2 b1 b0 outp outn vdd vss vbn
* Devices with m above 1 repeat it as mult. The kit divides a device's mismatch by mult alone, so without
* it every finger of a device would share one draw with the spread of a single finger.

* COMPLEMENTS
XMi6p b6n b6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; static code lines, settled within a few ns of a change
XMi6n b6n b6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMi5p b5n b5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMi5n b5n b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMi4p b4n b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMi4n b4n b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMi3p b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMi3n b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMi2p b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMi2n b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMi1p b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMi1n b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMi0p b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMi0n b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* ZERO DETECT
* Code 64 cuts the gate line's reference and opens the sink's outp switch as well, so that neither output
* sees the sink bank in service.
XMz5p stack5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; static, six in series still settle in a few ns
XMz4p stack4 b4 stack5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMz3p stack3 b3 stack4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMz2p stack2 b2 stack3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMz1p stack1 b1 stack2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMz0p zero b0 stack1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMz5n zero b5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMz4n zero b4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMz3n zero b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMz2n zero b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMz1n zero b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMz0n zero b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMup1p upmid b6n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMup2p up zero upmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMup1n up b6n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMup2n up zero vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMact1p active b6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMact2p active zero vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMact1n active b6 actmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMact2n actmid zero vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMidlep idle active vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMidlen idle active vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* UNIT GATE LINE
* The banks' gates hang on their own line, so that a code change never kicks vbn, which every tail shares.
* At code 64 the reference is cut and the line pulled to vss, so no unit conducts.
XMref refd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 ; four lane units, 200 uA
XMrefsw feed active refd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMfeed feed feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4 ; lvt keeps the reference 0.7 V of drain at ss_m40C_1v71, where a regular PMOS left it in triode
XMfeedout unit feed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
XMdiode unit unit vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 mult=20 ; 20 bank units share 200 uA, 10 uA a unit, which keeps the first step at ss_100C_1v71 under 8 mV
XMoff unit idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* MAGNITUDE
* Bit k of |code - 64| is bk above code 64 and its complement below, where the extra unit adds the one.
XMm5a mag5 b6 b5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 ; static mux, only gates hang on it
XMm5b mag5 b6n b5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm5c mag5 b6n b5n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm5d mag5 b6 b5n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm5p mag5n mag5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm5n mag5n mag5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm4a mag4 b6 b4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm4b mag4 b6n b4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm4c mag4 b6n b4n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm4d mag4 b6 b4n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm4p mag4n mag4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm4n mag4n mag4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm3a mag3 b6 b3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm3b mag3 b6n b3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm3c mag3 b6n b3n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm3d mag3 b6 b3n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm3p mag3n mag3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm3n mag3n mag3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm2a mag2 b6 b2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm2b mag2 b6n b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm2c mag2 b6n b2n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm2d mag2 b6 b2n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm2p mag2n mag2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm2n mag2n mag2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm1a mag1 b6 b1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm1b mag1 b6n b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm1c mag1 b6n b1n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm1d mag1 b6 b1n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm1p mag1n mag1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm1n mag1n mag1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm0a mag0 b6 b0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm0b mag0 b6n b0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm0c mag0 b6n b0n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMm0d mag0 b6 b0n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm0p mag0n mag0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMm0n mag0n mag0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* BIT GATES
* A bit's units take the gate line or sit with their gates at vss. Their sources stay at vss, so an unused
* unit is fully off and no node floats.
XMg5n unit mag5 gate5 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 ; lvt passes the 0.85 V line at ss_m40C_1v71, width follows the bit's gate area
XMg5d gate5 mag5n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMg4n unit mag4 gate4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMg4d gate4 mag4n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMg3n unit mag3 gate3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMg3d gate3 mag3n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMg2n unit mag2 gate2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMg2d gate2 mag2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMg1n unit mag1 gate1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMg1d gate1 mag1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMg0n unit mag0 gate0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMg0d gate0 mag0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMgxn unit b6n gatex vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMgxd gatex b6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* CURRENT BANKS
* Each bank carries |code - 64| units.
XMsink5 sink gate5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32 ; 10 uA a code, 5 to 7.5 mV at the slicer input; l=2 keeps the unit within 2% from 0.4 to 1.0 V drain, so sink and copy agree
XMsink4 sink gate4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XMsink3 sink gate3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
XMsink2 sink gate2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMsink1 sink gate1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMsink0 sink gate0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMsinkx sink gatex vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMcopy5 copy gate5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32 ; same units as the sink bank
XMcopy4 copy gate4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
XMcopy3 copy gate3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
XMcopy2 copy gate2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMcopy1 copy gate1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMcopy0 copy gate0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMcopyx copy gatex vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMlevel5 level gate5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 ; a quarter of the copy bank in the same units
XMlevel4 level gate4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XMlevel3 level gate3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMlevel2 level gate2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMlevel1 level gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 ; narrow units stand in for quarter units on the two lowest bits
XMlevel0 level gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMlevelx level gatex vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* STEERING
* Above code 64 the sink pulls outp down and the sources push outn up, below it the reverse.
* At code 64 every switch on an output side is open and the sink, copy and level nodes are tied to a rail.
* Left to leakage, these nodes follow the output swing through devices at the edge of conduction, which slows
* every transient of the front end.
XMsink_p outp up sink vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 ; lvt with its gate at vdd leaves the units 0.7 V of drain at ss_m40C_1v71 full scale, about 6 fF on the output
XMsink_n outn b6n sink vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
XMcopy_n gate_n b6 copy vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1 ; under 0.1 V at ss_m40C_1v71 full scale, where the gate node sits near 0.7 V
XMcopy_p gate_p b6n copy vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
XMlevel_n follow_n up level vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; carries a quarter of the copy current
XMlevel_p follow_p b6n level vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMsink_off sink idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; holds the node against switch leakage only, near where it floated before
XMcopy_off copy active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; at the gate node's level, so closing a copy switch shares no charge with it
XMlevel_off level idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; minimum size, holds the node against leakage only

* SOURCES
* The sources run in triode (0.2 V across them at full scale, ss_m40C_1v71), so each output source copies a
* replica whose drain is held at the output's own voltage. The level device drops the output by one
* gate-source voltage and the cascode, at the same current density, lifts the replica drain back by the same.
* The level bank's quarter is drawn from the output, so the output source has ten fingers against eight.
XMsource_n outn gate_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 m=10 mult=10 ; 0.8 mA at 0.2 V drain-source and 1.1 V gate-source at ss_m40C_1v71, about 18 fF on the output
XMreplica_n mirror_n gate_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 m=8 mult=8 ; eight fingers of the output source
XMcascode_n gate_n follow_n mirror_n vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8 ; saturated with 0.7 V to spare, keeps the level node above 0.5 V
XMfollow_n follow_n follow_n outn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2 ; a quarter of the cascode at a quarter of its current, about 5 fF on the output
XMhold_n gate_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; weak pull-up turns the sources off at code 64, under 1 uA otherwise
XMrest_n gate_n active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; firm pull-up at code 64 only, so the output swing coupled through the source does not move the gate
XMsource_p outp gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 m=10 mult=10
XMreplica_p mirror_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.35 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 m=8 mult=8
XMcascode_p gate_p follow_p mirror_p vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
XMfollow_p follow_p follow_p outp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XMhold_p gate_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMrest_p gate_p active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* WIRE LOADS
Cest_sink sink vss 4f ; wire estimate
Cest_zero zero vss 1f ; wire estimate
Cest_up up vss 1f ; wire estimate
Cest_unit unit vss 10f ; wire estimate
Cest_gate5 gate5 vss 5f ; wire estimate
Cest_gate4 gate4 vss 5f ; wire estimate
Cest_gate3 gate3 vss 5f ; wire estimate
Cest_gate2 gate2 vss 3f ; wire estimate
Cest_gate1 gate1 vss 3f ; wire estimate
Cest_gate0 gate0 vss 3f ; wire estimate
Cest_gatex gatex vss 3f ; wire estimate
Cest_feed feed vss 2f ; wire estimate
Cest_copy copy vss 4f ; wire estimate
Cest_level level vss 3f ; wire estimate
Cest_gate_n gate_n vss 5f ; wire estimate
Cest_gate_p gate_p vss 5f ; wire estimate
Cest_mirror_n mirror_n vss 2f ; wire estimate
Cest_mirror_p mirror_p vss 2f ; wire estimate
Cest_follow_n follow_n vss 2f ; wire estimate
Cest_follow_p follow_p vss 2f ; wire estimate
.ends shift_dac
