clock path: quadrature bench clock through the I and Q clkbufs, the pi at every code and clk2cmos onto the TG and deserialiser clock loads
.include bench/parts/quad_clock.spice

.param tper=666.6667p nset=12 vcm=1.55
.csparam tper={tper} nset={nset}

* SUPPLIES AND BIAS
* vbn comes from a bench diode, the bias block's unit device, fed with the 50 uA reference.
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vpi vdd_pi 0 {vdd}
Vc2c vdd_c2c 0 {vdd}
Vss vss 0 0
Iref vdd vbn 50u
XMref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BENCH CLOCK
Xclock ckip ckin ckqp ckqn quad_clock phase=0

* CLOCK PATH
Xbufi ckip ckin cbip cbin vdd_buf vss vbn clkbuf
Xbufq ckqp ckqn cbqp cbqn vdd_buf vss vbn clkbuf
Xpi cbip cbin cbqp cbqn c6 c5 c4 c3 c2 c1 c0 pip pin vdd_pi vss vbn pi
Xc2c pip pin tge tgeb tgo tgob dck dckb vdd_c2c vss vbn clk2cmos

* PHASE CODE
* After nset periods at code 0, a bench counter clocked by the pi output's own rising crossing steps the
* code once a period, so at every corner and code the switch follows a rising crossing. A code's falling
* crossing comes about half a period after its switch, and the rising crossing that ends it a period after.
* clk2cmos's AC-coupled input lags a code held this briefly, so a close can read several ps off the
* same code held still (3 to 7 ps at tt against codes held 16 periods).
bsense sense vss V = v(pip) - v(pin)
vrun runsrc vss PULSE(-1 1 {nset*tper-tper/2} 10p 10p 1 2)
asense [sense runsrc] [tick run] crossing
.model crossing adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
abit0 run tick NULL NULL b0 b0n toggle
abit1 run b0n NULL NULL b1 b1n toggle
abit2 run b1n NULL NULL b2 b2n toggle
abit3 run b2n NULL NULL b3 b3n toggle
abit4 run b3n NULL NULL b4 b4n toggle
abit5 run b4n NULL NULL b5 b5n toggle
abit6 run b5n NULL NULL b6 b6n toggle
.model toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
adrive [b6 b5 b4 b3 b2 b1 b0] [d6 d5 d4 d3 d2 d1 d0] driver
.model driver dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=40p t_fall=40p)
Rc6 d6 c6 50
Rc5 d5 c5 50
Rc4 d4 c4 50
Rc3 d3 c3 50
Rc2 d2 c2 50
Rc1 d1 c1 50
Rc0 d0 c0 50
bcode code vss V = (64*v(d6) + 32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0))/{vdd}

* HALF LOADS
* Six TGs (four slicer inputs, two retiming-latch inputs), the two slicer output equalizers of dfe_half on tgb,
* and the ck2cml switch gates. The wire estimate of each TG clock net is inside clk2cmos.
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
Cdck dck vss 60f
Cdckb dckb vss 60f

* TG THRESHOLD REPLICAS
* A TG counts as conducting once either device carries 0.1 uA x W/L as a diode. The PMOS replica has its
* source at the top of the signal range (1.65 V) and the NMOS replica at the bottom (1.25 V), the worst case
* for each. The NMOS threshold lies above vdd at every corner, so only the PMOS gates set the gap.
Vtop top vss 1.65
Vbot bot vss 1.25
Vhigh vhigh vss 3
XMthp top pth pth vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ithp pth vss 1.333u
XMthn nth nth bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ithn vhigh nth 0.667u

* START-UP
* clk2cmos is AC coupled, so the operating point holds the pi output at its common mode, found by a first
* operating point, which starts the coupling near steady state; 12 periods then leave under 0.5 ps of
* settling in the closes at tt. A max step of 3 ps moved no close by more than 0.05 ps against 2 ps and
* saved 30% of the CPU (codes 0 to 23 at tt).
.ic v(pip)={vcm} v(pin)={vcm}

* MEASUREMENT
.control
op
let vcm = (v(pip) + v(pin))/2
alterparam vcm = $&vcm
reset

let tstop = (nset + 130.5)*tper
tran 1p $&tstop 0 3p
let vckd = v(ckip) - v(ckin)
let vpi = v(pip) - v(pin)

meas tran vpth find v(pth) at=1n
meas tran vnth find v(nth) at=1n
meas tran vsup find v(vdd) at=1n
let vmid = vsup/2
let use_nmos = 0
if vnth < vsup - 0.01
  let use_nmos = 1
end

* code 0 over the last four settling periods
set ncyc = 4
let tstart = (nset - 4)*tper
let sum_delay_e = 0
let sum_delay_o = 0
let sum_dck = 0
let min_gap_e = 1
let min_gap_o = 1
let min_gap_mid = 1
let max_skew_e = 0
let max_skew_o = 0
let k = 0
while k < $ncyc
  let t0 = tstart + k*tper
  meas tran t_rise when vckd=0 rise=1 from=$&t0
  meas tran t_fall when vckd=0 fall=1 from=$&t0

  * crossings at vdd/2
  meas tran tge_dn when v(tge)=$&vmid fall=1 from=$&t_rise
  meas tran tgeb_up when v(tgeb)=$&vmid rise=1 from=$&t_rise
  meas tran tgo_up when v(tgo)=$&vmid rise=1 from=$&t_rise
  meas tran tgob_dn when v(tgob)=$&vmid fall=1 from=$&t_rise
  meas tran tgo_dn when v(tgo)=$&vmid fall=1 from=$&t_fall
  meas tran tgob_up when v(tgob)=$&vmid rise=1 from=$&t_fall
  meas tran tge_up when v(tge)=$&vmid rise=1 from=$&t_fall
  meas tran tgeb_dn when v(tgeb)=$&vmid fall=1 from=$&t_fall
  meas tran dck_up when v(dck)=$&vmid rise=1 from=$&t_rise
  let sum_delay_e = sum_delay_e + tge_dn - t_rise
  let sum_delay_o = sum_delay_o + tgo_dn - t_fall
  let sum_dck = sum_dck + dck_up - tge_dn
  let max_skew_e = max(max_skew_e, max(abs(tge_dn - tgeb_up), abs(tge_up - tgeb_dn)))
  let max_skew_o = max(max_skew_o, max(abs(tgo_up - tgob_dn), abs(tgo_dn - tgob_up)))
  let min_gap_mid = min(min_gap_mid, min(tgob_dn - tgeb_up, tgeb_dn - tgob_up))

  * even closes, odd opens
  meas tran off_p when v(tgeb)=$&vpth rise=1 from=$&t_rise
  meas tran on_p when v(tgob)=$&vpth fall=1 from=$&t_rise
  let t_off = off_p
  let t_on = on_p
  if use_nmos > 0
    meas tran off_n when v(tge)=$&vnth fall=1 from=$&t_rise
    meas tran on_n when v(tgo)=$&vnth rise=1 from=$&t_rise
    let t_off = max(off_p, off_n)
    let t_on = min(on_p, on_n)
  end
  let min_gap_e = min(min_gap_e, t_on - t_off)

  * odd closes, even opens
  meas tran off_p when v(tgob)=$&vpth rise=1 from=$&t_fall
  meas tran on_p when v(tgeb)=$&vpth fall=1 from=$&t_fall
  let t_off = off_p
  let t_on = on_p
  if use_nmos > 0
    meas tran off_n when v(tgo)=$&vnth fall=1 from=$&t_fall
    meas tran on_n when v(tge)=$&vnth rise=1 from=$&t_fall
    let t_off = max(off_p, off_n)
    let t_on = min(on_p, on_n)
  end
  let min_gap_o = min(min_gap_o, t_on - t_off)
  let k = k + 1
end

* every code
* Code k's odd close is the first tgob rise after its falling crossing, and its even close the first
* tgeb rise after the rising crossing that follows. Both are taken from the I clock's mid-edges,
* counted from the period of code 0's close, so they rise through one period over the codes.
let tsw = nset*tper - tper/2
let t0 = tsw
let code_errors = 0
let k = 0
while k < 128
  meas tran x_fall when vpi=0 fall=1 from=$&t0
  meas tran x_rise when vpi=0 rise=1 from=$&x_fall
  meas tran held find v(code) at=$&x_fall
  if abs(held - k) > 0.1
    let code_errors = code_errors + 1
  end
  meas tran close_o when v(tgob)=$&vmid rise=1 from=$&x_fall
  meas tran close_e when v(tgeb)=$&vmid rise=1 from=$&x_rise
  if k eq 0
    let first = floor((close_e - 20e-12)/tper)
  end
  let edge = 20e-12 + (first + k)*tper
  let close_e_ps = 1e12*(close_e - edge)
  let close_o_ps = 1e12*(close_o - edge + tper/2)
  echo "close_e_$&k = $&close_e_ps"
  echo "close_o_$&k = $&close_o_ps"
  let t0 = x_rise
  let k = k + 1
end
let tend = t0

meas tran i_buf avg i(Vbuf) from=$&tsw to=$&tend
meas tran i_pi avg i(Vpi) from=$&tsw to=$&tend
meas tran i_c2c avg i(Vc2c) from=$&tsw to=$&tend

let delay_ps = 1e12*sum_delay_e/$ncyc
let delay_o_ps = 1e12*sum_delay_o/$ncyc
let gap_e_ps = 1e12*min_gap_e
let gap_o_ps = 1e12*min_gap_o
let gap_mid_ps = 1e12*min_gap_mid
let skew_e_ps = 1e12*max_skew_e
let skew_o_ps = 1e12*max_skew_o
let skew_ps = max(skew_e_ps, skew_o_ps)
let dck_ps = 1e12*sum_dck/$ncyc
let power_clkbuf_mw = -1e3*i_buf*vsup
let power_pi_mw = -1e3*i_pi*vsup
let power_clk2cmos_mw = -1e3*i_c2c*vsup
let power_mw = power_clkbuf_mw + power_pi_mw + power_clk2cmos_mw
let vth_tgp_mv = 1e3*vpth
let vth_tgn_mv = 1e3*vnth
echo "delay_ps = $&delay_ps"
echo "delay_o_ps = $&delay_o_ps"
echo "gap_e_ps = $&gap_e_ps"
echo "gap_o_ps = $&gap_o_ps"
echo "gap_mid_ps = $&gap_mid_ps"
echo "skew_ps = $&skew_ps"
echo "skew_e_ps = $&skew_e_ps"
echo "skew_o_ps = $&skew_o_ps"
echo "dck_ps = $&dck_ps"
echo "code_errors = $&code_errors"
echo "power_mw = $&power_mw"
echo "power_clkbuf_mw = $&power_clkbuf_mw"
echo "power_pi_mw = $&power_pi_mw"
echo "power_clk2cmos_mw = $&power_clk2cmos_mw"
echo "vth_tgp_mv = $&vth_tgp_mv"
echo "vth_tgn_mv = $&vth_tgn_mv"
rusage time
.endc

.end
