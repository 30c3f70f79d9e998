pi: quadrature clock through the I and Q clkbufs and the phase interpolator into clk2cmos on its TG loads and the first divider

.include bench/parts/quad_clock.spice
.include bench/parts/pi_code.spice
.include bench/parts/pi_path.spice

* SOLVER
* KLU, and the code and clock corners that fall within 10 fs merged into one breakpoint. On the tt deck
* KLU alone moved dnl_lsb by 0.002 steps and saved a fifth of the CPU.
.options klu minbreak=10f

* TIMING
* The pi takes its code on the rising edge of dck. Code n is set 0.15 of a period after that edge and held
* one period and one step. The next edge takes it, and the rising crossing after that one is measured.
.control
let tper = 666.6667e-12
let lsb = tper/128
let tedge = 40e-12
let twarm = 4*tper
let tmax = 15e-12
.endc

.include bench/parts/pi_start.control

.control
* CODE SCHEDULE
* Change k sets code m (mod 128) in period p at twarm + p*tper + m*lsb + cross0 - lead. Changes 0 to 128
* are the sweep, from code 127 held through the warm-up, so every one of its 128 steps is a step between
* neighbouring codes even where the units switch after the crossing that follows their clock edge. Then
* come 2-step moves across each quadrant boundary, up and down, with three periods after each bench jump
* to the next boundary, and last one code in each quadrant held five periods.
compose runt_period values 131 133 135 137 140 142 144 147 149 151 154 156
compose runt_code values 127 129 127 31 33 31 63 65 63 95 97 95
compose runt_jump values 0 0 0 1 0 0 1 0 0 1 0 0
compose held_period values 161 166 171 176
compose held_code values 16 48 80 112
let chg_start = 127
let nsweep = 129
let nrunt = length(runt_period)
let nchange = nsweep + nrunt + length(held_period)
let chg_t = vector(nchange)
let chg_code = vector(nchange)
let k = 0
while k < nchange
  let period = k
  let code = k
  if k >= nsweep
    if k < nsweep + nrunt
      let period = runt_period[k - nsweep]
      let code = runt_code[k - nsweep]
    else
      let period = held_period[k - nsweep - nrunt]
      let code = held_code[k - nsweep - nrunt]
    end
  end
  let chg_t[k] = twarm + period*tper + code*lsb + cross0 - lead
  let chg_code[k] = code - 128*floor(code/128)
  let k = k + 1
end
let tstop = twarm + 182*tper
.endc

.include bench/parts/pi_codes.control

.control
tran 1p $&tstop 0 $&tmax

* PHASE STEPS
let pim_wave = v(outp) - v(outn)
let pim_start = vector(nsweep)
let k = 0
while k < nsweep
  let pim_start[k] = chg_t[k] + lead - 0.5*tper
  let k = k + 1
end
let pim_tper = tper
source bench/parts/pi_measure.control

* DUTY CYCLE AT CLK2CMOS
* In the sweep every fall follows a code change, so the duty is taken at the held codes, from dck's high
* time after the third and fourth rising crossings of each, which the bench jump before them has left.
let vmid = vsup/2
let nheld = length(held_period)
let duty = vector(2*nheld)
let bad = pim_bad
let k = 0
while k < 2*nheld
  let from = chg_t[nsweep + nrunt + floor(k/2)] + lead + (2 + k - 2*floor(k/2) - 0.5)*tper
  let pi_rise = -1
  meas tran pi_rise when pim_wave=0 rise=1 from=$&from
  let dck_rise = -1
  meas tran dck_rise when v(dck)=$&vmid rise=1 from=$&pi_rise
  let dck_fall = -1
  meas tran dck_fall when v(dck)=$&vmid fall=1 from=$&dck_rise
  if pi_rise < from
    echo "Error: pi bench: no rising crossing after $&from s"
    let bad = bad + 1
  end
  if dck_rise < pi_rise
    echo "Error: pi bench: no dck rise after $&pi_rise s"
    let bad = bad + 1
  end
  if dck_fall < dck_rise
    echo "Error: pi bench: no dck fall after $&dck_rise s"
    let bad = bad + 1
  end
  let duty[k] = 1e12*(dck_fall - dck_rise - tper/2)
  let k = k + 1
end
let duty_error_ps = vecmax(abs(duty))

* POWER
let sweep_from = chg_t[0]
let sweep_to = chg_t[nsweep - 1]
meas tran i_pi avg i(Vpi) from=$&sweep_from to=$&sweep_to
let power_mw = -1e3*i_pi*vsup

* NOMINAL TG PULSES
* Code 0 holds for two periods after the sweep has reached it. The open pulses of each TG net there are the
* nominal ones.
let ppl_gap_lo = 0
let ppl_gap_hi = 2*tper
let ppl_from = chg_t[nsweep - 1] + lead - 0.5*tper
let ppl_to = ppl_from + 1.5*tper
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
    echo "Error: pi bench: no nominal pulse on TG net $&net"
    let bad = bad + 1
  end
  let bad = bad + ppl_bad
  let nominal[net] = ppl_min_width
  let net = net + 1
end

* MOVES ACROSS THE QUADRANT BOUNDARIES
* Every TG pulse and divider period from one period before each move reaches the output to two after it.
* Bench jumps are left out.
* A divider period missing from the window counts as a slip.
let share_min = 1
let share_max = 0
let div_slips = 0
let moves = 0
let m = 0
while m < length(runt_period)
  if runt_jump[m] = 0
    let at = chg_t[nsweep + m] + lead - tper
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
      let ppl_from = at - tper
      let ppl_to = at + 2*tper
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
    let ppl_from = at - tper
    let ppl_to = at + 3*tper
    let ppl_gap_lo = 1.75*tper
    let ppl_gap_hi = 2.25*tper
    source bench/parts/pi_pulses.control
    let bad = bad + ppl_bad
    let div_slips = div_slips + ppl_gap_out
    if ppl_count < 2
      let div_slips = div_slips + 2 - ppl_count
    end
    let moves = moves + 1
  end
  let m = m + 1
end
let tg_pulse_min_pct = 100*share_min
let tg_pulse_max_pct = 100*share_max

* FIGURES
if bad = 0
  echo "duty_error_ps = $&duty_error_ps"
  echo "power_mw = $&power_mw"
  echo "tg_pulse_min_pct = $&tg_pulse_min_pct"
  echo "tg_pulse_max_pct = $&tg_pulse_max_pct"
  echo "div_slips = $&div_slips"
  echo "moves = $&moves"
end

* STEPS FOR THE PLOT
echo "# generated by bench/pi.sp: code, step and INL in steps, dck duty error in ps at the held code of its quadrant, at vdd $&vsup V" > pi_steps.txt
let k = 0
while k < nsweep - 1
  let step = 1 + pim_dnl[k]
  let inl = pim_inl[k]
  let du = duty[2*floor(k/32)]
  echo "$&k $&step $&inl $&du" >> pi_steps.txt
  let k = k + 1
end
.endc

.end
