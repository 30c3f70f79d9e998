#!/usr/bin/env python3
"""Schematic and extracted dfe_half side by side: run the benches that hold it, then tabulate them."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt_27C_1v80", "ss_100C_1v71", "ss_m40C_1v71", "ff_m40C_1v89"]
MODES = ["schematic", "extracted"]
# bench, figure printed by its deck, table label, unit
FIGURES = [
    ("loop", "slack_ps", "Select-loop slack", "ps"),
    ("latch_tcq", "tcq_ps", "Slicer clock-to-Q at 10 mV", "ps"),
    ("latch_tcq", "setup_ps", "Retiming setup (latches alone)", "ps"),
    ("droop", "tcq_shift_ps", "Clock-to-Q change under droop", "ps"),
]
WIRED = ["ap", "an", "bp", "bn", "ckp", "ckn", "yp", "yn", "qp", "qn", "sp", "sn"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TableError(RuntimeError):
    pass


def run_folder(base, mode, bench, corner):
    return Path(base) / mode / f"{bench}.{corner}"


def run_log(base, mode, bench, corner):
    return run_folder(base, mode, bench, corner) / "spec" / bench / corner / "run.log"


def read_figures(path, names):
    """The last value printed under each name in a deck's log; every name must be there as a number."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: {match.group(1)} = {match.group(2)!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)} printed")
    return found


def collect(base, corners=CORNERS):
    """values[(mode, bench, figure, corner)] from the run folders under base."""
    values = {}
    benches = {}
    for bench, figure, _, _ in FIGURES:
        benches.setdefault(bench, []).append(figure)
    for mode in MODES:
        for bench, names in benches.items():
            for corner in corners:
                for name, value in read_figures(run_log(base, mode, bench, corner), names).items():
                    values[(mode, bench, name, corner)] = value
    return values


def table(values, corners=CORNERS):
    """An RST list table: a row per figure and netlist, a column per corner."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Netlist"] + [f"     - {corner}" for corner in corners]
    for bench, figure, title, unit in FIGURES:
        for mode in MODES:
            lines.append(f"   * - {title} ({unit}, {bench})" if mode == MODES[0] else "   * -")
            lines.append(f"     - {mode}")
            for corner in corners:
                lines.append(f"     - {values[(mode, bench, figure, corner)]:.1f}")
    return "\n".join(lines) + "\n"


def wiring(path, nets=WIRED):
    """Each net's wiring capacitance in fF, summed over the capacitors of an extracted netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    totals = dict.fromkeys(nets, 0.0)
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) != 4:
            raise TableError(f"{path}, line {number}: cannot read {line!r}")
        try:
            value = float(words[3]) * 1e15
        except ValueError:
            raise TableError(f"{path}, line {number}: {words[3]!r} is not a number") from None
        for net in set(words[1:3]):
            if net in totals:
                totals[net] += value
    missing = [net for net, value in totals.items() if value == 0.0]
    if missing:
        raise TableError(f"{path}: no capacitance on {', '.join(missing)}")
    return totals


def wiring_table(totals):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Net", "     - Wiring (fF)"]
    for net, value in totals.items():
        lines += [f"   * - ``{net}``", f"     - {value:.1f}"]
    return "\n".join(lines) + "\n"


def simulate(base, jobs, corners=CORNERS):
    benches = sorted({bench for bench, _, _, _ in FIGURES})
    runs = [(mode, bench, corner) for mode in MODES for bench in benches for corner in corners]

    def one(run):
        mode, bench, corner = run
        command = ["signoff", "sim", "signoff/lane.toml", bench, "--corner", corner,
                   "--out", str(run_folder(base, mode, bench, corner))]
        if mode == "schematic":
            command.append("--schematic")
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        return run, result.returncode, result.stdout + result.stderr

    # signoff sim exits 1 when a row is missed, which still leaves the figures; a run that printed none
    # fails in collect()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (mode, bench, corner), code, output in pool.map(one, runs):
            print(f"{mode} {bench} {corner}: exit {code}")
            if code != 0:
                print(output[-2000:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/runs/extracted_table")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--simulate", action="store_true", help="run the benches first")
    parser.add_argument("--out", help="write the table here (default: print it)")
    parser.add_argument("--wiring", metavar="NETLIST", help="tabulate the wiring of the main nets instead")
    args = parser.parse_args(argv)
    if args.wiring:
        try:
            text = wiring_table(wiring(args.wiring))
        except TableError as error:
            print(f"extracted_table: {error}", file=sys.stderr)
            return 1
        if args.out:
            Path(args.out).write_text(f".. generated by tools/extracted_table.py --wiring {args.wiring}\n\n" + text)
        else:
            print(text, end="")
        return 0
    try:
        if args.simulate:
            simulate(args.runs, args.jobs)
        text = table(collect(args.runs))
    except TableError as error:
        print(f"extracted_table: {error}", file=sys.stderr)
        return 1
    if args.out:
        header = (f".. generated by tools/extracted_table.py from the runs in {args.runs}; "
                  "each cell is one `signoff sim signoff/lane.toml BENCH --corner CORNER` run, "
                  "with --schematic for the schematic rows\n\n")
        Path(args.out).write_text(header + text)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
