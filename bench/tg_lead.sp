TG lead of the latch clock over the TG close
.include spice/dfe_half.spice
.param T=666.667p UI=333.333p t0=1n tedge=40p gap=25p vcm=1.45

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vdd vbn 50u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* TG CLOCKS
* tge falls centred on t0 + 2k UI and tgo on t0 + (2k+1) UI, and each rises gap after the other has fallen
Vtge tges 0 PULSE({vdd} 0 {t0-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgeb tgebs 0 PULSE(0 {vdd} {t0-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgo tgos 0 PULSE({vdd} 0 {t0+UI-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgob tgobs 0 PULSE(0 {vdd} {t0+UI-tedge/2} {tedge} {tedge} {UI+gap} {T})
Rtge tges tge 50
Rtgeb tgebs tgeb 50
Rtgo tgos tgo 50
Rtgob tgobs tgob 50
Ctge tge 0 40f
Ctgeb tgeb 0 40f
Ctgo tgo 0 40f
Ctgob tgob 0 40f

* DATA AT THE CTLE COMMON MODE
Vdp dps 0 {vcm+0.05}
Vdn dns 0 {vcm-0.05}
Rdp dps slp 200
Rdn dns sln 200
Cslp slp 0 20f
Csln sln 0 20f

* CODES
Vhi hi 0 {vdd}
Vlo lo 0 0

* HALVES AS IN THE LANE
xeven slp sln tge tgeb tgo tgob qop qon qep qen hi lo lo lo lo hi lo lo lo lo
+ lo lo lo lo lo lo lo vdd vddl 0 vbn dfe_half
xodd slp sln tgo tgob tge tgeb qep qen qop qon hi lo lo lo lo hi lo lo lo lo
+ lo lo lo lo lo lo lo vdd vddl 0 vbn dfe_half

* PMOS THRESHOLD OF THE TG AT THE COMMON MODE
Vrs rs 0 {vcm}
Vrd rd 0 {vcm-0.01}
Vrg rg 0 {vcm-0.6}
XMrep rd rg rs vddl sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1

.control
op
let vtp=abs(@m.xmrep.msky130_fd_pr__pfet_01v8[vth])
let vclose=1.45-vtp
let vtp_mv=vtp*1000
set vclose=$&vclose
set vtp_mv=$&vtp_mv
tran 1p 2.4n

* the TG close is tgb rising through vcm - |vtp|, the latch edge is ckp - ckn rising through zero
let dcke=v(xeven.ckp)-v(xeven.ckn)
let dcko=v(xodd.ckp)-v(xodd.ckn)
meas tran tclose_e when v(tgeb)=$vclose rise=2
meas tran tedge_e when dcke=0 rise=2
meas tran tclose_o when v(tgob)=$vclose rise=2
meas tran tedge_o when dcko=0 rise=2
meas tran topen_e when v(tgeb)=$vclose fall=2
meas tran ttrack_e when dcke=0 fall=2
let lead_ps=(tedge_e-tclose_e)*1e12
let lead_odd_ps=(tedge_o-tclose_o)*1e12
let release_ps=(ttrack_e-topen_e)*1e12
let tckhi=tedge_e+150p
let tcklo=tedge_e-150p
meas tran ckhi find v(xeven.ckp) at=$&tckhi
meas tran cklo find v(xeven.ckp) at=$&tcklo
echo "vtp_mv = $vtp_mv"
echo "lead_ps = $&lead_ps"
echo "lead_odd_ps = $&lead_odd_ps"
echo "release_ps = $&release_ps"
echo "ck_high_v = $&ckhi"
echo "ck_low_v = $&cklo"
.endc
.end
