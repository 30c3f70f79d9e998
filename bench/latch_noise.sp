noise at the slicer input, front end and slicer in the tracking state

.include bench/parts/rx_pad.spice
.include spice/dfe_half.spice
.options sparse

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vdd iref 50u
Xbias iref vdd 0 vbn bias

* MATCHED SOURCE, PADS, TERMINATION AND CTLE
Vsp srcp 0 dc 0 ac 1
Vsn srcn 0 dc 0 ac -1
Rsp srcp linep 50
Rsn srcn linen 50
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

* HALVES
* The even half tracks with its TGs passing and its outputs equalized, as it is up to the sampling
* instant, and the odd half holds.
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

* gain from the slicer input to the slicer A outputs
ac dec 10 1e6 1e11
let gain = mag((v(xeven.ap) - v(xeven.an)) / (v(slp) - v(sln)))
meas ac slicer_gain find gain at=1e6
set slicer_gain = "$&slicer_gain"

* output noise over the tracking bandwidth, referred to the slicer input by the low-frequency gain
noise v(xeven.ap, xeven.an) vsp dec 10 1e6 1e11
let noise_mv_rms = 1e3 * onoise_total / $slicer_gain
echo "noise_mv_rms = $&noise_mv_rms"
.endc
.end
