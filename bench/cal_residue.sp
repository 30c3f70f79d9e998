ctle calibration residue with PRBS7 on the pads

.param rsrc=50 cpad=200f

.subckt slicer_load in vdd vss
XMtgn in vdd gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMtgp in vss gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMpair drain gate tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
Vtail tail vss 0.8
Vdrain drain vss {vdd-0.2}
Cest_in in vss 20f ; wire estimate
.ends slicer_load

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vcal cal 0 {vdd}
Vcalb calb 0 0

* FAR END, PRBS7 FROM SEED 0x7F, 800 MVPPD INTO A MATCHED LOAD, 40 PS EDGES
Vsp srcp 0 PWL(0.00p 0 2000.00p 0 2040.00p -0.4 4000.00p -0.4 4040.00p 0.4 4333.33p 0.4 4373.33p -0.4
+ 6000.00p -0.4 6040.00p 0.4 6666.67p 0.4 6706.67p -0.4 8000.00p -0.4 8040.00p 0.4
+ 8333.33p 0.4 8373.33p -0.4 8666.67p -0.4 8706.67p 0.4 9000.00p 0.4 9040.00p -0.4
+ 10000.00p -0.4 10040.00p 0.4 11333.33p 0.4 11373.33p -0.4 12000.00p -0.4 12040.00p 0.4
+ 12333.33p 0.4 12373.33p -0.4 13333.33p -0.4 13373.33p 0.4 13666.67p 0.4 13706.67p -0.4
+ 14000.00p -0.4 14040.00p 0.4 14666.67p 0.4 14706.67p -0.4 15333.33p -0.4 15373.33p 0.4
+ 16333.33p 0.4 16373.33p -0.4 16666.67p -0.4 16706.67p 0.4 17000.00p 0.4 17040.00p -0.4
+ 17333.33p -0.4 17373.33p 0.4 17666.67p 0.4 17706.67p -0.4 18333.33p -0.4 18373.33p 0.4
+ 20000.00p 0.4 20040.00p -0.4 20333.33p -0.4 20373.33p 0.4 20666.67p 0.4 20706.67p -0.4
+ 22000.00p -0.4 22040.00p 0.4 23000.00p 0.4 23040.00p -0.4 24000.00p -0.4 24040.00p 0.4
+ 24333.33p 0.4 24373.33p -0.4 25000.00p -0.4 25040.00p 0.4 25333.33p 0.4 25373.33p -0.4
+ 26000.00p -0.4 26040.00p 0.4 26666.67p 0.4 26706.67p -0.4 27000.00p -0.4 27040.00p 0.4
+ 27666.67p 0.4 27706.67p -0.4 28000.00p -0.4 28040.00p 0.4 28333.33p 0.4 28373.33p -0.4
+ 28666.67p -0.4 28706.67p 0.4 29333.33p 0.4 29373.33p -0.4 29666.67p -0.4 29706.67p 0.4
+ 31000.00p 0.4 31040.00p -0.4 31333.33p -0.4 31373.33p 0.4 32000.00p 0.4 32040.00p -0.4
+ 33000.00p -0.4 33040.00p 0.4 33666.67p 0.4 33706.67p -0.4 34000.00p -0.4 34040.00p 0.4
+ 34333.33p 0.4 34373.33p -0.4 35000.00p -0.4 35040.00p 0.4 35333.33p 0.4 35373.33p -0.4
+ 35666.67p -0.4 35706.67p 0.4 36666.67p 0.4 36706.67p -0.4 37000.00p -0.4 37040.00p 0.4
+ 38000.00p 0.4 38040.00p -0.4 38666.67p -0.4 38706.67p 0.4 39333.33p 0.4 39373.33p -0.4
+ 40000.00p -0.4 40040.00p 0.4 40333.33p 0.4 40373.33p -0.4 40666.67p -0.4 40706.67p 0.4
+ 41000.00p 0.4 41040.00p -0.4 41333.33p -0.4 41373.33p 0.4 41666.67p 0.4 41706.67p -0.4
+ 42000.00p -0.4 42040.00p 0.4 44333.33p 0.4)
Vsn srcn 0 PWL(0.00p -0 2000.00p -0 2040.00p 0.4 4000.00p 0.4 4040.00p -0.4 4333.33p -0.4 4373.33p 0.4
+ 6000.00p 0.4 6040.00p -0.4 6666.67p -0.4 6706.67p 0.4 8000.00p 0.4 8040.00p -0.4
+ 8333.33p -0.4 8373.33p 0.4 8666.67p 0.4 8706.67p -0.4 9000.00p -0.4 9040.00p 0.4
+ 10000.00p 0.4 10040.00p -0.4 11333.33p -0.4 11373.33p 0.4 12000.00p 0.4 12040.00p -0.4
+ 12333.33p -0.4 12373.33p 0.4 13333.33p 0.4 13373.33p -0.4 13666.67p -0.4 13706.67p 0.4
+ 14000.00p 0.4 14040.00p -0.4 14666.67p -0.4 14706.67p 0.4 15333.33p 0.4 15373.33p -0.4
+ 16333.33p -0.4 16373.33p 0.4 16666.67p 0.4 16706.67p -0.4 17000.00p -0.4 17040.00p 0.4
+ 17333.33p 0.4 17373.33p -0.4 17666.67p -0.4 17706.67p 0.4 18333.33p 0.4 18373.33p -0.4
+ 20000.00p -0.4 20040.00p 0.4 20333.33p 0.4 20373.33p -0.4 20666.67p -0.4 20706.67p 0.4
+ 22000.00p 0.4 22040.00p -0.4 23000.00p -0.4 23040.00p 0.4 24000.00p 0.4 24040.00p -0.4
+ 24333.33p -0.4 24373.33p 0.4 25000.00p 0.4 25040.00p -0.4 25333.33p -0.4 25373.33p 0.4
+ 26000.00p 0.4 26040.00p -0.4 26666.67p -0.4 26706.67p 0.4 27000.00p 0.4 27040.00p -0.4
+ 27666.67p -0.4 27706.67p 0.4 28000.00p 0.4 28040.00p -0.4 28333.33p -0.4 28373.33p 0.4
+ 28666.67p 0.4 28706.67p -0.4 29333.33p -0.4 29373.33p 0.4 29666.67p 0.4 29706.67p -0.4
+ 31000.00p -0.4 31040.00p 0.4 31333.33p 0.4 31373.33p -0.4 32000.00p -0.4 32040.00p 0.4
+ 33000.00p 0.4 33040.00p -0.4 33666.67p -0.4 33706.67p 0.4 34000.00p 0.4 34040.00p -0.4
+ 34333.33p -0.4 34373.33p 0.4 35000.00p 0.4 35040.00p -0.4 35333.33p -0.4 35373.33p 0.4
+ 35666.67p 0.4 35706.67p -0.4 36666.67p -0.4 36706.67p 0.4 37000.00p 0.4 37040.00p -0.4
+ 38000.00p -0.4 38040.00p 0.4 38666.67p 0.4 38706.67p -0.4 39333.33p -0.4 39373.33p 0.4
+ 40000.00p 0.4 40040.00p -0.4 40333.33p -0.4 40373.33p 0.4 40666.67p 0.4 40706.67p -0.4
+ 41000.00p -0.4 41040.00p 0.4 41333.33p 0.4 41373.33p -0.4 41666.67p -0.4 41706.67p 0.4
+ 42000.00p 0.4 42040.00p -0.4 44333.33p -0.4)
Rsp srcp txp {rsrc}
Rsn srcn txn {rsrc}
Ctxp txp 0 {cpad}
Ctxn txn 0 {cpad}
Cacp txp padp 100n
Cacn txn padn 100n
Cpadp padp 0 {cpad}
Cpadn padn 0 {cpad}

Xbias iref vdd 0 vbn bias
Xterm padp padn vdd 0 term
Xctle padp padn cal calb outp outn vdd 0 vbn ctle
Xloadp outp vdd 0 slicer_load
Xloadn outn vdd 0 slicer_load

* The window opens at bit 8, after the coupling capacitors have taken the first transitions, and holds 119 bits.
.control
tran 2p 44.4n 0 2p
let vdiff = v(outp) - v(outn)
meas tran out_max max vdiff from=4.67n to=44.3n
meas tran out_min min vdiff from=4.67n to=44.3n
let vpad = v(padp) - v(padn)
meas tran pad_max max vpad from=4.67n to=44.3n
let residue_mv = (out_max - out_min) * 1e3
let pad_swing_mv = pad_max * 1e3
print residue_mv
print pad_swing_mv
.endc
.end
