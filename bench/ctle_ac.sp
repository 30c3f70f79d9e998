ctle ac response with termination, pads and slicer input load

.param rsrc=50 cpad=200f

.subckt slicer_load in vdd vss
XMtgn in vdd gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMtgp in vss gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMpair drain gate tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
Vtail tail vss 0.8
Vdrain drain vss {vdd-0.2}
Cest_in in vss 20f ; wire estimate
.ends slicer_load

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Iref vdd iref 50u
Vcal cal 0 0
Vcalb calb 0 {vdd}

* SOURCE, PADS AND TERMINATION
* Each side's source is 1 V so that the matched pad differential is 1 V, and every gain reads against the pads.
Vsp srcp 0 dc 0 ac 1
Vsn srcn 0 dc 0 ac -1
Rsp srcp cp {rsrc}
Rsn srcn cn {rsrc}
Cacp cp padp 100n
Cacn cn padn 100n
Cpadp padp 0 {cpad}
Cpadn padn 0 {cpad}

Xbias iref vdd 0 vbn bias
Xterm padp padn vdd 0 term
Xctle padp padn cal calb outp outn vddc 0 vbn ctle
Xloadp outp vdd 0 slicer_load
Xloadn outn vdd 0 slicer_load

.control
op
let out_cm_v = (v(outp) + v(outn)) / 2
let ctle_current_ma = -i(vddc) * 1e3
print out_cm_v
print ctle_current_ma
ac dec 40 1e6 2e10
let gain = db(v(outp) - v(outn))
meas ac g_low find gain at=1e6
meas ac g_1g5 find gain at=1.5e9
let dc_gain_db = g_low
let gain_1g5_db = g_1g5
let npoints = length(gain)
let index = 0
let best = 0
while index < npoints
  if gain[index] > gain[best]
    let best = index
  end
  let index = index + 1
end
let peak_gain_db = gain[best]
let peak_freq_ghz = real(frequency[best]) / 1e9
print dc_gain_db
print peak_gain_db
print peak_freq_ghz
print gain_1g5_db
.endc
.end
