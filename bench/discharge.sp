Discharge pair currents of the latch at CML levels
.param T=666.667p UI=333.333p t0=1n tedge=40p gap=25p vcm=1.45

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vdd vbn 50u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* TG CLOCK, FALLS CENTRED ON t0 + 2k UI
Vtg tgs 0 PULSE({vdd} 0 {t0-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgb tgbs 0 PULSE(0 {vdd} {t0-tedge/2} {tedge} {tedge} {UI+gap} {T})
Rtg tgs tg 50
Rtgb tgbs tgb 50
Ctg tg 0 60f
Ctgb tgb 0 60f

* DATA, SIGN FLIPS EVERY PERIOD HALFWAY THROUGH TRACKING
Vdp dps 0 PULSE({vcm+0.05} {vcm-0.05} {t0-T/4} 40p 40p {T-40p} {2*T})
Vdn dns 0 PULSE({vcm-0.05} {vcm+0.05} {t0-T/4} 40p 40p {T-40p} {2*T})
Rdp dps dp 200
Rdn dns dn 200

* LATCH UNDER TEST WITH ITS CLOCK, TWO MORE LATCHES ON THE CLOCK AND A MUX INPUT AS LOAD
xck tg tgb ckp ckn vdd 0 vbn ck2cml
xl dp dn ckp ckn tg tgb qp qn vddl 0 vbn latch
xl2 dp dn ckp ckn tg tgb l2p l2n vddl 0 vbn latch
xl3 dp dn ckp ckn tg tgb l3p l3n vddl 0 vbn latch
xmux qp qn l2p l2n vdd 0 yp yn vddl 0 vbn sel_mux
Cckp ckp 0 15f
Cckn ckn 0 15f

.control
save all @m.xl.xmdis1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl.xmdis2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl.xmdt.msky130_fd_pr__nfet_01v8[id]
tran 1p 2.7n
let dck=v(ckp)-v(ckn)
let dq=v(qp)-v(qn)

* two holds in a row with opposite decisions, each read 250 ps after the latch edge
meas tran te1 when dck=0 rise=2
meas tran te2 when dck=0 rise=3
let ta=te1+250p
let tb=te2+250p
meas tran dqa find dq at=$&ta
meas tran dqb find dq at=$&tb
meas tran i1a find @m.xl.xmdis1.msky130_fd_pr__nfet_01v8_lvt[id] at=$&ta
meas tran i2a find @m.xl.xmdis2.msky130_fd_pr__nfet_01v8_lvt[id] at=$&ta
meas tran i1b find @m.xl.xmdis1.msky130_fd_pr__nfet_01v8_lvt[id] at=$&tb
meas tran i2b find @m.xl.xmdis2.msky130_fd_pr__nfet_01v8_lvt[id] at=$&tb
meas tran itail avg @m.xl.xmdt.msky130_fd_pr__nfet_01v8[id] from=$&te1 to=$&te2

* XMdis1 sits under qp with its gate on qn, XMdis2 under qn with its gate on qp
if dqa gt 0
  let dis1_qp_high_ua=i1a*1e6
  let dis1_qp_low_ua=i1b*1e6
  let dis2_qn_low_ua=i2a*1e6
  let dis2_qn_high_ua=i2b*1e6
else
  let dis1_qp_high_ua=i1b*1e6
  let dis1_qp_low_ua=i1a*1e6
  let dis2_qn_low_ua=i2b*1e6
  let dis2_qn_high_ua=i2a*1e6
end
let share1=dis1_qp_high_ua/dis1_qp_low_ua
let share2=dis2_qn_high_ua/dis2_qn_low_ua
let off_share_pct=100*max(share1,share2)
let pair_hold_ua=abs(i1a+i2a)*1e6
let pair_avg_ua=itail*1e6
let vtemp=v(vdd)
let pair_mw=pair_avg_ua*1e-3*vtemp[0]
echo "dis1_qp_high_ua = $&dis1_qp_high_ua"
echo "dis1_qp_low_ua = $&dis1_qp_low_ua"
echo "dis2_qn_high_ua = $&dis2_qn_high_ua"
echo "dis2_qn_low_ua = $&dis2_qn_low_ua"
echo "off_share_pct = $&off_share_pct"
echo "pair_hold_ua = $&pair_hold_ua"
echo "pair_avg_ua = $&pair_avg_ua"
echo "pair_mw = $&pair_mw"
.endc
.end
