* SUPPLIES AND BIAS
* vbn comes from the bias block, as in the lane, so that its filter takes the units' kicks.
Vdd vdd 0 {vdd}
Vpi vdd_pi 0 {vdd}
Vss vss 0 0
Iref vdd iref 50u
Xbias iref vdd vss vbn bias

* CLOCK PATH
Xclk ckip ckin ckqp ckqn quad_clock
Xbufi ckip ckin ip in vdd vss vbn clkbuf
Xbufq ckqp ckqn qp qn vdd vss vbn clkbuf
Xpi ip in qp qn c6 c5 c4 c3 c2 c1 c0 dck outp outn vdd_pi vss vbn pi
Xc2c outp outn tge tgeb tgo tgob dck dckb vdd vss vbn clk2cmos
Xdiv dck dckb div divb vdd vss div2
Cdck dck vss 60f
Cdckb dckb vss 60f

* CODE DRIVERS
* Each source holds code 0 until the deck's code schedule rewrites it.
Vs6 s6 vss PWL(0 {vdd} 1n {vdd})
Vs5 s5 vss PWL(0 {vdd} 1n {vdd})
Vs4 s4 vss PWL(0 {vdd} 1n {vdd})
Vs3 s3 vss PWL(0 {vdd} 1n {vdd})
Vs2 s2 vss PWL(0 {vdd} 1n {vdd})
Vs1 s1 vss PWL(0 {vdd} 1n {vdd})
Vs0 s0 vss PWL(0 {vdd} 1n {vdd})
Xd6 s6 c6 vdd vss pi_code
Xd5 s5 c5 vdd vss pi_code
Xd4 s4 c4 vdd vss pi_code
Xd3 s3 c3 vdd vss pi_code
Xd2 s2 c2 vdd vss pi_code
Xd1 s1 c1 vdd vss pi_code
Xd0 s0 c0 vdd vss pi_code

* HALF LOADS
* As in the clock path bench: six TGs, the slicer output equalizers on tgb and the ck2cml switch gates.
.subckt halfload tg tgb sig hold cml vdd vss
XMtgn sig tg hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6
XMtgp sig tgb hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
XMeq cml tgb cml vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
Chold hold vss 120f
Cck2cml_a tg vss 10f
Cck2cml_ab tgb vss 10f
.ends halfload

Vsig sig vss 1.45
Vcml cml vss 1.6
Xlde tge tgeb sig hold_e cml vdd vss halfload
Xldo tgo tgob sig hold_o cml vdd vss halfload
