cml2cmos: delay, duty and power from CML data at 1.5 Gb/s, quiet and under the latch-supply droop

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddq vddq 0 {vdd} ; quiet converter alone
Vddd vddd 0 {vdd} ; drooped converter alone
Iref vdd vbn 50u
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* CML DATA
* Levels of a retiming latch behind its load resistance, one copy on a quiet vddl and one on a vddl
* drooped by 60 mV, as the lane's neighbour step droops it.
.subckt cml_data inp inn hi=1.8 lo=1.4 rs=400
Vinp sinp 0 PWL(
+ 0 {lo} 1666.7p {lo} 1696.7p {hi} 2333.3p {hi} 2363.3p {lo} 3666.7p {lo}
+ 3696.7p {hi} 5666.7p {hi} 5696.7p {lo} 6333.3p {lo} 6363.3p {hi} 7666.7p {hi}
+ 7696.7p {lo} 9666.7p {lo} 9696.7p {hi} 10333.3p {hi} 10363.3p {lo} 11000.0p {lo}
+ 11030.0p {hi} 11666.7p {hi} 11696.7p {lo}
+ )
Vinn sinn 0 PWL(
+ 0 {hi} 1666.7p {hi} 1696.7p {lo} 2333.3p {lo} 2363.3p {hi} 3666.7p {hi}
+ 3696.7p {lo} 5666.7p {lo} 5696.7p {hi} 6333.3p {hi} 6363.3p {lo} 7666.7p {lo}
+ 7696.7p {hi} 9666.7p {hi} 9696.7p {lo} 10333.3p {lo} 10363.3p {hi} 11000.0p {hi}
+ 11030.0p {lo} 11666.7p {lo} 11696.7p {hi}
+ )
Rinp sinp inp {rs}
Rinn sinn inn {rs}
Cest_inp inp 0 10f ; wire estimate and the mux select
Cest_inn inn 0 10f ; wire estimate and the mux select
.ends cml_data
Xquiet inqp inqn cml_data hi={vdd} lo={vdd-0.4}
Xdrooped indp indn cml_data hi={vdd-0.06} lo={vdd-0.46}

* CONVERTERS AND LOADS
Xdutq inqp inqn outq vddq 0 vbn cml2cmos
Xloadq outq 0 qq vdd 0 dff
Cest_outq outq 0 5f ; wire estimate
Xdutd indp indn outd vddd 0 vbn cml2cmos
Xloadd outd 0 qd vdd 0 dff
Cest_outd outd 0 5f ; wire estimate

.tran 10p 13.00n

.control
run
let h = v(vdd)[0] / 2
let vdq = v(inqp) - v(inqn)
let vdr = v(indp) - v(indn)
let quiet_rise_ps = 0
let quiet_fall_ps = 0
let droop_rise_ps = 0
let droop_fall_ps = 0
foreach n 2 3 4 5
  meas tran tin when vdq=0 rise=$n
  meas tran tout when v(outq)=$&h rise=$n
  let d = (tout - tin) * 1e12
  if d gt quiet_rise_ps
    let quiet_rise_ps = d
  end
  meas tran tin when vdq=0 fall=$n
  meas tran tout when v(outq)=$&h fall=$n
  let d = (tout - tin) * 1e12
  if d gt quiet_fall_ps
    let quiet_fall_ps = d
  end
  meas tran tin when vdr=0 rise=$n
  meas tran tout when v(outd)=$&h rise=$n
  let d = (tout - tin) * 1e12
  if d gt droop_rise_ps
    let droop_rise_ps = d
  end
  meas tran tin when vdr=0 fall=$n
  meas tran tout when v(outd)=$&h fall=$n
  let d = (tout - tin) * 1e12
  if d gt droop_fall_ps
    let droop_fall_ps = d
  end
end
let delay_rise_ps = quiet_rise_ps
if droop_rise_ps gt delay_rise_ps
  let delay_rise_ps = droop_rise_ps
end
let delay_fall_ps = quiet_fall_ps
if droop_fall_ps gt delay_fall_ps
  let delay_fall_ps = droop_fall_ps
end
let droop_shift_ps = droop_rise_ps - quiet_rise_ps
if droop_fall_ps - quiet_fall_ps gt droop_shift_ps
  let droop_shift_ps = droop_fall_ps - quiet_fall_ps
end
meas tran isup avg i(Vddq) from=2333.3p to=11666.7p
let power_mw = -isup * v(vdd)[0] * 1e3
let duty_ps = delay_rise_ps - delay_fall_ps
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_quiet_rise_ps = $&quiet_rise_ps"
echo "delay_quiet_fall_ps = $&quiet_fall_ps"
echo "delay_droop_rise_ps = $&droop_rise_ps"
echo "delay_droop_fall_ps = $&droop_fall_ps"
echo "droop_shift_ps = $&droop_shift_ps"
echo "duty_distortion_ps = $&duty_ps"
echo "power_mw = $&power_mw"
.endc

.end
