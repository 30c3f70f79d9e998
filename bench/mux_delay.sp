mux_delay: sel_mux data and select delay into a retiming latch input

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vdd vbn 50u
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* CML SOURCES
.param rs=500 hi={vdd} lo={vdd-0.4} tr=30p
Vap sap 0 PWL(0 {lo} 1n {lo} {1n+tr} {hi} 2n {hi} {2n+tr} {lo})
Van san 0 PWL(0 {hi} 1n {hi} {1n+tr} {lo} 2n {lo} {2n+tr} {hi})
Vbp sbp 0 PWL(0 {hi} 6n {hi} {6n+tr} {lo} 7n {lo} {7n+tr} {hi})
Vbn sbn 0 PWL(0 {lo} 6n {lo} {6n+tr} {hi} 7n {hi} {7n+tr} {lo})
Vsp ssp 0 PWL(0 {hi} 3n {hi} {3n+tr} {lo} 4n {lo} {4n+tr} {hi} 5n {hi} {5n+tr} {lo})
Vsn ssn 0 PWL(0 {lo} 3n {lo} {3n+tr} {hi} 4n {hi} {4n+tr} {lo} 5n {lo} {5n+tr} {hi})
Rap sap ap {rs}
Ran san an {rs}
Rbp sbp bp {rs}
Rbn sbn bn {rs}
Rsp ssp sp {rs}
Rsn ssn sn {rs}

* MUX INTO A TRANSPARENT RETIMING LATCH
* the TG is held on and ck2cml holds the latch in track, as while its slicers hold
Xmux ap an bp bn sp sn yp yn vddl 0 vbn sel_mux
Xck vdd 0 ckp ckn vdd 0 vbn ck2cml
Vtg tg 0 {vdd}
Vtgb tgb 0 0
Xret yp yn ckp ckn tg tgb qp qn vddl 0 vbn latch
Cqp qp 0 10f
Cqn qn 0 10f

.control
tran 1p 8n
let va = v(ap)-v(an)
let vb = v(bp)-v(bn)
let vs = v(sp)-v(sn)
let vy = v(yp)-v(yn)
meas tran da_r trig va val=0 rise=1 targ vy val=0 rise=1
meas tran da_f trig va val=0 fall=1 targ vy val=0 fall=1
meas tran db_f trig vb val=0 fall=1 targ vy val=0 fall=3
meas tran db_r trig vb val=0 rise=1 targ vy val=0 rise=4
meas tran ds_b trig vs val=0 fall=1 targ vy val=0 rise=2
meas tran ds_a trig vs val=0 rise=1 targ vy val=0 fall=2
meas tran ds_b2 trig vs val=0 fall=2 targ vy val=0 rise=3
meas tran yhi max vy from=1.5n to=2n
let data_ps = 1e12*max(max(da_r, da_f), max(db_r, db_f))
let select_ps = 1e12*max(max(ds_a, ds_b), ds_b2)
let swing_mv = 1e3*yhi
print data_ps select_ps swing_mv
.endc
.end
