.subckt ctle inp inn cal calb outp outn vdd vss vbn
* SPLIT TAILS
XMta ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=30 mult=30 ; 1.42 mA a side at 0.41 V drain (tail_unit.csv), 3 mA in all
XMtb tb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=30 mult=30

* TAIL STEERING
XMsa sa calb ta vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 ; 35 mV drop, leaves the tail 0.29 V at ss_m40C
XMsb sb calb tb vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1
XMka ka cal ta vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 ; same drop as the signal side
XMkb kb cal tb vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1

* SIGNAL PAIR AND DEGENERATION
XMinp da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=1 ad=29 as=29 pd=200.58 ps=200.58 m=1 ; lvt keeps tail headroom at the 1.14 V input common mode of ss_m40C, gm 21 mS (gm/ID 15) at tt
XMinn db inn sb vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=1 ad=29 as=29 pd=200.58 ps=200.58 m=1
XRs sa sb vss sky130_fd_pr__res_high_po w=1.41 l=0.5 m=1 ; 393 ohm at tt, 1 + gm Rs/2 about 5, 10 dB of peaking after the output pole
XCs sa sb sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, zero near 0.5 GHz, flattest channel plus ctle that keeps h1 positive at tt and ff

* CASCODE SWITCHES
* Both pair nodes float while cal is high, so the pad swing reaches the outputs only through off-state capacitance.
XMca outn calb da vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 ; cuts the pair's Cgd path to the outputs during cal
XMcb outp calb db vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1

* CALIBRATION PAIR
XMcala outn vcm ka vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 ; output common mode within 10 mV of normal operation at every corner
XMcalb outp vcm kb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1
XRcmp inp vcm vss sky130_fd_pr__res_high_po w=0.35 l=20 m=1 ; 21 kohm, pad common mode without loading the termination
XRcmn inn vcm vss sky130_fd_pr__res_high_po w=0.35 l=20 m=1
XCcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, 8 ns filter on the calibration gates

* LOADS
XRlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.2 m=1 ; 280 ohm, output common mode 1.40 V at tt
XRln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.2 m=1

* WIRE LOADS
Cest_outp outp vss 10f ; wire estimate
Cest_outn outn vss 10f ; wire estimate
Cest_sa sa vss 5f ; wire estimate
Cest_sb sb vss 5f ; wire estimate
Cest_da da vss 4f ; wire estimate
Cest_db db vss 4f ; wire estimate
Cest_ta ta vss 3f ; wire estimate
Cest_tb tb vss 3f ; wire estimate
Cest_vcm vcm vss 2f ; wire estimate
.ends ctle
