tg gap: one TG of each half on the real clock path, even half holding a DC level while the odd half opens
.include bench/parts/quad_clock.spice

.param tper=666.6667p tedge=40p vcm=1.55

* SUPPLY AND BIAS
* vbn comes from a bench diode, the bias block's unit device, fed with the 50 uA reference.
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd vbn 50u
XMref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BENCH CLOCK
Xclock ckip ckin ckqp ckqn quad_clock phase=0

* CLOCK PATH
* The pi sits at code 0, which takes the I clock; the gap does not depend on the code.
Xbufi ckip ckin cbip cbin vdd vss vbn clkbuf
Xbufq ckqp ckqn cbqp cbqn vdd vss vbn clkbuf
Xpi cbip cbin cbqp cbqn 0 0 0 0 0 0 0 dck pip pin vdd vss vbn pi
Xc2c pip pin tge tgeb tgo tgob dck dckb vdd vss vbn clk2cmos
Cdck dck vss 60f
Cdckb dckb vss 60f

* SIGNAL SOURCES
* Each input is driven through the CTLE load resistance (280 ohm) and carries the CTLE output node load.
Vin_e src_e vss 1.45
Vin_o src_o vss PULSE(1.25 1.65 0 {tedge} {tedge} {tper/2-tedge} {tper})
Rin_e src_e in_e 280
Rin_o src_o in_o 280
Cin_e in_e vss 80f
Cin_o in_o vss 80f

* SAMPLING TGS
XMne in_e tge hold_e vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpe in_e tgeb hold_e vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMno in_o tgo hold_o vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpo in_o tgob hold_o vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Chold_e hold_e vss 20f
Chold_o hold_o vss 20f

* REST OF THE TG CLOCK LOAD
* The other five TGs of each half, the slicer output equalizers and the ck2cml switch gates.
.subckt restload tg tgb sig hold cml vdd vss
XMtgn sig tg hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
XMtgp sig tgb hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5
XMeq cml tgb cml vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
Chold hold vss 100f
Cck2cml_a tg vss 10f
Cck2cml_ab tgb vss 10f
.ends restload

Vsig sig vss 1.45
Vcml cml vss 1.6
Xlde tge tgeb sig rest_e cml vdd vss restload
Xldo tgo tgob sig rest_o cml vdd vss restload

* TG THRESHOLD REPLICAS
* As in the clock path bench: 0.1 uA x W/L, PMOS source at 1.65 V, NMOS source at 1.25 V.
Vtop top vss 1.65
Vbot bot vss 1.25
Vhigh vhigh vss 3
XMthp top pth pth vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ithp pth vss 1.333u
XMthn nth nth bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ithn vhigh nth 0.667u

* START-UP
* The operating point holds the pi output at its common mode, so the AC-coupled clk2cmos input starts
* charged as in steady state.
.ic v(pip)={vcm} v(pin)={vcm}

* MEASUREMENT
.control
op
let vcm = (v(pip) + v(pin))/2
alterparam vcm = $&vcm
reset

set ncyc = 4
let tstop = (8 + $ncyc + 1)*666.6667e-12
tran 0.5p $&tstop 0 0.5p
let tper = 666.6667e-12
let tstart = 8*tper
let tend = tstart + $ncyc*tper
let vckd = v(ckip) - v(ckin)

meas tran vpth find v(pth) at=1n
meas tran vnth find v(nth) at=1n

* overlap
let on_e = ((v(tgeb) lt vpth) + (v(tge) gt vnth)) gt 0
let on_o = ((v(tgob) lt vpth) + (v(tgo) gt vnth)) gt 0
let both = on_e * on_o
let both_time = integ(both)
meas tran both_start find both_time at=$&tstart
meas tran both_end find both_time at=$&tend
let overlap_ps = 1e12*(both_end - both_start)

* even hold while the odd half is open, from the reference at its opening
let max_change = 0
let k = 0
while k < $ncyc
  let t0 = tstart + k*tper
  meas tran t_rise when vckd=0 rise=1 from=$&t0
  meas tran t_open_o when v(tgob)=$&vpth fall=1 from=$&t_rise
  meas tran t_close_o when v(tgob)=$&vpth rise=1 from=$&t_open_o
  meas tran v_ref find v(hold_e) at=$&t_open_o
  meas tran v_max max v(hold_e) from=$&t_open_o to=$&t_close_o
  meas tran v_min min v(hold_e) from=$&t_open_o to=$&t_close_o
  let max_change = max(max_change, max(v_max - v_ref, v_ref - v_min))
  let k = k + 1
end
let hold_change_mv = 1e3*max_change
let hold_change_pct = 100*max_change/0.4

echo "overlap_ps = $&overlap_ps"
echo "hold_change_pct = $&hold_change_pct"
echo "hold_change_mv = $&hold_change_mv"
.endc

.end
