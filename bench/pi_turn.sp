pi turn: the phase interpolator turned through every code, one step every eight periods, into clk2cmos and the first divider

.include bench/parts/quad_clock.spice
.include bench/parts/pi_code.spice
.include bench/parts/pi_path.spice

* TIMING
* Each step is set 0.15 of a period after a rising edge of dck, as in the pi bench.
.control
let tper = 666.6667e-12
let lsb = tper/128
let tedge = 40e-12
let twarm = 12*tper
let hold = 8
let tmax = 10e-12
.endc

.include bench/parts/pi_start.control

.control
* CODE SCHEDULE
* Step n sets code n mod 128, so the turn ends on code 0 one period later than it started.
let chg_start = 0
let nchange = 128
let chg_t = vector(nchange)
let chg_code = vector(nchange)
let k = 0
while k < nchange
  let code = k + 1
  let chg_t[k] = twarm + code*hold*tper + code*lsb + cross0 - lead
  let chg_code[k] = code - 128*floor(code/128)
  let k = k + 1
end
let tstop = twarm + (nchange + 1)*hold*tper + 2*tper
.endc

.include bench/parts/pi_codes.control

.control
tran 1p $&tstop 0 $&tmax
let vmid = vsup/2
let bad = 0

* NOMINAL TG PULSES
* The open pulse of each TG net in the second period at code 0.
let ppl_gap_lo = 0
let ppl_gap_hi = 2*tper
let ppl_from = twarm + tper
let ppl_to = ppl_from + tper
let nominal = vector(4)
let net = 0
while net < 4
  if net = 0
    let ppl_wave = v(tge) - vmid
  end
  if net = 1
    let ppl_wave = v(tgo) - vmid
  end
  if net = 2
    let ppl_wave = vmid - v(tgeb)
  end
  if net = 3
    let ppl_wave = vmid - v(tgob)
  end
  source bench/parts/pi_pulses.control
  if ppl_count = 0
    echo "Error: pi turn: no nominal pulse on TG net $&net"
    let bad = bad + 1
  end
  let bad = bad + ppl_bad
  let nominal[net] = ppl_min_width
  let net = net + 1
end

* THE TURN
* Every TG pulse and divider period from the first step to the last.
let turn_from = chg_t[0] - tper
let turn_to = chg_t[nchange - 1] + 2*tper
let share_min = 1
let share_max = 0
let div_slips = 0
let net = 0
while net < 4
  if net = 0
    let ppl_wave = v(tge) - vmid
  end
  if net = 1
    let ppl_wave = v(tgo) - vmid
  end
  if net = 2
    let ppl_wave = vmid - v(tgeb)
  end
  if net = 3
    let ppl_wave = vmid - v(tgob)
  end
  let ppl_from = turn_from
  let ppl_to = turn_to
  let ppl_gap_lo = 0.75*tper
  let ppl_gap_hi = 1.25*tper
  source bench/parts/pi_pulses.control
  let bad = bad + ppl_bad
  let div_slips = div_slips + ppl_gap_out
  let share_min = min(share_min, ppl_min_width/nominal[net])
  let share_max = max(share_max, ppl_max_width/nominal[net])
  let net = net + 1
end
let ppl_wave = v(div) - vmid
let ppl_from = turn_from
let ppl_to = turn_to
let ppl_gap_lo = 1.75*tper
let ppl_gap_hi = 2.25*tper
source bench/parts/pi_pulses.control
let bad = bad + ppl_bad
let div_slips = div_slips + ppl_gap_out
let div_periods = ppl_count
let tg_pulse_min_pct = 100*share_min
let tg_pulse_max_pct = 100*share_max

* FIGURES
if bad = 0
  echo "tg_pulse_min_pct = $&tg_pulse_min_pct"
  echo "tg_pulse_max_pct = $&tg_pulse_max_pct"
  echo "div_periods = $&div_periods"
  echo "div_slips = $&div_slips"
end
.endc

.end
