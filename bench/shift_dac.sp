shift_dac: common threshold shift at the slicer input over every shift code, CTLE in front and two DFE halves behind
.include spice/dfe_half.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vdacd dacvdd 0 {vdd}
Vdacs dacvss 0 0
Iref vdd iref 50u
Xbias iref vdd 0 vbn bias

* PADS, TERMINATION AND CTLE
* The far end holds zero differential, and the coupling capacitors are open at the operating point.
Vsp srcp 0 0
Vsn srcn 0 0
Rsp srcp cp 50
Rsn srcn cn 50
Cacp cp padp 100n
Cacn cn padn 100n
Cpadp padp 0 200f
Cpadn padn 0 200f
Xterm padp padn vdd 0 term
Vcal cal 0 0
Vcalb calb 0 {vdd}
Xctle padp padn cal calb slp sln vdd 0 vbn ctle
Cest_slp slp 0 24f ; wire estimate, as in the lane
Cest_sln sln 0 24f ; wire estimate, as in the lane

* SHIFT DAC
* The code climbs from 64 to 127, one code each dwell, then falls from 63 to 0. Each bit reaches the DAC through
* an RC, so every code change has a real edge.
.param dwell=60n
Bcode code 0 V = floor(time/{dwell} + 1e-6) < 64 ? 64 + floor(time/{dwell} + 1e-6) : 127 - floor(time/{dwell} + 1e-6)
Bb6 d6 0 V = {vdd}*(floor(v(code)/64 + 1e-3) - 2*floor(v(code)/128 + 1e-3))
Bb5 d5 0 V = {vdd}*(floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
Bb4 d4 0 V = {vdd}*(floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
Bb3 d3 0 V = {vdd}*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
Bb2 d2 0 V = {vdd}*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
Bb1 d1 0 V = {vdd}*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
Bb0 d0 0 V = {vdd}*(floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))
Rb6 d6 b6 1k
Rb5 d5 b5 1k
Rb4 d4 b4 1k
Rb3 d3 b3 1k
Rb2 d2 b2 1k
Rb1 d1 b1 1k
Rb0 d0 b0 1k
Cb6 b6 0 50f
Cb5 b5 0 50f
Cb4 b4 0 50f
Cb3 b3 0 50f
Cb2 b2 0 50f
Cb1 b1 0 50f
Cb0 b0 0 50f
Xshift b6 b5 b4 b3 b2 b1 b0 slp sln dacvdd dacvss vbn shift_dac

* TWO DFE HALVES
* Trim 16 and h1 0 on every slicer. The TG clocks are static, the even half tracking and the odd half holding.
Vtrim4 t4 0 {vdd}
Vzero zero 0 0
Vhigh high 0 {vdd}
Vsel sn 0 {vdd-0.4}
Xeven slp sln high zero zero high high sn qep qen t4 zero zero zero zero t4 zero zero zero zero
+ zero zero zero zero zero zero zero vdd vddl 0 vbn dfe_half
Xodd slp sln zero high high zero high sn qop qon t4 zero zero zero zero t4 zero zero zero zero
+ zero zero zero zero zero zero zero vdd vddl 0 vbn dfe_half
Cqep qep 0 10f
Cqen qen 0 10f
Cqop qop 0 10f
Cqon qon 0 10f

* A 1 Tohm shunt on every node lets the operating point converge at ff_m40C_1v89, where the front end's
* high-impedance nodes otherwise defeat gmin and source stepping. It moves no figure by a measurable amount.
* Gear integration carries the first picoseconds, where the holding half's latches leave their balanced
* operating point and trapezoidal steps collapse.
.options rshunt=1e12 method=gear

.control
* CODE SWEEP
* Each code is read at the end of its dwell, and once more at 60% of it to show that it has settled.
let dwell = 60e-9
let tstop = 128*dwell
tran 100p $&tstop 0 1n
let vd = vector(128)
let vdearly = vector(128)
let vc = vector(128)
let idd = vector(128)
let iss = vector(128)
let step = 0
while step < 128
  let code = 64 + step
  if step > 63
    let code = 127 - step
  end
  let tread = (step + 0.95)*dwell
  let tearly = (step + 0.6)*dwell
  meas tran vpearly find v(slp) at=$&tearly
  meas tran vnearly find v(sln) at=$&tearly
  meas tran vpos find v(slp) at=$&tread
  meas tran vneg find v(sln) at=$&tread
  meas tran idac find i(vdacd) at=$&tread
  meas tran isink find i(vdacs) at=$&tread
  let vd[code] = vpos - vneg
  let vdearly[code] = vpearly - vnearly
  let vc[code] = (vpos + vneg)/2
  let idd[code] = abs(idac)
  let iss[code] = abs(isink)
  let step = step + 1
end

* FIGURES
* A code above 64 must raise the thresholds, so the shift is the fall of slp - sln against code 64.
let shift = vd[64] - vd
let steps = shift[1,127] - shift[0,126]
let top = shift[127]
let bottom = -shift[0]
let cm = vc - vc[64]
let code = 0
while code < 128
  let shift_mv = 1e3*shift[code]
  let cm_mv = 1e3*cm[code]
  echo code $&code shift_mv $&shift_mv cm_mv $&cm_mv
  let code = code + 8
end
if top > 0
  if bottom > 0
    let shift_range_mv = 1e3*min(top, bottom)
    let shift_step_max_mv = 1e3*vecmax(steps)
    let shift_step_min_mv = 1e3*vecmin(steps)
    let cm_change_mv = 1e3*vecmax(abs(cm))
    let shift_settle_mv = 1e3*vecmax(abs(vd - vdearly))
    print shift_range_mv shift_step_max_mv shift_step_min_mv cm_change_mv shift_settle_mv
  else
    echo shift figures not printed, the lowest code does not lower the thresholds
  end
else
  echo shift figures not printed, the highest code does not raise the thresholds
end
let shift_off_current_ua = 1e6*max(idd[64], iss[64])
print shift_off_current_ua
.endc
.end
