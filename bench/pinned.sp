Two DFE halves with exactly one half's retiming latch pinned by its own force
.include spice/dfe_half.spice
.param T=666.667p UI=333.333p t0=0.4n tedge=40p gap=25p
.param vcm=1.45 vin=0.05 tswitch=5.8n
.options noinit

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vdd vbn 50u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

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
* 50 mV whose sign flips every period, so each half's samples alternate
Vdp dps 0 PULSE({vcm+vin/2} {vcm-vin/2} {t0-T/4} 40p 40p {T-40p} {2*T})
Vdn dns 0 PULSE({vcm-vin/2} {vcm+vin/2} {t0-T/4} 40p 40p {T-40p} {2*T})
Rdp dps slp 200
Rdn dns sln 200
Cslp slp 0 20f
Csln sln 0 20f

* CODES AND FORCE
* trims at zero and h1 off, as during calibration. The odd half is pinned to 1 first, then the even half to 0.
Vhi hi 0 {vdd}
Vlo lo 0 0
Vfeo feos 0 PWL(0 {vdd} {tswitch} {vdd} {tswitch+100p} 0)
Vfee fees 0 PWL(0 0 {tswitch} 0 {tswitch+100p} {vdd})
Rfeo feos force_en_o 200
Rfee fees force_en_e 200

* HALVES AS IN THE LANE
xeven slp sln tge tgeb tgo tgob qop qon qep qen hi lo lo lo lo hi lo lo lo lo
+ lo lo lo lo lo force_en_e lo vdd vddl 0 vbn dfe_half
xodd slp sln tgo tgob tge tgeb qep qen qop qon hi lo lo lo lo hi lo lo lo lo
+ lo lo lo lo lo force_en_o hi vdd vddl 0 vbn dfe_half
xc2ce qep qen date vdd 0 vbn cml2cmos
xc2co qop qon dato vdd 0 vbn cml2cmos

.control
let per = 666.667e-12
let ui = 333.333e-12
let tstart = 0.4e-9
let tswitch = 5.8e-9
let nbits = 16
let tstop = tstart + (nbits + 1)*per
tran 5p $&tstop

* RETIMED BITS
* each half's retiming latch is read 200 ps after its TG close, and a read within two periods of the
* force change is skipped
let qe = v(qep) - v(qen)
let qo = v(qop) - v(qon)
let toggles_other = 0
let toggles_pinned = 0
let pinned_wrong = 0
let laste = 0
let lasto = 0
let valid = 0
let k = 1
while k < nbits
  let te = tstart + (2*k + 1)*ui + 200e-12
  let to = te + ui
  meas tran ve find qe at=$&te
  meas tran vo find qo at=$&to
  let be = ve gt 0
  let bo = vo gt 0
  let counted = 1
  if te gt tswitch - per
    if te lt tswitch + 2*per
      let counted = 0
    end
  end
  if counted = 1
    if te lt tswitch
      let pinned_wrong = pinned_wrong + 1 - bo
      if valid = 1
        let toggles_other = toggles_other + abs(be - laste)
        let toggles_pinned = toggles_pinned + abs(bo - lasto)
      end
    else
      let pinned_wrong = pinned_wrong + be
      if valid = 1
        let toggles_other = toggles_other + abs(bo - lasto)
        let toggles_pinned = toggles_pinned + abs(be - laste)
      end
    end
  end
  let valid = counted
  let laste = be
  let lasto = bo
  let k = k + 1
end
echo "toggles_other = $&toggles_other"
echo "toggles_pinned = $&toggles_pinned"
echo "pinned_wrong = $&pinned_wrong"
.endc
.end
