Slicer clock-to-Q under a latch-supply droop from the neighbour's current step
.include spice/dfe_half.spice
.include bench/parts/package.spice
.param T=666.667p UI=333.333p t0=0.2n tedge=40p gap=25p
.param vcm=1.45 vin=0.01 ecode=16 ocode=16
.param istep=30m tstep=1n discharge=1
.options noinit

* SUPPLIES AND BIAS
* vddl reaches the die through the bench package, and the neighbour's step lands on the die node
Vdd vdd 0 {vdd}
Vboard board 0 {vdd}
xpkg board vddl package step={istep} at={tstep}
Iref vdd vbn 50u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Vdischarge discharge_flag 0 {discharge}

* TG CLOCKS
* tge falls centred on t0 + 2k UI and tgo on t0 + (2k+1) UI, and each rises gap after the other has fallen
Vtge tges 0 PULSE({vdd} 0 {t0-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgeb tgebs 0 PULSE(0 {vdd} {t0-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgo tgos 0 PULSE({vdd} 0 {t0+UI-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgob tgobs 0 PULSE(0 {vdd} {t0+UI-tedge/2} {tedge} {tedge} {UI+gap} {T})
Rtge tges tge 50
Rtgeb tgebs tgeb 50
Rtgo tgos tgo 50
Rtgob tgobs tgob 50
Ctge tge 0 40f
Ctgeb tgeb 0 40f
Ctgo tgo 0 40f
Ctgob tgob 0 40f

* SLICER INPUT
* 10 mV whose sign flips every period, so each half's samples alternate, negative at each half's first edge
Vdp dps 0 PULSE({vcm+vin/2} {vcm-vin/2} {t0-T/4} 40p 40p {T-40p} {2*T})
Vdn dns 0 PULSE({vcm-vin/2} {vcm+vin/2} {t0-T/4} 40p 40p {T-40p} {2*T})
Rdp dps slp 200
Rdn dns sln 200
Cslp slp 0 20f
Csln sln 0 20f

* CODES
* slicer A of each half takes the trim code that its calibration finds below, slicer B stays at zero
Vhi hi 0 {vdd}
Vlo lo 0 0
Vea4 ea4 0 {vdd*(floor(ecode/16)-2*floor(ecode/32))}
Vea3 ea3 0 {vdd*(floor(ecode/8)-2*floor(ecode/16))}
Vea2 ea2 0 {vdd*(floor(ecode/4)-2*floor(ecode/8))}
Vea1 ea1 0 {vdd*(floor(ecode/2)-2*floor(ecode/4))}
Vea0 ea0 0 {vdd*(ecode-2*floor(ecode/2))}
Voa4 oa4 0 {vdd*(floor(ocode/16)-2*floor(ocode/32))}
Voa3 oa3 0 {vdd*(floor(ocode/8)-2*floor(ocode/16))}
Voa2 oa2 0 {vdd*(floor(ocode/4)-2*floor(ocode/8))}
Voa1 oa1 0 {vdd*(floor(ocode/2)-2*floor(ocode/4))}
Voa0 oa0 0 {vdd*(ocode-2*floor(ocode/2))}

* HALVES AS IN THE LANE, H1 OFF
xeven slp sln tge tgeb tgo tgob qop qon qep qen ea4 ea3 ea2 ea1 ea0 hi lo lo lo lo
+ lo lo lo lo lo lo lo vdd vddl 0 vbn dfe_half
xodd slp sln tgo tgob tge tgeb qep qen qop qon oa4 oa3 oa2 oa1 oa0 hi lo lo lo lo
+ lo lo lo lo lo lo lo vdd vddl 0 vbn dfe_half
xc2ce qep qen date vdd 0 vbn cml2cmos
xc2co qop qon dato vdd 0 vbn cml2cmos

.control
let per = 666.667e-12
let npos = 6

* RUN START AND SAVED NETS
* Every source holds its first value until the first TG edge (t0 - tedge/2) or, with a 10 mV input,
* until the input's first edge a quarter period before t0. The circuit rests at its operating point until
* then, so t0 only shifts the run: the trim runs start at 50 ps and the runs under test at 0.2 ns.
* Only the probed nets are saved, because every control line walks all stored vectors.
let tquiet = 50e-12
let tactive = 0.2e-9
set probes = ( vddl xeven.ckp xeven.ckn xeven.ap xeven.an xodd.ckp xodd.ckn xodd.ap xodd.an )
let tfirst = tactive
let ts0 = tfirst + 0.6e-9
let tstop = ts0 + per + 2.4e-9
let nedge = floor((tstop - tfirst - per/2 - 350e-12)/per) + 1
let nruns = npos + 1
let nrow = 2*nedge
let tq = vector(nruns*nrow)*0
let vl = vector(nruns*nrow)*0
let ok = vector(nruns*nrow)*0

* TRIM CALIBRATION
* Slicer A of each half is trimmed as the lane's calibration does it: a successive approximation from
* the top bit, keeping a trial code when at least two of three decisions at zero input are ones, with a
* quiet supply. Without it a systematic offset of the drawn block near 10 mV would leave the 10 mV
* samples undecided.
alterparam vin = 0
alterparam istep = 0
let tcold = tquiet
alterparam t0 = $&tcold
let ecal = 0
let ocal = 0
let bitval = 16
let tcal = tcold + 3*per + per/2 + 300e-12
while bitval > 0.5
  setplot const
  let etrial = ecal + bitval
  let otrial = ocal + bitval
  alterparam ecode = $&etrial
  alterparam ocode = $&otrial
  reset
  save $probes
  tran 10p $&tcal
  let de = v(xeven.ap) - v(xeven.an)
  let dodd = v(xodd.ap) - v(xodd.an)
  let eones = 0
  let oones = 0
  let k = 1
  while k < 4
    let te_k = tcold + k*per + 280e-12
    let to_k = te_k + per/2
    meas tran dek find de at=$&te_k
    meas tran dok find dodd at=$&to_k
    if dek > 0
      let eones = eones + 1
    end
    if dok > 0
      let oones = oones + 1
    end
    let k = k + 1
  end
  if eones > 1
    let const.ecal = const.etrial
  end
  if oones > 1
    let const.ocal = const.otrial
  end
  let const.bitval = const.bitval/2
end
setplot const
alterparam ecode = $&ecal
alterparam ocode = $&ocal
alterparam vin = 0.01
alterparam t0 = $&tfirst
echo "trim_even_code = $&ecal"
echo "trim_odd_code = $&ocal"

* RUNS
* run 0 has a quiet supply, run p steps the neighbour at ts0 + (p-1) T/npos
let run = 0
while run < nruns
  setplot const
  let ts = ts0 + (run - 1)*per/npos
  let amp = 0.03
  if run = 0
    let ts = ts0
    let amp = 0
  end
  alterparam istep = $&amp
  alterparam tstep = $&ts
  reset
  save $probes

  * without the discharge pair, for comparison only
  if @vdischarge[dc] < 0.5
    foreach half xeven xodd
      foreach lat xsa xsb xret
        alter @m.{$half}.{$lat}.xmdis1.msky130_fd_pr__nfet_01v8_lvt[m] = 1e-6
        alter @m.{$half}.{$lat}.xmdis2.msky130_fd_pr__nfet_01v8_lvt[m] = 1e-6
        alter @m.{$half}.{$lat}.xmds1.msky130_fd_pr__nfet_01v8_lvt[m] = 1e-6
        alter @m.{$half}.{$lat}.xmds2.msky130_fd_pr__nfet_01v8_lvt[m] = 1e-6
        alter @m.{$half}.{$lat}.xmdt.msky130_fd_pr__nfet_01v8[m] = 1e-6
      end
    end
  end

  tran 5p $&tstop
  let h = 0
  foreach half xeven xodd
    let dck = v({$half}.ckp) - v({$half}.ckn)
    let da = v({$half}.ap) - v({$half}.an)
    let k = 0
    while k < nedge
      let kk = k + 1
      meas tran te when dck=0 rise=$&kk
      let tset = te + 300e-12
      meas tran dfin find da at=$&tset
      meas tran vedge find v(vddl) at=$&te
      let level = dfin/2
      if dfin > 0
        meas tran tx when da=$&level rise=1 td=$&te
      else
        meas tran tx when da=$&level fall=1 td=$&te
      end
      let idx = run*nrow + h*nedge + k
      let const.tq[idx] = tx - te
      let const.vl[idx] = vedge
      let want = 2*(k % 2) - 1
      if dfin*want > 0.1
        let const.ok[idx] = 1
      end
      let k = k + 1
    end
    let h = h + 1
  end
  let run = run + 1
end

* CHANGE AGAINST THE QUIET RUN, EDGE BY EDGE
* droop_mv is the least, over the step positions, of the droop at that position's lowest edge
setplot const
let worst = 0
let trough_least = 1
let wrong = 0
let quiet_sum = 0
let run = 0
while run < nruns
  let trough = 0
  let k = 0
  while k < nrow
    let idx = run*nrow + k
    let shift = abs(tq[idx] - tq[k])
    let droop = vl[k] - vl[idx]
    let worst = max(worst, shift)
    let trough = max(trough, droop)
    let wrong = wrong + 1 - ok[idx]
    if run = 0
      let quiet_sum = quiet_sum + tq[k]
    end
    let k = k + 1
  end
  if run > 0
    let trough_least = min(trough_least, trough)
  end
  let run = run + 1
end
let tcq_quiet_ps = 1e12*quiet_sum/nrow
let droop_mv = trough_least*1e3
let tcq_shift_ps = worst*1e12
echo "wrong_decisions = $&wrong"
echo "tcq_quiet_ps = $&tcq_quiet_ps"
if wrong = 0
  echo "droop_mv = $&droop_mv"
  echo "tcq_shift_ps = $&tcq_shift_ps"
else
  echo "a slicer decided wrong, so no clock-to-Q change is given"
end
.endc
.end
