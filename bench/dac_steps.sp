dac_steps: quick slicer thresholds of one DFE half over trim, h1 and shift codes
.include spice/dfe_half.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vdd iref 50u
Xbias iref vdd 0 vbn bias

* CTLE AND SHIFT DAC
* The far end holds zero differential. The operating point of this pair gives the shift step and the common
* mode at which the slicers below are driven.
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
Vs6 s6 0 {vdd}
Vs5 s5 0 0
Vs4 s4 0 0
Vs3 s3 0 0
Vs2 s2 0 0
Vs1 s1 0 0
Vs0 s0 0 0
Xshift s6 s5 s4 s3 s2 s1 s0 slp sln vdd 0 vbn shift_dac
Cest_slp slp 0 24f ; wire estimate, as in the lane
Cest_sln sln 0 24f ; wire estimate, as in the lane

* SLICER INPUT DRIVE
* Each input level comes through the CTLE's own load resistor, so it settles as the CTLE output does.
Vinp drvp 0 1.4
Vinn drvn 0 1.4
XRinp drvp inp 0 sky130_fd_pr__res_high_po w=2.85 l=1.2 m=1
XRinn drvn inn 0 sky130_fd_pr__res_high_po w=2.85 l=1.2 m=1
Cest_inp inp 0 24f ; wire estimate, as in the lane
Cest_inn inn 0 24f ; wire estimate, as in the lane

* TG CLOCKS
* tg closes at tclose + k per, halfway through its edge, and stays closed 20 ps past half a period.
.param per=666.667p tedge=40p tclose=0.5n
Vtg stg 0 PULSE({vdd} 0 {tclose-tedge/2} {tedge} {tedge} {per/2+20p-tedge} {per})
Vtgb stgb 0 PULSE(0 {vdd} {tclose-tedge/2} {tedge} {tedge} {per/2+20p-tedge} {per})
Vtgx stgx 0 PULSE(0 {vdd} {tclose+20p-tedge/2} {tedge} {tedge} {per/2-20p-tedge} {per})
Vtgxb stgxb 0 PULSE({vdd} 0 {tclose+20p-tedge/2} {tedge} {tedge} {per/2-20p-tedge} {per})
Rtg stg tg 100
Rtgb stgb tgb 100
Rtgx stgx tgx 100
Rtgxb stgxb tgxb 100
Ctg tg 0 60f
Ctgb tgb 0 60f
Ctgx tgx 0 60f
Ctgxb tgxb 0 60f

* CODES
Va4 a4 0 {vdd}
Va3 a3 0 0
Va2 a2 0 0
Va1 a1 0 0
Va0 a0 0 0
Vb4 b4 0 {vdd}
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Vh4 h4 0 0
Vh3 h3 0 0
Vh2 h2 0 0
Vh1 h1 0 0
Vh0 h0 0 0
Vlow low 0 0
Vsel sp 0 {vdd}
Vseln sn 0 {vdd-0.4}

* ONE DFE HALF
* slicer A is xhalf.ap/an and slicer B xhalf.bp/bn
Xhalf inp inn tg tgb tgx tgxb sp sn qp qn a4 a3 a2 a1 a0 b4 b3 b2 b1 b0
+ h4 h3 h2 h1 h0 low low vdd vddl 0 vbn dfe_half
Cqp qp 0 10f
Cqn qn 0 10f

* A 1 Tohm shunt on every node lets the operating point converge at ff_m40C_1v89, where the front end's
* high-impedance nodes otherwise defeat gmin and source stepping. It moves no figure by a measurable amount.
.options rshunt=1e12

.control
* SHIFT STEP AND COMMON MODE
op
let vsupply = v(vdd)
let vzero = v(slp) - v(sln)
let vcm = (v(slp) + v(sln))/2
alter vs5 dc = $&vsupply
alter vs4 dc = $&vsupply
alter vs3 dc = $&vsupply
alter vs2 dc = $&vsupply
alter vs1 dc = $&vsupply
alter vs0 dc = $&vsupply
op
let vtop = v(slp) - v(sln)
setplot const
let vsupply = op1.vsupply
let vcm = op1.vcm
let shift_total = op1.vzero - op2.vtop
destroy all
setplot const
alter vs5 dc = 0
alter vs4 dc = 0
alter vs3 dc = 0
alter vs2 dc = 0
alter vs1 dc = 0
alter vs0 dc = 0

* THRESHOLD SEARCH
* Three code sets: trim 16 on both slicers, trim 0 on A and 31 on B, then trim 16 with h1 16.
* One transient carries every search. It stops 300 ps after each TG close, reads both slicers, alters the
* drive level and resumes, so the level changes while the TGs still hold. Each level sits at the middle of
* the wider of the two open brackets, and each slicer's decision narrows its own bracket.
let per = 666.667e-12
let tclose = 0.5e-9
let tread = 300e-12
let resolution = 0.2e-3
let lo = vector(6)
let hi = vector(6)
let lo[0] = -0.012
let hi[0] = 0.012
let lo[1] = -0.012
let hi[1] = 0.012
let th = vector(6)
let lo0 = vector(6)
let hi0 = vector(6)
let period = 0
let run = 0
let level = 0
let tstop = 200e-9
let started = 0
while run < 3
  let settle = 1
  if run > 0
    let settle = 2
  end
  let lo0[2*run] = lo[2*run]
  let hi0[2*run] = hi[2*run]
  let lo0[2*run+1] = lo[2*run+1]
  let hi0[2*run+1] = hi[2*run+1]
  let busy = 1
  while busy = 1
    * LEVEL FOR THIS PERIOD
    let ka = 2*run
    let kb = 2*run + 1
    let wa = hi[ka] - lo[ka]
    let wb = hi[kb] - lo[kb]
    let level = (lo[ka] + hi[ka])/2
    if wb > wa
      let level = (lo[kb] + hi[kb])/2
    end
    * new codes settle for a period or two at a level below both brackets
    if settle > 0
      let level = lo[ka] - 0.05
    end
    let vp = vcm + level/2
    let vn = vcm - level/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    let tnext = tclose + period*per + tread
    if started = 0
      stop when time > $&tnext
      tran 5p $&tstop 0 20p
      let started = 1
    else
      delete all
      stop when time > $&tnext
      resume
    end
    * DECISIONS
    setplot tran1
    let last = length(time) - 1
    let da = v(xhalf.ap)[last] - v(xhalf.an)[last]
    let db = v(xhalf.bp)[last] - v(xhalf.bn)[last]
    setplot const
    let da = tran1.da
    let db = tran1.db
    let period = period + 1
    if settle > 0
      let settle = settle - 1
    else
      if level > lo[ka]
        if level < hi[ka]
          if da > 0
            let hi[ka] = level
          else
            let lo[ka] = level
          end
        end
      end
      if level > lo[kb]
        if level < hi[kb]
          if db > 0
            let hi[kb] = level
          else
            let lo[kb] = level
          end
        end
      end
      if hi[ka] - lo[ka] < resolution
        if hi[kb] - lo[kb] < resolution
          let busy = 0
        end
      end
    end
    if period > 120
      let busy = 0
    end
  end
  let th[ka] = (lo[ka] + hi[ka])/2
  let th[kb] = (lo[kb] + hi[kb])/2
  let tha = 1e3*th[ka]
  let thb = 1e3*th[kb]
  echo run $&run period $&period threshold_a_mv $&tha threshold_b_mv $&thb
  * NEXT CODES
  if run = 0
    alter va4 dc = 0
    alter vb3 dc = $&vsupply
    alter vb2 dc = $&vsupply
    alter vb1 dc = $&vsupply
    alter vb0 dc = $&vsupply
    let lo[2] = th[0] - 0.09
    let hi[2] = th[0] - 0.005
    let lo[3] = th[1] + 0.005
    let hi[3] = th[1] + 0.09
  end
  if run = 1
    alter va4 dc = $&vsupply
    alter vb3 dc = 0
    alter vb2 dc = 0
    alter vb1 dc = 0
    alter vb0 dc = 0
    alter vh4 dc = $&vsupply
    let lo[4] = th[0] + 0.02
    let hi[4] = th[0] + 0.14
    let lo[5] = th[1] - 0.14
    let hi[5] = th[1] - 0.02
  end
  let run = run + 1
end
* FIGURES
* A bracket that never left one of its ends means the threshold lay outside it, and nothing is printed.
let inside = 1
let k = 0
while k < 6
  if lo[k] <= lo0[k]
    let inside = 0
  end
  if hi[k] >= hi0[k]
    let inside = 0
  end
  let k = k + 1
end
if inside = 1
  let offset_a_mv = 1e3*th[0]
  let offset_b_mv = 1e3*th[1]
  print offset_a_mv offset_b_mv
  * Steps are printed only with the sign of the conventions (trim and h1 raise A, h1 lowers B).
  let trim_step_a_mv = 1e3*(th[0] - th[2])/16
  let trim_step_b_mv = 1e3*(th[3] - th[1])/15
  let h1_step_a_mv = 1e3*(th[4] - th[0])/16
  let h1_step_b_mv = 1e3*(th[1] - th[5])/16
  if trim_step_a_mv > 0
    print trim_step_a_mv
  end
  if trim_step_b_mv > 0
    print trim_step_b_mv
  end
  if h1_step_a_mv > 0
    if h1_step_b_mv > 0
      let h1_step_mv = (h1_step_a_mv + h1_step_b_mv)/2
      print h1_step_a_mv h1_step_b_mv h1_step_mv
    end
  end
else
  echo thresholds not printed, a search ended at an end of its bracket
end
if shift_total > 0
  let shift_step_mv = 1e3*shift_total/63
  print shift_step_mv
end
.endc
.end
