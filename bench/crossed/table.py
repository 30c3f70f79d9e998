import argparse
import math
import sys
from pathlib import Path

# BUDGETS
# bench, figure, label, low, high, processes the budget binds (None for all)
FIGURES = [
    ("ctle_ac", "dc_gain_db", "CTLE DC gain, dB", None, None, None),
    ("ctle_ac", "gain_1g5_db", "CTLE gain at 1.5 GHz, dB", None, None, None),
    ("ctle_ac", "peak_freq_ghz", "CTLE peak frequency, GHz", None, None, None),
    ("ctle_ac", "out_cm_v", "CTLE output common mode, V", None, None, None),
    ("ctle_ac", "ctle_current_ma", "CTLE current, mA", None, 3.0, None),
    ("cal_residue", "residue_mv", "Calibration residue at the slicer input, mV", None, 1.0, None),
    ("clock_path", "delay_ps", "Bench clock to even TG close, ps", None, None, None),
    ("clock_path", "gap_e_ps", "Gap, even TG closing, ps", 15.0, 40.0, None),
    ("clock_path", "gap_o_ps", "Gap, odd TG closing, ps", 15.0, 40.0, None),
    ("clock_path", "skew_ps", "Skew within a TG clock pair, ps", None, 10.0, None),
    ("clock_path", "power_mw", "Power of clkbuf and clk2cmos, mW", None, None, None),
    ("tg_gap", "overlap_ps", "Both halves' TGs conducting, ps", None, 0.0, None),
    ("tg_gap", "hold_change_pct", "Held level change when the other half opens, %", None, 1.0, None),
    ("cml2cmos", "delay_rise_ps", "Rising delay of cml2cmos, ps", None, 120.0, None),
    ("cml2cmos", "delay_fall_ps", "Falling delay of cml2cmos, ps", None, 120.0, None),
    ("cml2cmos", "power_mw", "Power of cml2cmos, mW", None, 1.5, None),
    ("deser", "word_errors", "Deserialiser word errors in 12 words", None, 0.0, None),
    ("deser", "power_mw", "Deserialiser power, mW", None, 6.0, None),
    ("tg_lead", "lead_ps", "TG lead, even half, ps", 15.0, 40.0, None),
    ("tg_lead", "lead_odd_ps", "TG lead, odd half, ps", 15.0, 40.0, None),
    ("latch_tcq", "tcq_ps", "Slicer clock-to-Q at 10 mV, ps", None, 120.0, ("ss",)),
    ("latch_tcq", "dq_ps", "Retiming latch D to Q, ps", None, 90.0, None),
    ("latch_tcq", "setup_ps", "Retiming latch setup, ps", None, 30.0, None),
    ("discharge", "off_share_pct", "Discharge device under the high output, share, %", None, 5.0, None),
    ("discharge", "pair_mw", "Discharge pair power per latch, mW", None, None, None),
    ("mux_delay", "data_ps", "Mux data to output, ps", None, 80.0, None),
    ("mux_delay", "select_ps", "Mux select to output, ps", None, 90.0, None),
    ("droop", "droop_mv", "Latch supply droop, mV", 50.0, None, None),
    ("droop", "tcq_shift_ps", "Clock-to-Q change under droop, ps", None, 10.0, None),
    ("loop", "slack_ps", "Select-loop slack, ps", 30.0, None, ("ss",)),
    ("shift_dac", "shift_range_mv", "Shift range, mV", None, None, None),
    ("shift_dac", "shift_step_max_mv", "Largest shift step, mV", None, 8.0, None),
    ("shift_dac", "cm_change_mv", "Slicer input common mode change, mV", None, 10.0, None),
    ("shift_dac", "shift_settle_mv", "Shift settling, mV", None, None, None),
    ("shift_dac", "shift_off_current_ua", "Shift DAC current at zero shift, uA", None, None, None),
    ("dac_steps", "offset_a_mv", "Slicer A threshold at trim 16, mV", None, None, None),
    ("dac_steps", "offset_b_mv", "Slicer B threshold at trim 16, mV", None, None, None),
    ("dac_steps", "trim_step_a_mv", "Trim step, slicer A, mV", None, 4.0, None),
    ("dac_steps", "trim_step_b_mv", "Trim step, slicer B, mV", None, 4.0, None),
    ("dac_steps", "h1_step_a_mv", "h1 step, slicer A, mV", None, 5.0, None),
    ("dac_steps", "h1_step_b_mv", "h1 step, slicer B, mV", None, 5.0, None),
    ("dac_steps", "shift_step_mv", "Mean shift step, mV", None, 8.0, None),
]


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip().isidentifier():
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def read_cpu(path):
    user, system = path.read_text().split()[-2:]
    return float(user) + float(system)


def budget_text(low, high, processes):
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        return ""
    if processes:
        text += " at " + ", ".join(processes)
    return text


def misses(value, low, high, processes, corner):
    if processes and corner.split("_")[0] not in processes:
        return False
    return (low is not None and value < low) or (high is not None and value > high)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--rst", type=Path, help="also write the table as an RST list-table")
    args = parser.parse_args()

    broken = 0
    figures = {}
    cpu = {}
    for bench in args.benches:
        for corner in args.corners:
            run = args.runs / bench / corner
            try:
                figures[bench, corner] = read_figures(run / "spec" / bench / corner / "run.log")
                cpu[bench, corner] = read_cpu(Path(f"{run}.time"))
            except (OSError, ValueError) as error:
                print(error, file=sys.stderr)
                broken += 1

    # FIGURE TABLE
    lines = ["| Bench | Figure | Budget | " + " | ".join(args.corners) + " |",
             "|---|---|---|" + "---|" * len(args.corners)]
    rows = []
    for bench, name, label, low, high, processes in FIGURES:
        if bench not in args.benches:
            continue
        cells = []
        for corner in args.corners:
            value = figures.get((bench, corner), {}).get(name)
            if value is None or math.isnan(value):
                cells.append("missing")
                broken += 1
            elif misses(value, low, high, processes, corner):
                cells.append(f"**{value:.4g}**")
            else:
                cells.append(f"{value:.4g}")
        lines.append(f"| {bench} | {label} | {budget_text(low, high, processes)} | " + " | ".join(cells) + " |")
        rows.append([f"{label} (``{bench}``)", budget_text(low, high, processes)] + cells)

    # CPU TIME
    for bench in args.benches:
        cells = [f"{cpu[bench, corner]:.1f}" if (bench, corner) in cpu else "missing" for corner in args.corners]
        lines.append(f"| {bench} | CPU time, s | | " + " | ".join(cells) + " |")
        rows.append([f"CPU time, s (``{bench}``)", ""] + cells)

    args.out.write_text("\n".join(lines) + "\n")
    if args.rst:
        table = [".. list-table::", "   :header-rows: 1", ""]
        for row in [["Figure (bench)", "Budget"] + args.corners] + rows:
            table.append(f"   * - {row[0]}")
            table += [f"     - {cell}" for cell in row[1:]]
        args.rst.write_text("\n".join(table) + "\n")
    print("\n".join(lines))
    if broken:
        print(f"{broken} figures or runs missing", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
