Slicer offset after calibration through the CTLE calibration pair, measured through the signal pair
.include spice/dfe_half.spice
.include bench/parts/transmitter.spice
.include bench/parts/rx_pad.spice
.param T=666.667p UI=333.333p tfirst=50p tedge=40p gap=25p
.param calon=1 trim=16

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vdd iref 50u
xbias iref vdd 0 vbn bias

* FAR END
* The pads sit at zero differential through the operating point, and each trial steps the far end,
* which the coupling capacitors pass. Plus and minus v behind 50 ohm a side put about v across the pads.
Vfarp srcp 0 dc 0
Vfarn srcn 0 dc 0
xtx srcp srcn txp txn transmitter
xpad txp txn padp padn rx_pad

* FRONT END
* The shift DAC is left out. It carries no current at zero shift, and it would double the cost of every trial.
xterm padp padn vdd 0 term
xctle padp padn cal calb slp sln vdd 0 vbn ctle
Cest_slp slp 0 20f ; wire estimate
Cest_sln sln 0 20f ; wire estimate
Cest_slp_shift slp 0 4f ; wire estimate, stub to the shift DAC
Cest_sln_shift sln 0 4f ; wire estimate, stub to the shift DAC

* CALIBRATION ENABLE
Vcal cal 0 {calon*vdd}
XMcalp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; as in rx_lane
XMcaln calb cal 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 ; as in rx_lane

* TG CLOCKS
* tge falls centred on tfirst + 2k UI and tgo on tfirst + (2k+1) UI, and each rises gap after the other has fallen
* Nothing moves before the first TG edge, so each run rests at its operating point until then and
* tfirst only shifts it.
Vtge tges 0 PULSE({vdd} 0 {tfirst-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgeb tgebs 0 PULSE(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgo tgos 0 PULSE({vdd} 0 {tfirst+UI-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgob tgobs 0 PULSE(0 {vdd} {tfirst+UI-tedge/2} {tedge} {tedge} {UI+gap} {T})
Rtge tges tge 50
Rtgeb tgebs tgeb 50
Rtgo tgos tgo 50
Rtgob tgobs tgob 50
Ctge tge 0 40f
Ctgeb tgeb 0 40f
Ctgo tgo 0 40f
Ctgob tgob 0 40f

* CODES
* Only the even A trim moves. Even B stays at 16 and h1 at 0.
Vhi hi 0 {vdd}
Vlo lo 0 0
Vt4 t4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
Vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt0 t0 0 {vdd*(trim-2*floor(trim/2))}

* EVEN HALF
xeven slp sln tge tgeb tgo tgob sp sn qep qen t4 t3 t2 t1 t0 hi lo lo lo lo
+ lo lo lo lo lo lo lo vdd vddl 0 vbn dfe_half
xc2ce qep qen date vdd 0 vbn cml2cmos
Cest_qep qep 0 10f ; wire estimate
Cest_qen qen 0 10f ; wire estimate

* ODD HALF
* Calibration pins the odd retiming latch to 1, so the even select is held at A here at the CML levels.
* The odd slicers are reduced to the input side that loads the CTLE, TGs on the odd phase and input pairs.
Vselp sps 0 {vdd}
Vseln sns 0 {vdd-0.4}
Rsp sps sp 390
Rsn sns sn 390
xloadp slp tgo tgob vdd vddl 0 slicer_inputs
xloadn sln tgo tgob vdd vddl 0 slicer_inputs

.subckt slicer_inputs in tg tgb vdd vddl vss
XMtgpa in tgb ga vddl sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1 ; TG and input device as in the latch
XMtgna in tg ga vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMina drain ga trk vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
XMtgpb in tgb gb vddl sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
XMtgnb in tg gb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMinb drain gb trk vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
Vdrain drain vss {vdd-0.25} ; latch outputs while tracking
Vtrk trk vss 0.62 ; input pair sources while tracking
Cest_ga ga vss 2f ; wire estimate
Cest_gb gb vss 2f ; wire estimate
.ends slicer_inputs

.control
let per = 666.667e-12
let tfirst = 50e-12
let tdecide = 300e-12
let nskip = 1
let ndec = 3
let ntrial = nskip + ndec
let width = 8e-3
let tolerance = 0.25e-3
let rawtolerance = 0.5e-3
let stepguess = 3.3e-3
let gainstep = 8e-3

* STATE
* Kept in the const plot, because the measurement transient starts a new plot.
let phase = 0
let trials = 0
let fresh = 0
let code = 0
let bitval = 16
let trial = 16
let vp = 0
let vlow = 0
let vhigh = 0
let tol = tolerance
let okl = 0
let okh = 0
let edge = 0
let rpad = 0
let rawpad = 0
let vsla = 0
let vslb = 0
let strong = 1
let found = 0

* TRIALS
* Each trial holds its codes for ntrial periods of the even clock and counts the last ndec decisions
* of even slicer A, read at its outputs. The slicer input is read at the same instants, while the slicer
* holds with its TGs off, because near the threshold its kickback on a reopening TG moves the input by up
* to 1 mV for the rest of the track phase. The transient stops after each trial, the codes of the next
* are applied, and it resumes.
let tend = tfirst + (ntrial - 1)*per + tdecide + 5e-12
stop when time > $&tend
tran 20p 100n
while phase < 5
  let dq = v(xeven.ap) - v(xeven.an)
  let vin = v(slp) - v(sln)
  let ones = 0
  let vsl = 0
  let k = trials*ntrial + nskip
  while k < (trials + 1)*ntrial
    let tr = tfirst + k*per + tdecide
    meas tran dk find dq at=$&tr
    meas tran vk find vin at=$&tr
    if dk > 0
      let ones = ones + 1
    end
    let vsl = vsl + vk/ndec
    let k = k + 1
  end
  let above = 0
  if 2*ones > ndec
    let above = 1
  end
  let const.trials = trials + 1
  let current = phase

  * CALIBRATION
  * cal high, the inputs shorted inside the CTLE. A trial code is kept when more than half of its
  * decisions are ones, because its threshold is then still below the input.
  if current = 0
    if above = 1
      let const.code = trial
    end
    let const.bitval = bitval/2
    let const.trial = code + bitval
    if bitval < 1
      let const.phase = 1
      let const.fresh = 1
      let const.trial = code
      let const.vlow = -width
      let const.vhigh = width
    end
  end

  * CTLE GAIN
  * From two trials at code 16 decided firmly as ones, gainstep and twice gainstep above the threshold.
  if current = 3
    let const.vsla = vsl
    if ones < ndec
      let const.strong = 0
    end
    let const.phase = 4
    let const.vp = rawpad + 2*gainstep
  end
  if current = 4
    let const.vslb = vsl
    if ones < ndec
      let const.strong = 0
    end
    let const.phase = 5
    let const.found = strong
  end

  * THRESHOLD SEARCH
  * Bisection on the pad differential, first at the calibrated code, then at code 16. An end of the
  * bracket that no trial has confirmed is tried once the bracket is narrow, and the bracket moves out
  * by its width when the threshold lies beyond it.
  if current = 1 | current = 2
    if edge = 0
      if above = 1
        let const.vhigh = vp
        let const.okh = 1
      else
        let const.vlow = vp
        let const.okl = 1
      end
    end
    if edge = 1
      if above = 1
        let const.okh = 1
      else
        let const.vlow = vhigh
        let const.vhigh = vhigh + 2*width
        let const.okl = 1
      end
    end
    if edge = 2
      if above = 0
        let const.okl = 1
      else
        let const.vhigh = vlow
        let const.vlow = vlow - 2*width
        let const.okh = 1
      end
    end
    let settled = okl*okh
    if vhigh - vlow > tol
      let settled = 0
    end
    if settled = 1
      if current = 2
        let const.rawpad = (vlow + vhigh)/2
        let const.phase = 3
      end
      if current = 1
        let const.rpad = (vlow + vhigh)/2
        let const.phase = 2
        let const.trial = 16
        let const.tol = rawtolerance
        let const.vlow = rpad - (code - 16)*stepguess - width/2
        let const.vhigh = vlow + width
        let const.okl = 0
        let const.okh = 0
        if code = 16
          let const.rawpad = rpad
          let const.phase = 3
        end
      end
    end
  end
  if current < 3
    if phase = 3
      let const.trial = 16
      let const.vp = rawpad + gainstep
    end
  end
  if current > 0
    if phase < 3
      let const.edge = 0
      let const.vp = (vlow + vhigh)/2
      if vhigh - vlow < tol
        if okh = 0
          let const.edge = 1
          let const.vp = vhigh
        end
        if okh = 1
          let const.edge = 2
          let const.vp = vlow
        end
      end
    end
  end
  if trials >= 40
    let const.phase = 5
  end

  * NEXT TRIAL
  * Releasing cal takes a new operating point at the calibrated code, because the CTLE needs several ns
  * to settle from the calibration pair to the signal pair.
  delete all
  if fresh = 1
    let const.fresh = 0
    alterparam calon = 0
    alterparam trim = $&code
    reset
    let const.trials = 0
    let tend = tfirst + (ntrial - 1)*per + tdecide + 5e-12
    stop when time > $&tend
    tran 20p 100n
  end
  if phase < 5
    if trials > 0
      let vsrc = vp
      alter vfarp dc=$&vsrc
      let vsrc = -vp
      alter vfarn dc=$&vsrc
      let vsupply = v(vdd)[0]
      let b4 = vsupply*floor(trial/16)
      let b3 = vsupply*(floor(trial/8) - 2*floor(trial/16))
      let b2 = vsupply*(floor(trial/4) - 2*floor(trial/8))
      let b1 = vsupply*(floor(trial/2) - 2*floor(trial/4))
      let b0 = vsupply*(trial - 2*floor(trial/2))
      alter vt4 dc=$&b4
      alter vt3 dc=$&b3
      alter vt2 dc=$&b2
      alter vt1 dc=$&b1
      alter vt0 dc=$&b0
      let tend = tfirst + ((trials + 1)*ntrial - 1)*per + tdecide + 5e-12
      stop when time > $&tend
      resume
    end
  end
end

* FIGURES
* Both thresholds are found on the pad differential and referred to the slicer input through this
* sample's CTLE gain.
if found = 1
  let ctle_gain = (vslb - vsla)/gainstep
  let residual_mv = 1e3*abs(ctle_gain*rpad)
  let raw_mv = 1e3*ctle_gain*rawpad
  let trim_code = code
  print residual_mv raw_mv trim_code ctle_gain
else
  echo search or gain trials failed, figures not printed
end
.endc
.end
