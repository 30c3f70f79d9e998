Latch clock-to-Q in its half, retiming D to Q and setup
.include spice/dfe_half.spice
.param T=666.667p UI=333.333p t0=1n tedge=40p gap=25p
.param vcm=1.45 vsmall=0.01 vbig=0.1 tca=16

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vdd vbn 50u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* TG CLOCKS
* tg falls centred on t0 + 2k UI and tgx on t0 + (2k+1) UI, and each rises gap after the other has fallen
Vtg tgs 0 PULSE({vdd} 0 {t0-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgb tgbs 0 PULSE(0 {vdd} {t0-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgx tgxs 0 PULSE({vdd} 0 {t0+UI-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgxb tgxbs 0 PULSE(0 {vdd} {t0+UI-tedge/2} {tedge} {tedge} {UI+gap} {T})
Rtg tgs tg 50
Rtgb tgbs tgb 50
Rtgx tgxs tgx 50
Rtgxb tgxbs tgxb 50
Ctg tg 0 60f
Ctgb tgb 0 60f
Ctgx tgx 0 60f
Ctgxb tgxb 0 60f

* CODES, SELECT AND FORCE
Vhi hi 0 {vdd}
Vlo lo 0 0
Vsp sps 0 {vdd}
Vsn sns 0 {vdd-0.4}
Rsp sps sp 390
Rsn sns sn 390

* SLICER INPUT
* one value a period, changing halfway through tracking: +big, -small, +big, so each measured decision follows an opposite one
Vap aps 0 PWL(0 {vcm+vbig/2} {t0+T/4} {vcm+vbig/2} {t0+T/4+40p} {vcm-vsmall/2} {t0+5*T/4} {vcm-vsmall/2}
+ {t0+5*T/4+40p} {vcm+vbig/2})
Van ans 0 PWL(0 {vcm-vbig/2} {t0+T/4} {vcm-vbig/2} {t0+T/4+40p} {vcm+vsmall/2} {t0+5*T/4} {vcm+vsmall/2}
+ {t0+5*T/4+40p} {vcm-vbig/2})
Rap aps inp 200
Ran ans inn 200
Cinp inp 0 20f
Cinn inn 0 20f

* SLICER IN ITS HALF, H1 OFF
* slicer A takes the trim code that its calibration finds below, slicer B stays at zero
Vta4 ta4 0 {vdd*(floor(tca/16)-2*floor(tca/32))}
Vta3 ta3 0 {vdd*(floor(tca/8)-2*floor(tca/16))}
Vta2 ta2 0 {vdd*(floor(tca/4)-2*floor(tca/8))}
Vta1 ta1 0 {vdd*(floor(tca/2)-2*floor(tca/4))}
Vta0 ta0 0 {vdd*(tca-2*floor(tca/2))}
xh inp inn tg tgb tgx tgxb sp sn hqp hqn ta4 ta3 ta2 ta1 ta0 hi lo lo lo lo
+ lo lo lo lo lo lo lo vdd vddl 0 vbn dfe_half

* RETIMING LATCHES
* each copy sees D change a different time before its TG close (t0 + UI + 2k UI), alternating each period.
* Three copies share a ck2cml, as the three latches of a half do.
xck0 tg tgb ckp0 ckn0 vdd 0 vbn ck2cml
Cckp0 ckp0 0 15f
Cckn0 ckn0 0 15f
Vr0p r0ps 0 PULSE({vdd} {vdd-0.4} {t0+UI-(150p)-25p} 50p 50p {T-50p} {2*T})
Vr0n r0ns 0 PULSE({vdd-0.4} {vdd} {t0+UI-(150p)-25p} 50p 50p {T-50p} {2*T})
Rr0p r0ps d0p 390
Rr0n r0ns d0n 390
Cd0p d0p 0 25f
Cd0n d0n 0 25f
xret0 d0p d0n ckn0 ckp0 tgx tgxb q0p q0n vddl 0 vbn latch
xforce0 q0p q0n lo lo vdd 0 vbn cal_force
Cq0p q0p 0 30f
Cq0n q0n 0 30f
Vr1p r1ps 0 PULSE({vdd} {vdd-0.4} {t0+UI-(70p)-25p} 50p 50p {T-50p} {2*T})
Vr1n r1ns 0 PULSE({vdd-0.4} {vdd} {t0+UI-(70p)-25p} 50p 50p {T-50p} {2*T})
Rr1p r1ps d1p 390
Rr1n r1ns d1n 390
Cd1p d1p 0 25f
Cd1n d1n 0 25f
xret1 d1p d1n ckn0 ckp0 tgx tgxb q1p q1n vddl 0 vbn latch
xforce1 q1p q1n lo lo vdd 0 vbn cal_force
Cq1p q1p 0 30f
Cq1n q1n 0 30f
Vr2p r2ps 0 PULSE({vdd} {vdd-0.4} {t0+UI-(55p)-25p} 50p 50p {T-50p} {2*T})
Vr2n r2ns 0 PULSE({vdd-0.4} {vdd} {t0+UI-(55p)-25p} 50p 50p {T-50p} {2*T})
Rr2p r2ps d2p 390
Rr2n r2ns d2n 390
Cd2p d2p 0 25f
Cd2n d2n 0 25f
xret2 d2p d2n ckn0 ckp0 tgx tgxb q2p q2n vddl 0 vbn latch
xforce2 q2p q2n lo lo vdd 0 vbn cal_force
Cq2p q2p 0 30f
Cq2n q2n 0 30f
xck1 tg tgb ckp1 ckn1 vdd 0 vbn ck2cml
Cckp1 ckp1 0 15f
Cckn1 ckn1 0 15f
Vr3p r3ps 0 PULSE({vdd} {vdd-0.4} {t0+UI-(45p)-25p} 50p 50p {T-50p} {2*T})
Vr3n r3ns 0 PULSE({vdd-0.4} {vdd} {t0+UI-(45p)-25p} 50p 50p {T-50p} {2*T})
Rr3p r3ps d3p 390
Rr3n r3ns d3n 390
Cd3p d3p 0 25f
Cd3n d3n 0 25f
xret3 d3p d3n ckn1 ckp1 tgx tgxb q3p q3n vddl 0 vbn latch
xforce3 q3p q3n lo lo vdd 0 vbn cal_force
Cq3p q3p 0 30f
Cq3n q3n 0 30f
Vr4p r4ps 0 PULSE({vdd} {vdd-0.4} {t0+UI-(40p)-25p} 50p 50p {T-50p} {2*T})
Vr4n r4ns 0 PULSE({vdd-0.4} {vdd} {t0+UI-(40p)-25p} 50p 50p {T-50p} {2*T})
Rr4p r4ps d4p 390
Rr4n r4ns d4n 390
Cd4p d4p 0 25f
Cd4n d4n 0 25f
xret4 d4p d4n ckn1 ckp1 tgx tgxb q4p q4n vddl 0 vbn latch
xforce4 q4p q4n lo lo vdd 0 vbn cal_force
Cq4p q4p 0 30f
Cq4n q4n 0 30f
Vr5p r5ps 0 PULSE({vdd} {vdd-0.4} {t0+UI-(35p)-25p} 50p 50p {T-50p} {2*T})
Vr5n r5ns 0 PULSE({vdd-0.4} {vdd} {t0+UI-(35p)-25p} 50p 50p {T-50p} {2*T})
Rr5p r5ps d5p 390
Rr5n r5ns d5n 390
Cd5p d5p 0 25f
Cd5n d5n 0 25f
xret5 d5p d5n ckn1 ckp1 tgx tgxb q5p q5n vddl 0 vbn latch
xforce5 q5p q5n lo lo vdd 0 vbn cal_force
Cq5p q5p 0 30f
Cq5n q5n 0 30f
xck2 tg tgb ckp2 ckn2 vdd 0 vbn ck2cml
Cckp2 ckp2 0 15f
Cckn2 ckn2 0 15f
Vr6p r6ps 0 PULSE({vdd} {vdd-0.4} {t0+UI-(30p)-25p} 50p 50p {T-50p} {2*T})
Vr6n r6ns 0 PULSE({vdd-0.4} {vdd} {t0+UI-(30p)-25p} 50p 50p {T-50p} {2*T})
Rr6p r6ps d6p 390
Rr6n r6ns d6n 390
Cd6p d6p 0 25f
Cd6n d6n 0 25f
xret6 d6p d6n ckn2 ckp2 tgx tgxb q6p q6n vddl 0 vbn latch
xforce6 q6p q6n lo lo vdd 0 vbn cal_force
Cq6p q6p 0 30f
Cq6n q6n 0 30f
Vr7p r7ps 0 PULSE({vdd} {vdd-0.4} {t0+UI-(25p)-25p} 50p 50p {T-50p} {2*T})
Vr7n r7ns 0 PULSE({vdd-0.4} {vdd} {t0+UI-(25p)-25p} 50p 50p {T-50p} {2*T})
Rr7p r7ps d7p 390
Rr7n r7ns d7n 390
Cd7p d7p 0 25f
Cd7n d7n 0 25f
xret7 d7p d7n ckn2 ckp2 tgx tgxb q7p q7n vddl 0 vbn latch
xforce7 q7p q7n lo lo vdd 0 vbn cal_force
Cq7p q7p 0 30f
Cq7n q7n 0 30f
Vr8p r8ps 0 PULSE({vdd} {vdd-0.4} {t0+UI-(15p)-25p} 50p 50p {T-50p} {2*T})
Vr8n r8ns 0 PULSE({vdd-0.4} {vdd} {t0+UI-(15p)-25p} 50p 50p {T-50p} {2*T})
Rr8p r8ps d8p 390
Rr8n r8ns d8n 390
Cd8p d8p 0 25f
Cd8n d8n 0 25f
xret8 d8p d8n ckn2 ckp2 tgx tgxb q8p q8n vddl 0 vbn latch
xforce8 q8p q8n lo lo vdd 0 vbn cal_force
Cq8p q8p 0 30f
Cq8n q8n 0 30f

.control
* TRIM CALIBRATION
* Slicer A is trimmed as the lane's calibration does it: zero input, a successive approximation from
* the top bit that keeps a trial code when at least two of its first three decisions are ones.
alterparam vbig = 0
alterparam vsmall = 0
let code = 0
let bitval = 16
let tcal = 1n + 4*333.333e-12 + 300e-12
while bitval > 0.5
  setplot const
  let trial = code + bitval
  alterparam tca = $&trial
  reset
  tran 10p $&tcal
  let dcal = v(xh.ap) - v(xh.an)
  let ones = 0
  let k = 0
  while k < 3
    let tk = 1n + 2*k*333.333e-12 + 280e-12
    meas tran dk find dcal at=$&tk
    if dk gt 0
      let ones = ones + 1
    end
    let k = k + 1
  end
  if ones gt 1
    let const.code = const.trial
  end
  let const.bitval = const.bitval/2
end
setplot const
alterparam tca = $&code
alterparam vbig = 0.1
alterparam vsmall = 0.01
echo "trim_code = $&code"
reset
tran 1p 2.8n

* slicer clock-to-Q to half the settled swing
let dck=v(xh.ckp)-v(xh.ckn)
let da=v(xh.ap)-v(xh.an)
meas tran tbig when dck=0 rise=3
meas tran tsmall when dck=0 rise=2
let endbig=tbig+300p
let endsmall=tsmall+300p
meas tran dabig find da at=$&endbig
meas tran dasmall find da at=$&endsmall
let hbig=dabig/2
let hsmall=dasmall/2
meas tran qbig when da=$&hbig td=$&tbig rise=1
meas tran qsmall when da=$&hsmall td=$&tsmall fall=1
let tcq_ps=(qsmall-tsmall)*1e12
let tcq_100mv_ps=(qbig-tbig)*1e12
let swing_mv=abs(dasmall)*1e3
echo "tcq_ps = $&tcq_ps"
echo "tcq_100mv_ps = $&tcq_100mv_ps"
echo "swing_mv = $&swing_mv"

* retiming D to Q, and setup where D to Q grows by 10 %
* the TG close is tgx falling through vdd/2
let vtemp=v(vdd)
let halfvdd=0.5*vtemp[0]
meas tran tclose when v(tgx)=$&halfvdd fall=2
let setups=vector(9)
let delays=vector(9)
let dd=v(d0p)-v(d0n)
let dq=v(q0p)-v(q0n)
meas tran tdx when dd=0 cross=2
let tlate=tdx+400p
let setups[0]=(tclose-tdx)*1e12
meas tran dqlate find dq at=$&tlate
let dly=1e-9
if abs(dqlate) gt 0.2
  meas tran tqx when dq=0 td=$&tdx cross=1
  let dly=tqx-tdx
end
let delays[0]=dly*1e12
let tmp=dly*1e12
let tmps=(tclose-tdx)*1e12
echo "D $&tmps ps before the TG close: D to Q $&tmp ps"
let dd=v(d1p)-v(d1n)
let dq=v(q1p)-v(q1n)
meas tran tdx when dd=0 cross=2
let tlate=tdx+400p
let setups[1]=(tclose-tdx)*1e12
meas tran dqlate find dq at=$&tlate
let dly=1e-9
if abs(dqlate) gt 0.2
  meas tran tqx when dq=0 td=$&tdx cross=1
  let dly=tqx-tdx
end
let delays[1]=dly*1e12
let tmp=dly*1e12
let tmps=(tclose-tdx)*1e12
echo "D $&tmps ps before the TG close: D to Q $&tmp ps"
let dd=v(d2p)-v(d2n)
let dq=v(q2p)-v(q2n)
meas tran tdx when dd=0 cross=2
let tlate=tdx+400p
let setups[2]=(tclose-tdx)*1e12
meas tran dqlate find dq at=$&tlate
let dly=1e-9
if abs(dqlate) gt 0.2
  meas tran tqx when dq=0 td=$&tdx cross=1
  let dly=tqx-tdx
end
let delays[2]=dly*1e12
let tmp=dly*1e12
let tmps=(tclose-tdx)*1e12
echo "D $&tmps ps before the TG close: D to Q $&tmp ps"
let dd=v(d3p)-v(d3n)
let dq=v(q3p)-v(q3n)
meas tran tdx when dd=0 cross=2
let tlate=tdx+400p
let setups[3]=(tclose-tdx)*1e12
meas tran dqlate find dq at=$&tlate
let dly=1e-9
if abs(dqlate) gt 0.2
  meas tran tqx when dq=0 td=$&tdx cross=1
  let dly=tqx-tdx
end
let delays[3]=dly*1e12
let tmp=dly*1e12
let tmps=(tclose-tdx)*1e12
echo "D $&tmps ps before the TG close: D to Q $&tmp ps"
let dd=v(d4p)-v(d4n)
let dq=v(q4p)-v(q4n)
meas tran tdx when dd=0 cross=2
let tlate=tdx+400p
let setups[4]=(tclose-tdx)*1e12
meas tran dqlate find dq at=$&tlate
let dly=1e-9
if abs(dqlate) gt 0.2
  meas tran tqx when dq=0 td=$&tdx cross=1
  let dly=tqx-tdx
end
let delays[4]=dly*1e12
let tmp=dly*1e12
let tmps=(tclose-tdx)*1e12
echo "D $&tmps ps before the TG close: D to Q $&tmp ps"
let dd=v(d5p)-v(d5n)
let dq=v(q5p)-v(q5n)
meas tran tdx when dd=0 cross=2
let tlate=tdx+400p
let setups[5]=(tclose-tdx)*1e12
meas tran dqlate find dq at=$&tlate
let dly=1e-9
if abs(dqlate) gt 0.2
  meas tran tqx when dq=0 td=$&tdx cross=1
  let dly=tqx-tdx
end
let delays[5]=dly*1e12
let tmp=dly*1e12
let tmps=(tclose-tdx)*1e12
echo "D $&tmps ps before the TG close: D to Q $&tmp ps"
let dd=v(d6p)-v(d6n)
let dq=v(q6p)-v(q6n)
meas tran tdx when dd=0 cross=2
let tlate=tdx+400p
let setups[6]=(tclose-tdx)*1e12
meas tran dqlate find dq at=$&tlate
let dly=1e-9
if abs(dqlate) gt 0.2
  meas tran tqx when dq=0 td=$&tdx cross=1
  let dly=tqx-tdx
end
let delays[6]=dly*1e12
let tmp=dly*1e12
let tmps=(tclose-tdx)*1e12
echo "D $&tmps ps before the TG close: D to Q $&tmp ps"
let dd=v(d7p)-v(d7n)
let dq=v(q7p)-v(q7n)
meas tran tdx when dd=0 cross=2
let tlate=tdx+400p
let setups[7]=(tclose-tdx)*1e12
meas tran dqlate find dq at=$&tlate
let dly=1e-9
if abs(dqlate) gt 0.2
  meas tran tqx when dq=0 td=$&tdx cross=1
  let dly=tqx-tdx
end
let delays[7]=dly*1e12
let tmp=dly*1e12
let tmps=(tclose-tdx)*1e12
echo "D $&tmps ps before the TG close: D to Q $&tmp ps"
let dd=v(d8p)-v(d8n)
let dq=v(q8p)-v(q8n)
meas tran tdx when dd=0 cross=2
let tlate=tdx+400p
let setups[8]=(tclose-tdx)*1e12
meas tran dqlate find dq at=$&tlate
let dly=1e-9
if abs(dqlate) gt 0.2
  meas tran tqx when dq=0 td=$&tdx cross=1
  let dly=tqx-tdx
end
let delays[8]=dly*1e12
let tmp=dly*1e12
let tmps=(tclose-tdx)*1e12
echo "D $&tmps ps before the TG close: D to Q $&tmp ps"
let dq_ps=delays[0]
echo "dq_ps = $&dq_ps"
let limit=1.1*dq_ps
let k=1
let done=0
while k lt 9
  if done eq 0
    if delays[k] gt limit
      let setup_ps=setups[k-1]+(setups[k]-setups[k-1])*(limit-delays[k-1])/(delays[k]-delays[k-1])
      echo "setup_ps = $&setup_ps"
      let done=1
    end
  end
  let k=k+1
end
if done eq 0
  echo "setup_ps not found within the sweep"
end
.endc
.end
