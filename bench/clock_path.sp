clock path: bench clock through two clkbufs and clk2cmos onto the TG and deserialiser clock loads

.param tper=666.7p tedge=40p

* SUPPLIES AND BIAS
* vbn comes from a bench diode, the bias block's unit device, fed with the 50 uA reference.
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vc2c vdd_c2c 0 {vdd}
Vss vss 0 0
Iref vdd vbn 50u
XMref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BENCH CLOCK
Vckp ckp_src vss PULSE(1.35 1.75 0 {tedge} {tedge} {tper/2-tedge} {tper})
Vckn ckn_src vss PULSE(1.75 1.35 0 {tedge} {tedge} {tper/2-tedge} {tper})
Rckp ckp_src ckinp 50
Rckn ckn_src ckinn 50

* CLOCK PATH
Xbuf1 ckinp ckinn c1p c1n vdd_buf vss vbn clkbuf
Xbuf2 c1p c1n c2p c2n vdd_buf vss vbn clkbuf
Xc2c c2p c2n tge tgeb tgo tgob dck dckb vdd_c2c vss vbn clk2cmos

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

* MEASUREMENT
* The clk2cmos input coupling settles within about 10 ns of the start, so 18 periods are skipped.
.control
set ncyc = 4
let tper = 666.7e-12
let tstart = 18*tper
let tstop = tstart + $ncyc*tper + 0.5*tper
tran 0.5p $&tstop 0 0.5p
let vckd = v(ckinp) - v(ckinn)

meas tran vpth find v(pth) at=1n
meas tran vnth find v(nth) at=1n
meas tran vsup find v(vdd) at=1n
let vmid = vsup/2
let use_nmos = 0
if vnth < vsup - 0.01
  let use_nmos = 1
end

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

let tend = tstart + $ncyc*tper
meas tran i_buf avg i(Vbuf) from=$&tstart to=$&tend
meas tran i_c2c avg i(Vc2c) from=$&tstart to=$&tend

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
let power_clk2cmos_mw = -1e3*i_c2c*vsup
let power_mw = power_clkbuf_mw + power_clk2cmos_mw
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
echo "power_mw = $&power_mw"
echo "power_clkbuf_mw = $&power_clkbuf_mw"
echo "power_clk2cmos_mw = $&power_clk2cmos_mw"
echo "vth_tgp_mv = $&vth_tgp_mv"
echo "vth_tgn_mv = $&vth_tgn_mv"
.endc

.end
