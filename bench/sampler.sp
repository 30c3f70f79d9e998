sampler: setup and hold of the first deserialiser flop, rising and falling data at 1.5 GHz

.include spice/dff.spice

* SWEEP
* The data toggle once a period, and each transition comes step later against its clock edge than the
* one before, so rising and falling data alternate and each sees every second offset. first and step
* are set at the sources. The clock inverter is the slower one, so the offsets at the flop come out
* 10 to 60 ps earlier, most for falling data.
.param period=666.667p tedge=40p tclock=1n
.param first=-160p step=2p count=141 lead=3
.param tdata={tclock+lead*period+first}
.csparam period={period}
.csparam count={count}
.csparam lead={lead}
.csparam tstop={tclock+(lead+count)*period+period/2}

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK
Vck sck 0 PULSE({vdd} 0 {tclock-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
Rck sck ckin 50
XMckp ck ckin vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XMckn ck ckin 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
Cck ck 0 20f ; wire estimate of cka

* DATA
Vdat sdat 0 PULSE({vdd} 0 {tdata-tedge/2} {tedge} {tedge} {period+step-tedge} {2*(period+step)})
Rdat sdat din 100
XMdp d din vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMdn d din 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
Cd d 0 10f ; wire estimate of de

* SAMPLER AND SHIFT REGISTER
* The sampler's q feeds a shift register on the same clock, and the register's flops are the rest of
* the 20 clock inputs on cka.
Xdut d ck q vdd 0 dff
Cq q 0 1f ; wire estimate
Xs1 q ck s1 vdd 0 dff
Xs2 s1 ck s2 vdd 0 dff
Xs3 s2 ck s3 vdd 0 dff
Xs4 s3 ck s4 vdd 0 dff
Xs5 s4 ck s5 vdd 0 dff
Xs6 s5 ck s6 vdd 0 dff
Xs7 s6 ck s7 vdd 0 dff
Xs8 s7 ck s8 vdd 0 dff
Xs9 s8 ck s9 vdd 0 dff
Xs10 s9 ck s10 vdd 0 dff
Xs11 s10 ck s11 vdd 0 dff
Xs12 s11 ck s12 vdd 0 dff
Xs13 s12 ck s13 vdd 0 dff
Xs14 s13 ck s14 vdd 0 dff
Xs15 s14 ck s15 vdd 0 dff
Xs16 s15 ck s16 vdd 0 dff
Xs17 s16 ck s17 vdd 0 dff
Xs18 s17 ck s18 vdd 0 dff
Xs19 s18 ck s19 vdd 0 dff

.save v(vdd) v(ck) v(d) v(q)

.control
* Steps are held to 5 ps. Near the rising-data boundary q settles through a fight in the output stage,
* and 10 ps steps move that boundary by one offset.
tran 0.5p $&tstop 0 5p
linearize
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let grid = time[1] - time[0]
let late = time[length(time) - 1] + period

* CAPTURED VALUES
* Transition k is aimed at clock edge lead + k, and q is read at the edge after that one, before it
* can move. Even transitions rise at d, odd ones fall.
meas tran edge0 when v(ck)=$&half rise=1
let captured = vector(count)
let k = 0
while k lt count
  let n = floor((edge0 + (lead + k + 1) * period - time[0]) / grid + 0.5)
  let captured[k] = v(q)[n]
  let k = k + 1
end
let last_rise = 2 * floor((count - 1) / 2)
let last_fall = 2 * floor(count / 2) - 1

* SETUP SEARCH
* From the earliest data on, the last transition before the first one that q misses. A search that
* finds no miss, or misses from the start, leaves its window after the run, so its measures fail.
let k = 0
let found = -1
while k lt count
  if captured[k] le high
    break
  end
  let found = k
  let k = k + 2
end
let from_setup_rise = late
if k lt count
  if found ge 0
    let from_setup_rise = edge0 + (lead + found - 0.5) * period
  end
end

let k = 1
let found = -1
while k lt count
  if captured[k] ge low
    break
  end
  let found = k
  let k = k + 2
end
let from_setup_fall = late
if k lt count
  if found ge 0
    let from_setup_fall = edge0 + (lead + found - 0.5) * period
  end
end

* HOLD SEARCH
* From the latest data back, the last transition that q ignores before the first one that it takes.
let k = last_rise
let found = -1
while k ge 0
  if captured[k] ge low
    break
  end
  let found = k
  let k = k - 2
end
let from_hold_rise = late
if k ge 0
  if found ge 0
    let from_hold_rise = edge0 + (lead + found - 0.5) * period
  end
end

let k = last_fall
let found = -1
while k ge 1
  if captured[k] le high
    break
  end
  let found = k
  let k = k - 2
end
let from_hold_fall = late
if k ge 1
  if found ge 0
    let from_hold_fall = edge0 + (lead + found - 0.5) * period
  end
end

* BOUNDARY TIMING
meas tran ck_setup_rise when v(ck)=$&half rise=1 td=$&from_setup_rise
meas tran d_setup_rise when v(d)=$&half rise=1 td=$&from_setup_rise
meas tran ck_setup_fall when v(ck)=$&half rise=1 td=$&from_setup_fall
meas tran d_setup_fall when v(d)=$&half fall=1 td=$&from_setup_fall
meas tran ck_hold_rise when v(ck)=$&half rise=1 td=$&from_hold_rise
meas tran d_hold_rise when v(d)=$&half rise=1 td=$&from_hold_rise
meas tran ck_hold_fall when v(ck)=$&half rise=1 td=$&from_hold_fall
meas tran d_hold_fall when v(d)=$&half fall=1 td=$&from_hold_fall
let setup_rise_ps = (ck_setup_rise - d_setup_rise) * 1e12
let setup_fall_ps = (ck_setup_fall - d_setup_fall) * 1e12
let hold_rise_ps = (d_hold_rise - ck_hold_rise) * 1e12
let hold_fall_ps = (d_hold_fall - ck_hold_fall) * 1e12

echo "setup_rise_ps = $&setup_rise_ps"
echo "setup_fall_ps = $&setup_fall_ps"
echo "hold_rise_ps = $&hold_rise_ps"
echo "hold_fall_ps = $&hold_fall_ps"
.endc

.end
