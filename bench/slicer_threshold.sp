slicer_threshold: input-referred thresholds of a DFE half slicer pair over trim and h1 codes
.include spice/dfe_half.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vdd vbn 50u
XMref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* CODES
.param trim=16 h1=0
Vt4 t4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
Vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
Vh4 h4 0 {vdd*(floor(h1/16)-2*floor(h1/32))}
Vh3 h3 0 {vdd*(floor(h1/8)-2*floor(h1/16))}
Vh2 h2 0 {vdd*(floor(h1/4)-2*floor(h1/8))}
Vh1 h1b 0 {vdd*(floor(h1/2)-2*floor(h1/4))}
Vh0 h0 0 {vdd*(h1-2*floor(h1/2))}
Vtrimcode tcode 0 {trim}
Vh1code hcode 0 {h1}

* CLOCKS
* tg closes at tclose, halfway through its edge, and stays closed 20 ps past half a period
* tgx is the other half's pair, half a period later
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

* CTLE OUTPUT RAMP
* Every other cycle the input drops by vreset, so each measured decision follows a full negative
* one and the latch memory is the same for every code. The ramp holds at vstart for the first
* measured cycle and then rises by slope each measured cycle.
.param vcm=1.45 vstart=-0.03 slope=2m ncyc=40 vreset=0.1
.param tramp={tclose+1.5*per} tend={tclose+ncyc*per}
Vinp rp 0 PWL(0 {vcm+vstart/2} {tramp} {vcm+vstart/2} {tend} {vcm+(vstart+slope*(ncyc-1.5)/2)/2})
Vinn rn 0 PWL(0 {vcm-vstart/2} {tramp} {vcm-vstart/2} {tend} {vcm-(vstart+slope*(ncyc-1.5)/2)/2})
Vrsp sinp rp PULSE(0 {-vreset/2} {tclose-per/2} 40p 40p {per-40p} {2*per})
Vrsn sinn rn PULSE(0 {vreset/2} {tclose-per/2} 40p 40p {per-40p} {2*per})
Rinp sinp inp 300
Rinn sinn inn 300
Cinp inp 0 60f
Cinn inn 0 60f

* ONE DFE HALF
* slicer A is xhalf.ap/an and slicer B xhalf.bp/bn, both on the same trim code
Vsp sp 0 {vdd}
Vsn sn 0 {vdd-0.4}
Vfen fen 0 0
Vfval fval 0 0
Xhalf inp inn tg tgb tgx tgxb sp sn qp qn t4 t3 t2 t1 t0 t4 t3 t2 t1 t0 h4 h3 h2 h1b h0 fen fval vdd vddl 0 vbn dfe_half
Cqp qp 0 10f
Cqn qn 0 10f

.control
* JOB LIST
* codes (trim, h1) measured on both slicers, the last pair being the deck's own .param codes
compose jt values 16 17 15 0 31 16 16 16 16 16
compose jh values 0 0 0 0 0 1 15 16 31 0
let ra = vector(10)*0
let rb = vector(10)*0
let fa = vector(10)*0
let fb = vector(10)*0
let per = 666.667e-12
let tclose = 0.5e-9
let tdecide = 300e-12
let blo = vector(2)*0
let bhi = vector(2)*0
let bfound = vector(2)*0
let kf = 0
let pass = 0
op
let const.jt[9] = v(tcode)
let const.jh[9] = v(hcode)
setplot const
destroy all
let job = 0
while job < 10
  let bfound = vector(2)*0
  let side = 0
  while side < 2
    setplot const
    let done = fa[job]
    let r = ra
    if side = 1
      let done = fb[job]
      let r = rb
      if job = 9
        let done = 1
      end
    end
    let undone = vector(2)
    let undone[0] = 1 - fa[job]
    let undone[1] = 1 - fb[job]
    * PREDICTED COARSE WINDOW
    * the prediction from earlier codes only places the window, which moves until the slicer flips inside it
    let st = r[1] - r[0]
    let sh = r[5] - r[0]
    let ctr = 0
    let h = 0.03
    if job > 0
      let ctr = r[0]
      let h = 0.008
    end
    if job = 2
      let ctr = r[0] - st
    end
    if job = 3
      let ctr = r[0] - 16*st
      let h = 0.008 + 3.2*abs(st)
    end
    if job = 4
      let ctr = r[0] + 15*st
      let h = 0.008 + 3*abs(st)
    end
    if job = 6
      let ctr = r[0] + 15*sh
      let h = 0.008 + 3*abs(sh)
    end
    if job = 7
      let ctr = r[6] + sh
    end
    if job = 8
      let ctr = r[0] + 31*sh
      let h = 0.008 + 6*abs(sh)
    end
    if job = 9
      let ctr = r[0] + (jt[9] - 16)*st + jh[9]*sh
      let h = 0.01 + 0.2*abs((jt[9] - 16)*st) + 0.2*abs(jh[9]*sh)
    end
    let lo = ctr - h
    let hi = ctr + h
    let try = 0
    if done = 1
      let try = 7
    end
    let pass = 0
    * COARSE SEARCH, THEN ONE FINE RAMP ACROSS THE BRACKET
    while try < 7
      setplot const
      let slope = 0.002
      if hi - lo > 0.04
        let slope = 0.004
      end
      if pass = 1
        let lo = blo[side] - 0.00025
        let hi = bhi[side] + 0.00025
        let slope = 0.00025
        if bfound[1 - side] = 1
          if undone[1 - side] = 1
            let lo = min(lo, blo[1 - side] - 0.00025)
            let hi = max(hi, bhi[1 - side] + 0.00025)
          end
        end
      end
      let ncyc = 2*ceil((hi - lo)/slope) + 3
      let tstop = tclose + ncyc*per + 350e-12
      let codet = jt[job]
      let codeh = jh[job]
      alterparam trim = $&codet
      alterparam h1 = $&codeh
      alterparam vstart = $&lo
      alterparam slope = $&slope
      alterparam ncyc = $&ncyc
      reset
      tran 5p $&tstop
      let vin = v(sinp) - v(sinn)
      let vqa = v(xhalf.ap) - v(xhalf.an)
      let vqb = v(xhalf.bp) - v(xhalf.bn)
      * FIRST POSITIVE MEASURED DECISION OF EACH SLICER
      let ka = 0
      let kb = 0
      let k = 1
      while k < ncyc
        let tk = tclose + k*per + tdecide
        meas tran da find vqa at=$&tk
        meas tran db find vqb at=$&tk
        if ka = 0
          if da > 0
            let ka = k
          end
        end
        if kb = 0
          if db > 0
            let kb = k
          end
        end
        let k = k + 2
      end
      let q = 0
      while q < 2
        let kq = ka
        if q = 1
          let kq = kb
        end
        if kq > 1
          let t1 = tclose + (kq - 2)*per
          let t2 = tclose + kq*per
          meas tran v1 find vin at=$&t1
          meas tran v2 find vin at=$&t2
          if pass = 0
            let const.blo[q] = v1
            let const.bhi[q] = v2
            let const.bfound[q] = 1
          else
            if q = 0
              let const.ra[job] = (v1 + v2)/2
              let const.fa[job] = 1
            else
              let const.rb[job] = (v1 + v2)/2
              let const.fb[job] = 1
            end
          end
        end
        let q = q + 1
      end
      let const.kf = ka
      if side = 1
        let const.kf = kb
      end
      setplot const
      destroy all
      let try = try + 1
      if pass = 1
        let try = 7
      end
      if bfound[side] = 1
        let pass = 1
      end
      * MOVE THE COARSE WINDOW WHEN THE SEARCHED SLICER DID NOT FLIP INSIDE IT
      if pass = 0
        if kf = 1
          let hi = lo + 0.002
          let lo = lo - 2*h
          let h = 2*h
        end
        if kf = 0
          let lo = hi - 0.002
          let hi = hi + 2*h
          let h = 2*h
        end
      end
    end
    setplot const
    let side = side + 1
  end
  setplot const
  let codet = jt[job]
  let codeh = jh[job]
  let tha = 1e3*ra[job]
  let thb = 1e3*rb[job]
  echo code trim $&codet h1 $&codeh threshold_a_mv $&tha threshold_b_mv $&thb
  let job = job + 1
end

* FIGURES
setplot const
let found = fa[0]*fa[1]*fa[2]*fa[3]*fa[4]*fa[5]*fa[6]*fa[7]*fa[8]*fb[0]*fb[1]*fb[2]*fb[3]*fb[4]*fb[5]*fb[6]*fb[7]*fb[8]
if found = 1
  let stepa = max(max(abs(ra[1] - ra[0]), abs(ra[0] - ra[2])), abs(ra[4] - ra[3])/31)
  let stepb = max(max(abs(rb[1] - rb[0]), abs(rb[0] - rb[2])), abs(rb[4] - rb[3])/31)
  let trim_step_mv = 1e3*max(stepa, stepb)
  let trim_range_neg_mv = 1e3*min(ra[0] - ra[3], rb[0] - rb[3])
  let trim_range_pos_mv = 1e3*min(ra[4] - ra[0], rb[4] - rb[0])
  let hstepa = max(max(abs(ra[5] - ra[0]), abs(ra[7] - ra[6])), abs(ra[8] - ra[0])/31)
  let hstepb = max(max(abs(rb[5] - rb[0]), abs(rb[7] - rb[6])), abs(rb[8] - rb[0])/31)
  let h1_step_mv = 1e3*max(hstepa, hstepb)
  let h1_range_mv = 1e3*min(ra[8] - ra[0], rb[0] - rb[8])
  print trim_step_mv trim_range_neg_mv trim_range_pos_mv h1_step_mv h1_range_mv
else
  echo trim and h1 figures not printed, a threshold search failed
end
if fa[9] = 1
  let threshold_mv = 1e3*ra[9]
  print threshold_mv
end
.endc
.end
