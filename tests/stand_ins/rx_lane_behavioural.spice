* BEHAVIOURAL HALF
.subckt standin_half inp inn tg tgb sp sn qp qn ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0 hb4 hb3 hb2 hb1 hb0 vdd vddl vss
.param offset_a=4.5m offset_b=-3m trim_step=2m h1_step=4m
rload vddl vss 324 ; 10 mW
bcodea codea vss V = 16*u(v(ta4)-0.9) + 8*u(v(ta3)-0.9) + 4*u(v(ta2)-0.9) + 2*u(v(ta1)-0.9) + u(v(ta0)-0.9)
bcodeb codeb vss V = 16*u(v(tb4)-0.9) + 8*u(v(tb3)-0.9) + 4*u(v(tb2)-0.9) + 2*u(v(tb1)-0.9) + u(v(tb0)-0.9)
bcodeh codeh vss V = 16*u(v(hb4)-0.9) + 8*u(v(hb3)-0.9) + 4*u(v(hb2)-0.9) + 2*u(v(hb1)-0.9) + u(v(hb0)-0.9)

* latch CML clock, an RC behind the TG clock
* Delays here are RC because a lossless T line driven by a B source stalls the time step.
bckp ckp_raw vss V = v(vdd) - 0.2 - 0.2*tanh(10*(v(tg) - 0.9))
bckn ckn_raw vss V = v(vdd) - 0.2 + 0.2*tanh(10*(v(tg) - 0.9))
rckp ckp_raw ckp 100
cckp ckp vss 0.25p
rckn ckn_raw ckn 100
cckn ckn vss 0.25p

* sample and hold
bdiff diff vss V = v(inp) - v(inn)
shold diff held tg vss track
chold held vss 20f
.model track sw(vt=0.9 vh=0.05 ron=100 roff=1e12)

* unrolled slicers and select
bsel sel vss V = 0.5*(1 + tanh(20*(v(sp) - v(sn))))
bthra thra vss V = offset_a + (v(codea) - 16)*trim_step + v(codeh)*h1_step
bthrb thrb vss V = offset_b + (v(codeb) - 16)*trim_step - v(codeh)*h1_step
bdec dec vss V = tanh(2000*(v(held) - v(thrb) - (v(thra) - v(thrb))*v(sel)))

* retiming latch, transparent while the slicers hold
sretime dec dech tgb vss track
cretime dech vss 10f
bqp qp vss V = v(vddl) - 0.2 + 0.2*v(dech)
bqn qn vss V = v(vddl) - 0.2 - 0.2*v(dech)
.ends standin_half

* BEHAVIOURAL SERIALISER
.subckt standin_deser de do dck dckb d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk187 clk94 vdd vss
abridge [de do dck] [ded dod dckd] logic_in
ainv dckd dckdb invert
* sampler clock nets named as in the deserialiser: even bits on the dck rise, odd bits on the dckb rise
rcka dck cka 1
rckb dckb ckb 1

* shift registers, even on the rising edge and odd on the falling edge
ae1 ded dckd NULL NULL e1 NULL flop
ae2 e1 dckd NULL NULL e2 NULL flop
ae3 e2 dckd NULL NULL e3 NULL flop
ae4 e3 dckd NULL NULL e4 NULL flop
ae5 e4 dckd NULL NULL e5 NULL flop
ae6 e5 dckd NULL NULL e6 NULL flop
ae7 e6 dckd NULL NULL e7 NULL flop
ae8 e7 dckd NULL NULL e8 NULL flop
ao1 dod dckdb NULL NULL o1 NULL flop
ao2 o1 dckdb NULL NULL o2 NULL flop
ao3 o2 dckdb NULL NULL o3 NULL flop
ao4 o3 dckdb NULL NULL o4 NULL flop
ao5 o4 dckdb NULL NULL o5 NULL flop
ao6 o5 dckdb NULL NULL o6 NULL flop
ao7 o6 dckdb NULL NULL o7 NULL flop
ao8 o7 dckdb NULL NULL o8 NULL flop

* word load, late on a falling edge so that it sees the odd bit just shifted in
adiv dckdb load word_clock
adiv2 load half load_half
awe8 e8 load NULL NULL w0 NULL flop
awo8 o8 load NULL NULL w1 NULL flop
awe7 e7 load NULL NULL w2 NULL flop
awo7 o7 load NULL NULL w3 NULL flop
awe6 e6 load NULL NULL w4 NULL flop
awo6 o6 load NULL NULL w5 NULL flop
awe5 e5 load NULL NULL w6 NULL flop
awo5 o5 load NULL NULL w7 NULL flop
awe4 e4 load NULL NULL w8 NULL flop
awo4 o4 load NULL NULL w9 NULL flop
awe3 e3 load NULL NULL w10 NULL flop
awo3 o3 load NULL NULL w11 NULL flop
awe2 e2 load NULL NULL w12 NULL flop
awo2 o2 load NULL NULL w13 NULL flop
awe1 e1 load NULL NULL w14 NULL flop
awo1 o1 load NULL NULL w15 NULL flop
ainvl load loadb invert
aout [w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 loadb half]
+ [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk187 clk94] logic_out

.model logic_in adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model word_clock d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=50p fall_delay=50p)
.model load_half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)
.ends standin_deser

* BEHAVIOURAL PHASE INTERPOLATOR
* The output crossing moves by code/128 of a period from the I clock's towards the Q clock's, through
* cos and sin weights of the two buffered clocks.
.subckt standin_pi ip in qp qn c6 c5 c4 c3 c2 c1 c0 outp outn vdd vss
bcode code vss V = 64*u(v(c6)-0.9) + 32*u(v(c5)-0.9) + 16*u(v(c4)-0.9) + 8*u(v(c3)-0.9) + 4*u(v(c2)-0.9)
+ + 2*u(v(c1)-0.9) + u(v(c0)-0.9)
bmix mix vss V = cos(v(code)*pi/64)*(v(ip) - v(in)) + sin(v(code)*pi/64)*(v(qp) - v(qn))
boutp outp_raw vss V = v(vdd) - 0.2 + 0.2*tanh(20*v(mix))
boutn outn_raw vss V = v(vdd) - 0.2 - 0.2*tanh(20*v(mix))
routp outp_raw outp 100
coutp outp vss 0.1p
routn outn_raw outn 100
coutn outn vss 0.1p
rload vdd vss 270 ; 12 mW
.ends standin_pi

* BEHAVIOURAL LANE
.subckt rx_lane padp padn ckip ckin ckqp ckqn iref trim_ea4 trim_ea3 trim_ea2 trim_ea1 trim_ea0 trim_eb4 trim_eb3 trim_eb2 trim_eb1 trim_eb0
+ trim_oa4 trim_oa3 trim_oa2 trim_oa1 trim_oa0 trim_ob4 trim_ob3 trim_ob2 trim_ob1 trim_ob0
+ h1_e4 h1_e3 h1_e2 h1_e1 h1_e0 h1_o4 h1_o3 h1_o2 h1_o1 h1_o0 cal force_en_e force_val_e force_en_o force_val_o
+ shift6 shift5 shift4 shift3 shift2 shift1 shift0 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk187 clk94 vdd vddl vss

* termination
rtermp padp ct 50
rtermn padn ct 50
rtop vdd ct 1.2k
rbottom ct vss 2.4k
ctap ct vss 10p
riref iref vbn 16.8k
rvbn vbn vss 1

* supply load, 38 mW on vdd; the halves and the phase interpolator carry their own
rload vdd vss 85.26

* peaking filter
bpad x vss V = v(padp) - v(padn)
chp x h 1p
rhp h vss 200
bpeak y vss V = 0.6*v(x) + 1.4*v(h)
rpole y ylp 100
cpole ylp vss 0.6p

* common threshold shift, 6 mV a code, 64 is zero
bshift shiftcode vss V = 64*u(v(shift6)-0.9) + 32*u(v(shift5)-0.9) + 16*u(v(shift4)-0.9) + 8*u(v(shift3)-0.9)
+ + 4*u(v(shift2)-0.9) + 2*u(v(shift1)-0.9) + u(v(shift0)-0.9) - 64
bslp slp vss V = 1.4 + 0.5*v(ylp) - 3m*v(shiftcode)
bsln sln vss V = 1.4 - 0.5*v(ylp) + 3m*v(shiftcode)

* clock path
bcip cip_raw vss V = v(vdd) - 0.2 + 0.2*tanh(20*(v(ckip) - v(ckin)))
bcin cin_raw vss V = v(vdd) - 0.2 - 0.2*tanh(20*(v(ckip) - v(ckin)))
bcqp cqp_raw vss V = v(vdd) - 0.2 + 0.2*tanh(20*(v(ckqp) - v(ckqn)))
bcqn cqn_raw vss V = v(vdd) - 0.2 - 0.2*tanh(20*(v(ckqp) - v(ckqn)))
rcip cip_raw cip 100
ccip cip vss 1.2p
rcin cin_raw cin 100
ccin cin vss 1.2p
rcqp cqp_raw cqp 100
ccqp cqp vss 1.2p
rcqn cqn_raw cqn 100
ccqn cqn vss 1.2p
xpi cip cin cqp cqn ph6 ph5 ph4 ph3 ph2 ph1 ph0 ck2p ck2n vdd vss standin_pi
btge tge_raw vss V = 0.5*v(vdd)*(1 - tanh(40*(v(ck2p) - v(ck2n) + 0.02)))
btgo tgo_raw vss V = 0.5*v(vdd)*(1 + tanh(40*(v(ck2p) - v(ck2n) - 0.02)))
bdck dck_raw vss V = 0.5*v(vdd)*(1 + tanh(40*(v(ck2p) - v(ck2n))))
rtge tge_raw tge 100
ctge tge vss 0.1p
rtgo tgo_raw tgo 100
ctgo tgo vss 0.1p
rdck dck_raw dck 100
cdck dck vss 0.1p
btgeb tgeb vss V = v(vdd) - v(tge)
btgob tgob vss V = v(vdd) - v(tgo)
bdckb dckb vss V = v(vdd) - v(dck)

* halves
xeven slp sln tge tgeb qop qon qep qen trim_ea4 trim_ea3 trim_ea2 trim_ea1 trim_ea0 trim_eb4 trim_eb3 trim_eb2 trim_eb1 trim_eb0
+ h1_e4 h1_e3 h1_e2 h1_e1 h1_e0 vdd vddl vss standin_half
xodd slp sln tgo tgob qep qen qop qon trim_oa4 trim_oa3 trim_oa2 trim_oa1 trim_oa0 trim_ob4 trim_ob3 trim_ob2 trim_ob1 trim_ob0
+ h1_o4 h1_o3 h1_o2 h1_o1 h1_o0 vdd vddl vss standin_half

* CML to CMOS, with a slow RC so that the data changes well after dck
bc2ce date_raw vss V = 0.5*v(vdd)*(1 + tanh(20*(v(qep) - v(qen))))
bc2co dato_raw vss V = 0.5*v(vdd)*(1 + tanh(20*(v(qop) - v(qon))))
rdate date_raw date 100
cdate date vss 2p
rdato dato_raw dato 100
cdato dato vss 2p

xdeser date dato dck dckb dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ clk187 clk94 vdd vss standin_deser
.ends rx_lane
