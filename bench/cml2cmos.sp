cml2cmos: delay, duty and power from CML data at 1.5 Gb/s

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd} ; converter alone
Iref vdd vbn 50u
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* CML DATA
* Levels of a retiming latch on a vddl drooped by 50 mV, behind its load resistance.
.param hi={vdd-0.05} lo={vdd-0.45} rs=400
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

* CONVERTER AND LOAD
Xdut inp inn out vdds 0 vbn cml2cmos
Xload out 0 q vdd 0 dff
Cest_out out 0 5f ; wire estimate

.tran 10p 13.00n

.control
run
let h = v(vdd)[0] / 2
let vd = v(inp) - v(inn)
let delay_rise_ps = 0
let delay_fall_ps = 0
meas tran tin when vd=0 rise=2
meas tran tout when v(out)=$&h rise=2
let d = (tout - tin) * 1e12
if d gt delay_rise_ps
  let delay_rise_ps = d
end
meas tran tin when vd=0 rise=3
meas tran tout when v(out)=$&h rise=3
let d = (tout - tin) * 1e12
if d gt delay_rise_ps
  let delay_rise_ps = d
end
meas tran tin when vd=0 rise=4
meas tran tout when v(out)=$&h rise=4
let d = (tout - tin) * 1e12
if d gt delay_rise_ps
  let delay_rise_ps = d
end
meas tran tin when vd=0 rise=5
meas tran tout when v(out)=$&h rise=5
let d = (tout - tin) * 1e12
if d gt delay_rise_ps
  let delay_rise_ps = d
end
meas tran tin when vd=0 fall=2
meas tran tout when v(out)=$&h fall=2
let d = (tout - tin) * 1e12
if d gt delay_fall_ps
  let delay_fall_ps = d
end
meas tran tin when vd=0 fall=3
meas tran tout when v(out)=$&h fall=3
let d = (tout - tin) * 1e12
if d gt delay_fall_ps
  let delay_fall_ps = d
end
meas tran tin when vd=0 fall=4
meas tran tout when v(out)=$&h fall=4
let d = (tout - tin) * 1e12
if d gt delay_fall_ps
  let delay_fall_ps = d
end
meas tran tin when vd=0 fall=5
meas tran tout when v(out)=$&h fall=5
let d = (tout - tin) * 1e12
if d gt delay_fall_ps
  let delay_fall_ps = d
end
meas tran isup avg i(Vdds) from=2333.3p to=11666.7p
let power_mw = -isup * v(vdd)[0] * 1e3
let duty_ps = delay_rise_ps - delay_fall_ps
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_distortion_ps = $&duty_ps"
echo "power_mw = $&power_mw"
.endc

.end
