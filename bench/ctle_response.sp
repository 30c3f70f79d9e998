receiver front end ac response from a matched source to the slicer inputs

.include bench/parts/rx_pad.spice
.include spice/dfe_half.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vdd iref 50u
Xbias iref vdd 0 vbn bias

* SOURCE
* The channel's fitted ports are matched, so its far end is a 50 ohm source a side.
Vsp srcp 0 dc 0 ac 1
Vsn srcn 0 dc 0 ac -1
Rsp srcp linep 50
Rsn srcn linen 50

* PADS, TERMINATION AND CTLE
Xpad linep linen padp padn rx_pad
Xterm padp padn vdd 0 term
Vcal cal 0 0
XMcalp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcaln calb cal 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
Xctle padp padn cal calb slp sln vdd 0 vbn ctle
Cest_slp slp 0 20f ; wire estimate
Cest_sln sln 0 20f ; wire estimate

* SHIFT DAC AT ZERO SHIFT
Vshift6 shift6 0 {vdd}
Vshift0 shift0 0 0
xshift shift6 shift0 shift0 shift0 shift0 shift0 shift0 slp sln vdd 0 vbn shift_dac
Cest_slp_shift slp 0 4f ; wire estimate
Cest_sln_shift sln 0 4f ; wire estimate

* SLICER LOADS
* The even half tracks (TGs passing) and the odd half holds (TGs off), the state at every sampling
* instant, because the halves' TGs never pass together.
Vtge tge 0 {vdd}
Vtgeb tgeb 0 0
Vtgo tgo 0 0
Vtgob tgob 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
xeven slp sln tge tgeb tgo tgob qop qon qep qen hi lo lo lo lo hi lo lo lo lo
+ lo lo lo lo lo lo lo vdd vddl 0 vbn dfe_half
xodd slp sln tgo tgob tge tgeb qep qen qop qon hi lo lo lo lo hi lo lo lo lo
+ lo lo lo lo lo lo lo vdd vddl 0 vbn dfe_half

.control
op
let slicer_cm_v = (v(slp) + v(sln)) / 2
echo "slicer_cm_v = $&slicer_cm_v"
ac dec 100 1e6 5e10
let h = (v(slp) - v(sln)) / (v(srcp) - v(srcn))
let hre = real(h)
let him = imag(h)
set wr_singlescale
set wr_vecnames
wrdata ctle_response.txt hre him
let gain = db(h)
meas ac dc_gain_db find gain at=1e6
meas ac gain_1g5_db find gain at=1.5e9
let peak_db = vecmax(gain)
let npoints = length(gain)
let index = 0
let best = 0
while index < npoints
  if gain[index] > gain[best]
    let best = index
  end
  let index = index + 1
end
let peak_ghz = real(frequency[best]) / 1e9
echo "peak_db = $&peak_db"
echo "peak_ghz = $&peak_ghz"
.endc
.end
