#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import prbs  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = prbs.UI
PERIOD = 2 * UI
IDLE = 3e-9                  # zero differential after the operating point
BITS = 250
SEED = 0x7F
PROBE_SPAN = 6e-9            # after the probe pulse
PAD_MEAN_LIMIT_MV = 5.0
PAD_MEMORY = 40              # bits of channel tail fitted out of the pad mean
MAX_STEP = "5p"
SETTLED_EDGES = 3
SETTLED_SPREAD = 10e-12

HIERARCHY = ["spice/dfe_half.spice", "spice/deser.spice", "spice/rx_lane.spice"]
STAND_IN = "tests/stand_ins/rx_lane_behavioural.spice"
PARTS = ["bench/parts/transmitter.spice", "bench/parts/rx_pad.spice", "bench/parts/package.spice",
         "bench/parts/bench_clock.spice"]
CHANNEL = "build/channel/channel.spice"
THRESHOLD_DECK = "bench/slicer_threshold.sp"
STAND_IN_THRESHOLD_DECK = "tests/stand_ins/slicer_threshold_behavioural.sp"

CODE_PORTS = ["trim_ea", "trim_eb", "trim_oa", "trim_ob", "h1_e", "h1_o"]
PROBES = {
    "slp": "v(xrx.slp)", "sln": "v(xrx.sln)", "padp": "v(padp)", "padn": "v(padn)",
    "ckinp": "v(ckinp)", "ckinn": "v(ckinn)", "tgeb": "v(xrx.tgeb)", "tgob": "v(xrx.tgob)",
    "ckp": "v(xrx.xeven.ckp)", "ckn": "v(xrx.xeven.ckn)",
}


class BenchError(RuntimeError):
    pass


# SETTINGS
def settings(args):
    root = Path.cwd()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or args.dir or "")
    if not str(run_dir) or str(run_dir) == ".":
        raise BenchError("SIGNOFF_DIR is not set")
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if args.stand_in:
        if not header:
            header = run_dir / "stand_in_header.spice"
            header.write_text(f".param vdd={vdd}\n")
        cells = [STAND_IN]
        threshold_deck = STAND_IN_THRESHOLD_DECK
    else:
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        cells = [netlist] + HIERARCHY
        threshold_deck = THRESHOLD_DECK

    includes = [Path(header)] + [Path(name) for name in cells + PARTS + [CHANNEL]]
    includes = [path if path.is_absolute() else root / path for path in includes]
    for path in includes + [root / threshold_deck]:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    return {"root": root, "dir": run_dir, "vdd": vdd, "includes": includes,
            "threshold_deck": root / threshold_deck, "corner": os.environ.get("SIGNOFF_CORNER", "")}


# DECKS
def code_sources(codes):
    lines = []
    for port in CODE_PORTS:
        for bit in range(5):
            level = "{vdd}" if codes[port] >> bit & 1 else "0"
            lines.append(f"v{port}{bit} {port}{bit} 0 {level}")
    for name in ["cal", "force_en_e", "force_val_e", "force_en_o", "force_val_o"]:
        lines.append(f"v{name} {name} 0 0")
    return lines


def lane_deck(config, title, levels, stop, phase, codes, probes, hold=0.0):
    code_nodes = " ".join(f"{port}{bit}" for port in CODE_PORTS for bit in range(4, -1, -1))
    outputs = " ".join(f"dout{k}" for k in range(15, -1, -1))
    lines = [title]
    lines += [f".include {path}" for path in config["includes"]]
    lines += [
        "",
        "* SUPPLIES AND BIAS",
        "vsupply vdd 0 {vdd}",
        "vlatch board 0 {vdd}",
        "xpackage board vddl package step=0",
        "iref 0 iref 50u",
        "",
        "* CLOCK AND DATA",
        f"xclock ckinp ckinn bench_clock phase={phase * 1e12:.3f}p",
        prbs.transmitter_sources(levels, IDLE, hold=hold),
        "xtx txsrcp txsrcn txp txn transmitter",
        "xchannel txp txn linep linen channel",
        "xpad linep linen padp padn rx_pad",
        "",
        "* CODES",
        *code_sources(codes),
        "",
        f"xrx padp padn ckinp ckinn iref {code_nodes} cal force_en_e force_val_e force_en_o force_val_o",
        f"+ {outputs} clk187 clk94 vdd vddl 0 rx_lane",
        "",
        f".save {' '.join(probes.values())}",
        f".tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
    ]
    for name, expression in probes.items():
        lines.append(f"let {name} = {expression}")
    lines += [f"wrdata {title.split()[0]}.txt {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_decks(config, decks, jobs):
    """Run (name, text) decks in the run folder, jobs at a time; fail on any simulation error."""
    pending = list(decks)
    running = []
    try:
        while pending or running:
            while pending and len(running) < jobs:
                name, text = pending.pop(0)
                deck = config["dir"] / f"{name}.sp"
                deck.write_text(text)
                with open(config["dir"] / f"{name}.log", "w") as log:
                    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=config["dir"], stdout=log,
                                               stderr=subprocess.STDOUT)
                running.append((name, process))
            name, process = running.pop(0)
            process.wait()
            text = (config["dir"] / f"{name}.log").read_text(errors="replace")
            failed = re.search(r"^\s*error|timestep too small|simulation\(s\) aborted|fatal", text,
                               re.IGNORECASE | re.MULTILINE)
            if process.returncode or failed:
                raise BenchError(f"{name}: ngspice failed, see {config['dir'] / (name + '.log')}")
    finally:
        for _, process in running:
            process.kill()
            process.wait()


# THRESHOLD STEPS
def threshold_deck(config):
    body = config["threshold_deck"].read_text().splitlines()
    cells = config["includes"][:-len(PARTS) - 1]
    text = [body[0]] + [f".include {path}" for path in cells]
    for line in body[1:]:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found and not Path(found.group(1)).is_absolute():
            path = config["root"] / found.group(1)
            if path in cells:
                continue
            line = f".include {path}"
        text.append(line)
    return "threshold", "\n".join(text) + "\n"


def read_thresholds(config):
    """Slicer A and B thresholds in mV against (trim, h1) from the slicer threshold deck's job lines."""
    text = (config["dir"] / "threshold.log").read_text(errors="replace")
    if "search failed" in text:
        raise MeasureError("slicer threshold deck: a threshold search failed")
    found = re.findall(r"code trim (\S+) h1 (\S+) threshold_a_mv (\S+) threshold_b_mv (\S+)", text)
    table = {}
    for trim, h1, slicer_a, slicer_b in found:
        table[(round(float(trim)), round(float(h1)))] = (float(slicer_a), float(slicer_b))
    needed = [(16, 0), (0, 0), (31, 0), (16, 31)]
    missing = [point for point in needed if point not in table]
    if missing:
        raise MeasureError(f"slicer threshold deck: no threshold at (trim, h1) {missing}")
    return table


def codes_from_thresholds(table, h1_mv):
    """Trim codes that null each slicer's offset and the h1 code nearest h1_mv, with the steps used."""
    offsets = np.array(table[(16, 0)])
    trim_steps = (np.array(table[(31, 0)]) - np.array(table[(0, 0)])) / 31
    h1_steps = np.abs(np.array(table[(16, 31)]) - offsets) / 31
    if np.any(trim_steps <= 0) or np.any(h1_steps <= 0):
        raise MeasureError(f"threshold steps not positive (trim {trim_steps} mV, h1 {h1_steps} mV)")
    trims = [int(np.clip(16 - round(offset / step), 0, 31)) for offset, step in zip(offsets, trim_steps)]
    h1_step = float(np.mean(h1_steps))
    h1_code = int(np.clip(round(h1_mv / h1_step), 0, 31))
    codes = {"trim_ea": trims[0], "trim_oa": trims[0], "trim_eb": trims[1], "trim_ob": trims[1],
             "h1_e": h1_code, "h1_o": h1_code}
    thresholds = offsets + (np.array(trims) - 16) * trim_steps + np.array([1, -1]) * h1_code * h1_steps
    steps = {"offset_a_mv": offsets[0], "offset_b_mv": offsets[1], "trim_step_mv": float(np.mean(trim_steps)),
             "h1_step_mv": h1_step, "threshold_a_mv": thresholds[0], "threshold_b_mv": thresholds[1]}
    return codes, steps


# PROBE
def probe(config, table_pulse, table_base):
    vdd = config["vdd"]
    start = IDLE
    grid = np.arange(start - 0.5e-9, table_pulse["time"][-1], 1e-12)

    def on_grid(table, name):
        return np.interp(grid, table["time"], table[name])

    slicer = (on_grid(table_pulse, "slp") - on_grid(table_pulse, "sln")
              - on_grid(table_base, "slp") + on_grid(table_base, "sln"))
    pad = (on_grid(table_pulse, "padp") - on_grid(table_pulse, "padn")
           - on_grid(table_base, "padp") + on_grid(table_base, "padn"))
    peak_index = int(np.argmax(slicer))
    peak_time = grid[peak_index]
    if peak_time + UI > grid[-1] or peak_index == 0:
        raise MeasureError("pulse response peak not inside the probe window")
    main_cursor = slicer[peak_index]
    h1 = np.interp(peak_time + UI, grid, slicer)
    pad_delay = grid[int(np.argmax(pad))] - (start + UI / 2)

    # Delays from the bench clock edges to the TG closes, over the last clock periods of the probe,
    # because the clock path can take several nanoseconds to start at a cold slow corner.
    time = table_base["time"]
    clock_diff = table_base["ckinp"] - table_base["ckinn"]
    rising = measure.crossings(time, clock_diff, 0.0)
    rising = rising[(rising > start) & (rising < time[-1] - 1.5 * PERIOD)][-SETTLED_EDGES:]
    if len(rising) < SETTLED_EDGES:
        raise MeasureError("too few bench clock edges after the idle")
    delays, odd_delays, leads = [], [], []
    for edge in rising:
        close = measure.first_crossing(time, table_base["tgeb"], vdd / 2, edge)
        latch_edge = measure.first_crossing(time, table_base["ckp"] - table_base["ckn"], 0.0, close)
        falling = measure.first_crossing(time, clock_diff, 0.0, edge, rising=False)
        odd_close = measure.first_crossing(time, table_base["tgob"], vdd / 2, falling)
        delays.append(close - edge)
        odd_delays.append(odd_close - falling)
        leads.append(latch_edge - close)
    if np.ptp(delays) > SETTLED_SPREAD or np.ptp(odd_delays) > SETTLED_SPREAD:
        raise MeasureError(f"clock path not settled in the probe (TG delays {np.array(delays) * 1e12} ps)")
    delay, odd_delay = delays[-1], odd_delays[-1]
    if max(delay, odd_delay) > PERIOD:
        raise MeasureError("TG close more than a clock period after the bench clock edge")
    return {
        "peak_time": peak_time, "main_cursor": main_cursor, "h1": h1, "pad_delay": pad_delay,
        "tg_delay": delay, "odd_tg_delay": odd_delay, "lead": leads[-1],
    }


def cursors_at_phase(config, table_pulse, table_base, peak_time):
    """Slicer input pulse response at the even TG close nearest the peak and at the odd close after it."""
    vdd = config["vdd"]
    time = table_base["time"]
    grid = np.arange(IDLE, min(table_pulse["time"][-1], time[-1]), 1e-12)
    slicer = (np.interp(grid, table_pulse["time"], table_pulse["slp"] - table_pulse["sln"])
              - np.interp(grid, time, table_base["slp"] - table_base["sln"]))
    closes = measure.crossings(time, table_base["tgeb"], vdd / 2)
    closes = closes[closes > IDLE]
    if not len(closes):
        raise MeasureError("no even TG close in the phased probe")
    main_time = closes[np.argmin(np.abs(closes - peak_time))]
    post_time = measure.first_crossing(time, table_base["tgob"], vdd / 2, main_time)
    if post_time > grid[-1]:
        raise MeasureError("odd TG close after the phased probe")
    return np.interp(main_time, grid, slicer), np.interp(post_time, grid, slicer), main_time - peak_time


def clock_phase(peak_time, tg_delay):
    """Bench clock delay that puts the even TG close on the pulse response peak."""
    return (peak_time - tg_delay - prbs.EDGE / 2) % PERIOD


# MAIN
def main():
    parser = argparse.ArgumentParser(
        description="PRBS7 through the bench channel into the whole receive lane at one corner.",
        epilog="Development only: --stand-in runs the behavioural receiver of tests/stand_ins in place of "
               "the transistor lane, and --bits and --charged-start change the pattern; sign-off runs use none.")
    parser.add_argument("--eye", help="write the slicer input eye over 2 UI to this PNG")
    parser.add_argument("--stand-in", action="store_true", help="behavioural receiver (development)")
    parser.add_argument("--bits", type=int, default=BITS, help="pattern length (development)")
    parser.add_argument("--charged-start", action="store_true",
                        help="hold a 1 through the operating point, so the coupling starts charged (development)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args()

    started = clock.process_time()
    try:
        config = settings(args)
        figures, ok = run(config, args)
    except (BenchError, MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = clock.process_time() - started + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if ok else 1


def run(config, args):
    vdd = config["vdd"]
    zero_codes = {port: 16 if port.startswith("trim") else 0 for port in CODE_PORTS}

    # probe and threshold steps
    probe_stop = IDLE + PROBE_SPAN
    decks = [
        ("probe_pulse", lane_deck(config, "probe_pulse", [1, 0], probe_stop, 0.0, zero_codes, PROBES)),
        ("probe_base", lane_deck(config, "probe_base", [0], probe_stop, 0.0, zero_codes, PROBES)),
        threshold_deck(config),
    ]
    run_decks(config, decks, args.jobs)
    names = list(PROBES)
    pulse = measure.read_table(config["dir"] / "probe_pulse.txt", names)
    base = measure.read_table(config["dir"] / "probe_base.txt", names)
    found = probe(config, pulse, base)

    phase = clock_phase(found["peak_time"], found["tg_delay"])

    # The slicer TGs kick the CTLE output when they open, by an amount that follows the held
    # sample, so the cursors are read again with the TGs at their final phase.
    decks = [
        ("phased_pulse", lane_deck(config, "phased_pulse", [1, 0], probe_stop, phase, zero_codes, PROBES)),
        ("phased_base", lane_deck(config, "phased_base", [0], probe_stop, phase, zero_codes, PROBES)),
    ]
    run_decks(config, decks, args.jobs)
    main_cursor, h1, sampling_error = cursors_at_phase(
        config, measure.read_table(config["dir"] / "phased_pulse.txt", names),
        measure.read_table(config["dir"] / "phased_base.txt", names), found["peak_time"])
    h1_mv = h1 * 1e3
    codes, steps = codes_from_thresholds(read_thresholds(config), h1_mv)

    # prbs run
    bits = prbs.prbs7(args.bits, SEED)
    levels = prbs.symbols(bits)
    stop = IDLE + args.bits * UI
    probes = {"slp": "v(xrx.slp)", "sln": "v(xrx.sln)", "padp": "v(padp)", "padn": "v(padn)",
              "clk187": "v(clk187)", "isupply": "i(vsupply)", "ilatch": "i(vlatch)"}
    probes.update({f"dout{k}": f"v(dout{k})" for k in range(measure.WORD_BITS)})
    hold = 1.0 if args.charged_start else 0.0
    run_decks(config, [("lane", lane_deck(config, "lane", levels, stop, phase, codes, probes, hold))], 1)
    table = measure.read_table(config["dir"] / "lane.txt", list(probes))

    # bits
    edges, words = measure.sample_words(table, vdd, after=found["peak_time"] + measure.WORD_BITS * UI)
    result = measure.compare(words, bits)
    kept_edges = edges[result["first_word"]:]
    span_start = kept_edges[0] - measure.WORD_BITS * UI
    span_stop = kept_edges[-1]

    # energy and pad offset
    supply = np.full_like(table["time"], vdd)
    energy = measure.energy_pj_per_bit(table["time"], [(supply, table["isupply"]), (supply, table["ilatch"])],
                                       span_start, span_stop, UI)
    compared = np.arange(result["offset"], result["offset"] + result["bits"])
    centres = IDLE + (compared + 0.5) * UI + found["pad_delay"]
    history = measure.symbol_history(levels, compared, PAD_MEMORY)
    pad_mean = measure.pad_mean_mv(table["time"], table["padp"] - table["padn"], centres, history, UI)

    # sampling margin at each TG close of the compared bits
    start_edge = phase + prbs.EDGE / 2
    even = start_edge + found["tg_delay"] + PERIOD * np.arange(int(stop / PERIOD) + 1)
    odd = start_edge + UI + found["odd_tg_delay"] + PERIOD * np.arange(int(stop / PERIOD) + 1)
    instants = np.sort(np.r_[even, odd])
    index = np.rint((instants - found["peak_time"]) / UI).astype(int)
    keep = np.isin(index, compared) & (index > 0) & (instants < table["time"][-1])
    instants, index = instants[keep], index[keep]
    thresholds = np.where(levels[index - 1] > 0, steps["threshold_a_mv"], steps["threshold_b_mv"]) * 1e-3
    margin = measure.sampling_margin_mv(table["time"], table["slp"] - table["sln"], instants, levels[index],
                                        thresholds)

    if args.eye:
        window = (table["time"] >= span_start) & (table["time"] <= span_stop)
        traces = measure.fold(table["time"][window], (table["slp"] - table["sln"])[window], PERIOD, phase)
        measure.plot_eye(args.eye, traces, PERIOD, f"slicer input, {config['corner'] or 'stand-in'}")

    figures = {
        "errors": result["errors"],
        "bits_compared": result["bits"],
        "energy_pj_per_bit": energy,
        "pad_mean_mv": abs(pad_mean),
        "phase_ps": phase * 1e12,
        "h1_code": codes["h1_e"],
        "trim_code_ea": codes["trim_ea"],
        "trim_code_eb": codes["trim_eb"],
        "trim_code_oa": codes["trim_oa"],
        "trim_code_ob": codes["trim_ob"],
        "lead_ps": found["lead"] * 1e12,
        "tg_delay_ps": found["tg_delay"] * 1e12,
        "tg_delay_odd_ps": found["odd_tg_delay"] * 1e12,
        "main_cursor_mv": main_cursor * 1e3,
        "h1_mv": h1_mv,
        "peak_cursor_mv": found["main_cursor"] * 1e3,
        "sampling_error_ps": sampling_error * 1e12,
        "margin_mv": margin,
        "offset_a_mv": abs(steps["offset_a_mv"]),
        "offset_b_mv": abs(steps["offset_b_mv"]),
        "trim_step_mv": steps["trim_step_mv"],
        "h1_step_mv": steps["h1_step_mv"],
    }
    ok = abs(pad_mean) <= PAD_MEAN_LIMIT_MV
    if not ok:
        print(f"lane: pad mean {pad_mean:.2f} mV exceeds {PAD_MEAN_LIMIT_MV} mV, the coupling is charged",
              file=sys.stderr)
    return figures, ok


if __name__ == "__main__":
    sys.exit(main())
