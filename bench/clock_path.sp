clock path: quadrature bench clock through the I and Q clkbufs, the pi at every eighth code and clk2cmos onto the TG and deserialiser clock loads
.include bench/parts/quad_clock.spice

.param vcm=1.55

* SUPPLIES AND BIAS
* vbn comes from the bias block, as in the lane, whose filter takes the pi units' kicks.
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vpi vdd_pi 0 {vdd}
Vc2c vdd_c2c 0 {vdd}
Vss vss 0 0
Iref vdd iref 50u
Xbias iref vdd vss vbn bias

* BENCH CLOCK
Xclock ckip ckin ckqp ckqn quad_clock phase=0

* CLOCK PATH
Xbufi ckip ckin cbip cbin vdd_buf vss vbn clkbuf
Xbufq ckqp ckqn cbqp cbqn vdd_buf vss vbn clkbuf
Xpi cbip cbin cbqp cbqn c6 c5 c4 c3 c2 c1 c0 dck pip pin vdd_pi vss vbn pi
Xc2c pip pin tge tgeb tgo tgob dck dckb vdd_c2c vss vbn clk2cmos

* PHASE CODE
* Each source holds code 0 until the schedule below rewrites it. The bits are driven through 50 ohm with
* 40 ps edges rather than by a register's output cell, whose rise into the pi's code inputs took about
* half a period, because the deck wants each code's settled timing.
Vc6 d6 vss PWL(0 0 1n 0)
Vc5 d5 vss PWL(0 0 1n 0)
Vc4 d4 vss PWL(0 0 1n 0)
Vc3 d3 vss PWL(0 0 1n 0)
Vc2 d2 vss PWL(0 0 1n 0)
Vc1 d1 vss PWL(0 0 1n 0)
Vc0 d0 vss PWL(0 0 1n 0)
Rc6 d6 c6 50
Rc5 d5 c5 50
Rc4 d4 c4 50
Rc3 d3 c3 50
Rc2 d2 c2 50
Rc1 d1 c1 50
Rc0 d0 c0 50
bcode code vss V = (64*v(c6) + 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0))/{vdd}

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
* settling in the closes at tt.
.ic v(pip)={vcm} v(pin)={vcm}

* SOLVER AND STEP
* Device evaluation is two thirds of this deck's time, so the step limit sets its cost. The sweep runs at
* the lane transient's 10 ps limit: against 3 ps it moved every close later by 0.2 to 0.9 ps at tt and
* ss_m40C_1v71, by amounts within 0.5 ps of each other, and took 176 s of CPU against 436 s at tt. KLU
* changed no printed figure and saves about a seventh.
.options klu

* MEASUREMENT
.control
op
let vcm = (v(pip) + v(pin))/2
alterparam vcm = $&vcm
reset

* CODE 0 PHASE
* A short run finds where the pi output's rising crossing sits in the clock period at this corner. The
* schedule is built in the const plot, which every later plot still sees.
setplot const
let tper = 666.6667e-12
let lsb = tper/128
let tedge = 40e-12
let nset = 12
let vsup = @vdd[dc]
tran 1p 2n 0 3p
let wave = v(pip) - v(pin)
let cross0 = -1
meas tran cross0 when wave=0 rise=1 from=1n
if cross0 < 1e-9
  echo "Error: clock path: no rising crossing at code 0"
end
set cross0_text = "$&cross0"
setplot const
let cross0 = $cross0_text - tper*floor($cross0_text/tper)

* CODE SCHEDULE
* Every eighth code is measured, and the model interpolates the codes between, because a sweep of all 128
* codes cost 490 CPU s at tt in every model and lane bench. The pi bench judges each single step. A code
* holds three periods and a half and one step, so its switch follows a rising and a falling crossing in
* turn, and the last rising and falling crossings before the next switch come three and three and a half
* periods after its own. Each quadrant's first code holds three periods more, because a move across a
* quadrant boundary makes a runt. At ss_m40C_1v71 a hold of a period and a half left code 80's even close
* 36 ps early and code 64's odd close a whole period late against a hold of three and a half, because the
* pi's weight decode settles slowly there.
let cstep = 8
let nchg = 128/cstep - 1
let chg_t = vector(nchg)
let chg_code = vector(nchg)
let t = nset*tper + cross0 + 0.05*tper
let j = 1
while j <= nchg
  let k = j*cstep
  let chg_t[j - 1] = t + k*lsb
  let chg_code[j - 1] = k
  let t = t + 3.5*tper
  if k - 32*floor(k/32) = 0
    let t = t + 3*tper
  end
  let j = j + 1
end
let tstop = chg_t[nchg - 1] + 5*tper

let bit = 0
while bit < 7
  let points = vector(4*nchg + 2)
  let points[0] = 0
  let points[1] = 0
  let was = 0
  let k = 0
  while k < nchg
    let now = floor(chg_code[k]/2^bit) - 2*floor(chg_code[k]/2^(bit + 1))
    let points[4*k + 2] = chg_t[k]
    let points[4*k + 3] = vsup*was
    let points[4*k + 4] = chg_t[k] + tedge
    let points[4*k + 5] = vsup*now
    let was = now
    let k = k + 1
  end
  alter @vc{$&bit}[pwl] = points
  let bit = bit + 1
end

tran 1p $&tstop 0 10p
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

* measured codes
* A code's even and odd closes are the first tgeb and tgob rises after its last rising and falling crossings
* before the next switch. Both are taken from the I clock's mid-edges, counted from the period of code 0's
* close, so they rise through one period over the codes.
let code_errors = 0
let tsw = chg_t[0] - 2*tper
let j = 0
while j <= nchg
  let k = j*cstep
  if j lt nchg
    let t0 = chg_t[j] - 0.8*tper
  else
    let t0 = chg_t[nchg - 1] + 2.7*tper
  end
  meas tran x_fall when vpi=0 fall=1 from=$&t0
  meas tran x_rise when vpi=0 rise=1 from=$&t0
  meas tran held_fall find v(code) at=$&x_fall
  meas tran held_rise find v(code) at=$&x_rise
  if abs(held_fall - k) + abs(held_rise - k) > 0.1
    let code_errors = code_errors + 1
  end
  meas tran close_o when v(tgob)=$&vmid rise=1 from=$&x_fall
  meas tran close_e when v(tgeb)=$&vmid rise=1 from=$&x_rise
  let edge_e = 20e-12 + tper*floor((x_rise - cross0 - k*lsb + tper/2)/tper)
  let edge_o = 20e-12 + tper/2 + tper*floor((x_fall - cross0 - k*lsb)/tper)
  if k eq 0
    let first = floor((close_e - edge_e)/tper)
  end
  let close_e_ps = 1e12*(close_e - edge_e - first*tper)
  let close_o_ps = 1e12*(close_o - edge_o - first*tper)
  echo "close_e_$&k = $&close_e_ps"
  echo "close_o_$&k = $&close_o_ps"
  let j = j + 1
end
let tend = chg_t[nchg - 1] + 3.5*tper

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
