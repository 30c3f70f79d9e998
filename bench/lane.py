#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time as clock
import tomllib
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "bench"), str(ROOT)]

import measure  # noqa: E402
import prbs  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import blocks, build, eye  # noqa: E402
from model.frontend import HALVES, PHASE_FIELDS, SHIFT_ZERO, FrontEnd, FrontEndError  # noqa: E402

UI = prbs.UI
PERIOD = 2 * UI
IDLE = build.DATA_START      # zero differential after the operating point
BITS = 250
SEED = 0x7F
TRAINING_SEED = 1
TRAINING_MINUTES = 10
PAD_MEAN_LIMIT_MV = 5.0
PAD_MEMORY = 40              # bits of channel tail fitted out of the pad mean
MAX_STEP = "10p"             # against 5 ps, moves the slicer input by 2.2 mV at most and saves a third of the CPU
# The transmitter's corners land within a few fs of the I clock's, and ngspice restarts each such pair
# from a sub-fs step that takes about 17 points to grow back, so breakpoints closer than this are merged.
MIN_BREAK = "10f"

# NEIGHBOUR STEPS
# The neighbour's current steps on in 100 ps, so vddl droops through the package while compared bits
# pass. Steps 24 UI plus 2/7 of a clock period apart place the deepest droop at evenly spread points of
# the clock period and on different bits; 250 bits take seven. Each step holds, then ramps off over about
# one period of the package resonance, so the next one starts from a settled supply.
NEIGHBOUR_AMPS = 30e-3       # the datasheet's droop step, about 60 mV at the die
NEIGHBOUR_FIRST = 20e-9      # after the first compared word
NEIGHBOUR_SPACING = (24 + 2 / 7) * UI
NEIGHBOUR_HOLD = 3e-9
NEIGHBOUR_RAMP = 3e-9
NEIGHBOUR_TAIL = 32 * UI     # a step's bits still reach two whole words before the run ends
DROOP_WINDOW = 2e-9          # the first droop's lowest point comes about 1.4 ns after the step

CONFIG = "signoff/lane.toml"
MODEL_DECKS = list(build.NEEDED)        # the decks whose figures the model reads
LANE_DECKS = list(build.FRONT_NEEDED)   # those that training and the comparison need
HIERARCHY = ["spice/dfe_half.spice", "spice/deser.spice", "spice/rx_lane.spice"]
STAND_IN = "tests/stand_ins/rx_lane_behavioural.spice"
PARTS = ["bench/parts/transmitter.spice", "bench/parts/rx_pad.spice", "bench/parts/package.spice",
         "bench/parts/quad_clock.spice"]
CHANNEL = "build/channel/channel.spice"
TRAINING = "tb/train.py"

# Each deck runs as signoff runs a deck bench: one thread, HSPICE-compatible parameters.
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

CODE_BUSES = ["trim_ea", "trim_eb", "trim_oa", "trim_ob", "h1_e", "h1_o", "shift", "ph"]
CODE_PORT = re.compile(r"(trim_ea|trim_eb|trim_oa|trim_ob|h1_e|h1_o|shift|ph)(\d)$")
SUPPLY_NETS = ("vdd", "vddl")
HELD_LOW = ["cal", "force_en_e", "force_val_e", "force_en_o", "force_val_o"]
# The deserialiser's first samplers: each half's data and the clock that samples it on its rising edge.
SAMPLER_NETS = {"date": "date", "dato": "dato", "cka": "xdeser.cka", "ckb": "xdeser.ckb"}
SAMPLERS = [("date", "cka"), ("dato", "ckb")]


class BenchError(RuntimeError):
    pass


# SETTINGS
def settings(args):
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or args.dir or "")
    if not str(run_dir) or str(run_dir) == ".":
        raise BenchError("SIGNOFF_DIR is not set")
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    config = {"dir": run_dir, "decks": run_dir / "decks", "vdd": vdd, "corner": os.environ.get("SIGNOFF_CORNER", ""),
              "jobs": args.jobs}

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if args.stand_in:
        if not header:
            header = run_dir / "stand_in_header.spice"
            header.write_text(f".param vdd={vdd}\n")
        cells = [Path(header), ROOT / STAND_IN]
        config["netlist"] = None
    else:
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        # A hierarchy file whose cells the netlist already holds (a drawn block, extracted) is left out.
        held = subcircuits(netlist) if Path(netlist).is_file() else set()
        cells = [Path(header), Path(netlist)] + [ROOT / name for name in HIERARCHY
                                                 if not subcircuits(ROOT / name) <= held]
        config["netlist"] = Path(netlist)
    config["header"] = Path(header)
    config["rx_lane"] = cells[1] if args.stand_in else ROOT / HIERARCHY[-1]
    config["lane_includes"] = cells + [ROOT / name for name in PARTS + [CHANNEL]]
    needed = config["lane_includes"] if args.bench == "lane" else cells
    for path in needed:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    return config


def bench_entries():
    """[[bench]] entries of the lane configuration by deck path, for their may_fail lists."""
    path = ROOT / CONFIG
    try:
        entries = tomllib.loads(path.read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    return {entry["deck"]: entry for entry in entries if "deck" in entry}


# BLOCK DECKS
def subcircuits(path):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(),
                                                 re.IGNORECASE | re.MULTILINE)}


def block_deck(config, name):
    """A bench deck behind the corner's header and netlist, with its relative includes made absolute.

    An include of a cell that the netlist already holds is dropped, as signoff drops a deck's own
    copies of the cells.
    """
    path = ROOT / "bench" / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"missing block deck {path}")
    body = path.read_text().splitlines()
    held = subcircuits(config["netlist"])
    text = [body[0], f".include {config['header']}", f".include {config['netlist']}"]
    for line in body[1:]:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found:
            target = Path(found.group(1).strip("'\""))
            if not target.is_absolute():
                target = ROOT / target
            if not target.is_file():
                raise BenchError(f"{path.name}: missing include {target}")
            defined = subcircuits(target)
            if defined and defined <= held:
                continue
            line = f".include {target}"
        elif re.match(r"\s*\.lib\s", line, re.IGNORECASE):
            raise BenchError(f"{path.name}: a deck takes its models from the corner header, not from .lib")
        text.append(line)
    return name, "\n".join(text) + "\n"


def run_decks(folder, decks, jobs):
    """Run (name, text) decks in folder, jobs at a time; the logs by name."""
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    pending = list(decks)
    running = []
    logs = {}
    try:
        while pending or running:
            while pending and len(running) < jobs:
                name, text = pending.pop(0)
                (folder / f"{name}.sp").write_text(text)
                log = open(folder / f"{name}.log", "w")
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)
                running.append((name, process, log))
            name, process, log = running.pop(0)
            process.wait()
            log.close()
            logs[name] = (folder / f"{name}.log").read_text(errors="replace")
            if process.returncode:
                raise BenchError(f"{name}: ngspice exited with {process.returncode}, see {folder / name}.log")
    finally:
        for _, process, log in running:
            process.kill()
            process.wait()
            log.close()
    return logs


def run_block_decks(config, names):
    """Block decks at the corner; a deck whose log shows an error or an unexpected failed measure fails."""
    entries = bench_entries()
    logs = run_decks(config["decks"], [block_deck(config, name) for name in names], config["jobs"])
    for name in names:
        may_fail = entries.get(f"bench/{name}.sp", {}).get("may_fail", [])
        try:
            measure.deck_figures(logs[name], may_fail)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None


# MODEL
def corner_model(config, jitter=True):
    try:
        needed = build.NEEDED if jitter else build.FRONT_NEEDED
        figures = blocks.read_deck_figures(config["decks"], needed)
        return build.build_model(config["corner"], config["decks"] / "ctle_response.txt", figures, jitter=jitter)
    except ValueError as error:
        raise MeasureError(f"model: {error}") from None


def slicer_names(levels, index, even_first=True):
    """Slicer that decides each bit: its half by the bit's parity, A after a one and B after a zero."""
    return [("e" if (n % 2 == 0) == even_first else "o") + ("a" if levels[n - 1] > 0 else "b") for n in index]


def thresholds_mv(front, codes, levels, index, even_first=True):
    return np.array([front.threshold_mv(slicer, codes[f"trim_{slicer}"], codes[f"h1_{slicer[0]}"], codes["shift"])
                     for slicer in slicer_names(levels, index, even_first)])


def model_margin_mv(front, codes, levels, index, even_first=True):
    return eye.sampling_margin_mv(front, levels, index, codes, even_first=even_first)


# PHASE CODE
def symbol_offset(cursors, main_index):
    """Whole UI by which a code's instant lies past the main cursor: the largest of the even cursors sits
    that many places before main_index."""
    return main_index - int(np.argmax(cursors))


def moved_cursors(cursors, offset):
    """Cursors of an instant offset UI earlier, so that the main cursor returns to its place."""
    moved = np.zeros(len(cursors))
    if offset >= 0:
        moved[offset:] = cursors[:len(cursors) - offset]
    else:
        moved[:offset] = cursors[-offset:]
    return [float(value) for value in moved]


def code_plan(plan):
    """Instants and cursors of the lane's phase code, moved by whole UI to the symbol each half decides.

    A code whose even instant lies an odd number of UI past the main cursor gives the even half the odd
    bits, so even_first is False there.
    """
    front, cursors = plan["front"], plan["cursors"]
    offset = symbol_offset(cursors["even"], front.main_index)
    record = {**asdict(front), "cursors_mv": {half: moved_cursors(cursors[half], offset) for half in HALVES}}
    for name in PHASE_FIELDS:
        record.pop(name)
    even, odd = plan["instants"]
    return {"front": FrontEnd.from_dict(record), "centre": even - offset * UI, "skew": odd - even,
            "even_first": offset % 2 == 0, "offset": offset}


# TRAINING
def train(config, front):
    folder = config["dir"] / "training"
    folder.mkdir(exist_ok=True)
    record = folder / "frontend.json"
    front.to_json(record)
    command = [sys.executable, str(ROOT / TRAINING), "--frontend", str(record), "--out", str(folder),
               "--seed", str(TRAINING_SEED)]
    with open(folder / "train.log", "w") as log:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=TRAINING_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"training did not finish in {TRAINING_MINUTES} minutes") from None
    if done.returncode:
        raise BenchError(f"training could not run (exit {done.returncode}), see {folder / 'train.log'}")
    return read_codes(folder / "codes.json"), folder / "trace.csv"


def read_codes(path):
    """Trained codes and status from the training's codes.json."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"training result {path}: {error}") from None
    names = ["trim_ea", "trim_eb", "trim_oa", "trim_ob", "h1_e", "h1_o"]
    limits = {name: 31 for name in names} | {"shift_e": 127, "shift_o": 127, "ph": build.CODES - 1}
    codes = {}
    for name, top in limits.items():
        value = record.get(name)
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= top:
            raise MeasureError(f"training result {path}: {name} is {value!r}, not a code from 0 to {top}")
        codes[name] = value
    for name in ["train_done", "train_fail"]:
        if record.get(name) not in (0, 1):
            raise MeasureError(f"training result {path}: {name} is {record.get(name)!r}")
        codes[name] = record[name]
    training_us = record.get("training_us")
    if not isinstance(training_us, (int, float)) or not np.isfinite(training_us) or training_us <= 0:
        raise MeasureError(f"training result {path}: training_us is {training_us!r}")
    codes["training_us"] = float(training_us)
    codes["cause"] = int(record.get("cause", 0))
    codes["shift"] = SHIFT_ZERO
    return codes


def plot_trace(path, trace):
    """Trim, h1 and shift codes against time from the training trace."""
    table = measure.read_csv_table(trace, ["time_us", "trim_ea", "trim_eb", "trim_oa", "trim_ob", "h1_e", "h1_o",
                                           "shift"])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (codes, shift) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 3.6), dpi=90)
    for name in ["trim_ea", "trim_eb", "trim_oa", "trim_ob", "h1_e", "h1_o"]:
        codes.step(table["time_us"], table[name], where="post", linewidth=0.9, label=name)
    codes.set_ylabel("code")
    codes.legend(fontsize=6, ncol=6, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    shift.step(table["time_us"], table["shift"] - SHIFT_ZERO, where="post", color="black", linewidth=0.9)
    shift.set_ylabel("shift code - 64")
    shift.set_xlabel("time (us)")
    for axes in (codes, shift):
        axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# LANE DECK
def lane_ports(path):
    try:
        return lane_ports_text(Path(path).read_text())
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def lane_ports_text(text):
    found = re.search(r"^\s*\.subckt\s+rx_lane\s+(.*?)(?=^\s*[^+\s])", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise BenchError("no rx_lane subcircuit")
    return found.group(1).replace("+", " ").split()


def code_sources(ports, codes):
    """A source for each code and control port: code bits from codes (shift too), the controls low."""
    lines = []
    for port in ports:
        bus = CODE_PORT.match(port)
        if bus:
            level = "{vdd}" if codes[bus.group(1)] >> int(bus.group(2)) & 1 else "0"
            lines.append(f"v{port} {port} 0 {level}")
        elif port in HELD_LOW:
            lines.append(f"v{port} {port} 0 0")
    width = {bus: sum(1 for port in ports if re.fullmatch(rf"{bus}\d", port)) for bus in CODE_BUSES}
    for bus, bits in width.items():
        if bits and codes[bus] >> bits:
            raise BenchError(f"{bus} code {codes[bus]} does not fit {bits} bits")
    return lines


def metered(text):
    """rx_lane with each block instance on its own supply nets, added as ports after the others.

    Every vdd or vddl node of an instance line becomes vdd_BLOCK or vddl_BLOCK, BLOCK being the instance
    name without its x; devices of the kit stay on the shared nets. Returns the text and a list of
    (block, supply, net), in the order the added ports take.
    """
    found = re.search(r"^\s*\.subckt\s+rx_lane\b.*?^\s*\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise BenchError("no rx_lane subcircuit to meter")
    lines = []
    for line in found.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    meters = []
    body = []
    for line in lines[1:]:
        words = line.split()
        named = next((place for place, word in enumerate(words) if "=" in word), len(words))
        if named > 2 and words[0][0] in "xX" and not words[named - 1].startswith("sky130_fd_pr__"):
            block = words[0][1:].lower()
            for place, word in enumerate(words[1:named - 1], 1):
                if word.lower() in SUPPLY_NETS:
                    net = f"{word.lower()}_{block}"
                    words[place] = net
                    if (block, word.lower(), net) not in meters:
                        meters.append((block, word.lower(), net))
            line = " ".join(words)
        body.append(line)
    if not meters:
        raise BenchError("rx_lane has no block instance on vdd or vddl")
    header = lines[0].split() + [net for _, _, net in meters]
    wrapped = [" ".join(header[:8])] + ["+ " + " ".join(header[k:k + 12]) for k in range(8, len(header), 12)]
    return text[:found.start()] + "\n".join(wrapped + body) + text[found.end():], meters


def lane_deck(config, title, levels, stop, codes, probes, steps, hold=0.0, meters=()):
    rx_lane = config["rx_lane"]
    ports = lane_ports(rx_lane)
    nodes = ["0" if port == "vss" else port for port in ports]
    lines = [title]
    lines += [f".include {path}" for path in config["lane_includes"]]
    lines += [
        "",
        "* SUPPLIES AND BIAS",
        "vsupply vdd 0 {vdd}",
        "vlatch board 0 {vdd}",
        "xpackage board die package step=0",
        "vlane_vddl vddl die 0",
        neighbour_source(steps),
        "iref 0 iref 50u",
        "",
        "* BLOCK SUPPLIES",
        *[f"vmeter_{block}_{supply} {net} {supply} 0" for block, supply, net in meters],
        "",
        "* CLOCK AND DATA",
        f"xclock ckip ckin ckqp ckqn quad_clock phase={build.BENCH_PHASE * 1e12:.3f}p",
        prbs.transmitter_sources(levels, IDLE, hold=hold),
        "xtx txsrcp txsrcn txp txn transmitter",
        "xchannel txp txn linep linen channel",
        "xpad linep linen padp padn rx_pad",
        "",
        "* CODES",
        *code_sources(ports, codes),
        "",
        "xrx " + " ".join(nodes) + " rx_lane",
        "",
        f".save {' '.join(probes.values())}",
        f".options minbreak={MIN_BREAK}",
        # KLU factors and solves this deck's 7900 equations about five times faster than the default solver.
        ".options klu",
        f".tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
    ]
    for name, expression in probes.items():
        lines.append(f"let {name} = {expression}")
    lines += [f"wrdata {title}.txt {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


def neighbour_steps(stop):
    steps = []
    while NEIGHBOUR_FIRST + len(steps) * NEIGHBOUR_SPACING + DROOP_WINDOW + NEIGHBOUR_TAIL <= stop:
        steps.append(NEIGHBOUR_FIRST + len(steps) * NEIGHBOUR_SPACING)
    if not steps:
        raise BenchError(f"a run of {stop * 1e9:.1f} ns has no room for a neighbour step")
    return steps


def neighbour_source(steps):
    """The neighbour's current at the package's die node, outside the lane's own vddl meter."""
    points = [(0.0, 0.0)]
    for start in steps:
        points += [(start, 0.0), (start + 100e-12, NEIGHBOUR_AMPS), (start + NEIGHBOUR_HOLD, NEIGHBOUR_AMPS),
                   (start + NEIGHBOUR_HOLD + NEIGHBOUR_RAMP, 0.0)]
    times = [t for t, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("neighbour steps overlap")
    return prbs.pwl_text("ineighbour", "die", *map(np.array, zip(*points)))


# STAGES
class Stopwatch:
    def __init__(self):
        self.stages = {}
        self.start = self.mark = self.now()

    @staticmethod
    def now():
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return clock.process_time() + children.ru_utime + children.ru_stime

    def lap(self, name):
        now = self.now()
        self.stages[name] = now - self.mark
        self.mark = now


def model_bench(config, args, watch, lane=False):
    """Block decks, model, training on the model and, for the model bench, the eye; its figures and what
    the lane stage needs. The lane bench runs only the decks of the front end, so its model has no
    droop jitter and it prints no eye."""
    run_block_decks(config, LANE_DECKS if lane else MODEL_DECKS)
    watch.lap("decks")

    model = corner_model(config, jitter=not lane)
    front = model.front
    watch.lap("model")
    if args.frontend_out:
        front.notes["generated"] = ("written by bench/lane.py model --frontend-out through signoff sim at this "
                                    "corner (make frontends), from the block decks, which hold the extracted "
                                    "dfe_half; do not edit")
        front.to_json(args.frontend_out)
        return {"main_cursor_mv": front.cursors_mv["even"][front.main_index], "centre_code": front.centre_code}, None

    codes, trace = train(config, front)
    watch.lap("training")
    instant, skew = model.instant(codes["ph"])

    figures = {}
    if not lane:
        result = build.analyse(model, codes)
        eye.plot_bathtub(config["dir"] / "bathtub.png", result, f"model eye, {config['corner']}")
        plot_trace(config["dir"] / "training.png", trace)
        figures.update(result.figures())
        figures["phase_error_ps"] = (instant - result.centre) * 1e12
        watch.lap("eye")

    figures.update({
        "training_us": codes["training_us"],
        "train_fail": codes["train_fail"],
        "train_done": codes["train_done"],
        "train_cause": codes["cause"],
        **{f"code_{name}": codes[name] for name in ["trim_ea", "trim_eb", "trim_oa", "trim_ob", "h1_e", "h1_o",
                                                      "shift_e", "shift_o", "ph"]},
        "centre_code": front.centre_code,
        "sample_ps": model.sample * 1e12,
        "code_sample_ps": instant * 1e12,
        "code_skew_ps": skew * 1e12,
        "main_cursor_mv": front.cursors_mv["even"][front.main_index],
        "h1_mv": front.cursors_mv["even"][front.main_index + 1],
    })
    plan = {"front": front, "codes": codes, "cursors": front.cursors_at(codes["ph"]),
            "instants": (front.code_sample_ps["even"][codes["ph"]] * 1e-12,
                         front.code_sample_ps["odd"][codes["ph"]] * 1e-12)}
    return figures, plan


def stand_in_plan(path):
    """Front end, codes, and the cursors and instants at the case's phase code, for the lane stage alone."""
    record = json.loads(Path(path).read_text())
    front = FrontEnd.from_dict(record["frontend"])
    codes = dict(record["codes"], shift=SHIFT_ZERO)
    return {"front": front, "codes": codes, "cursors": front.cursors_mv,
            "instants": (record["sample_ps"]["even"] * 1e-12, record["sample_ps"]["odd"] * 1e-12)}


def lane_bench(config, args, plan):
    vdd = config["vdd"]
    bits = prbs.prbs7(args.bits, SEED)
    levels = prbs.symbols(bits)
    stop = IDLE + args.bits * UI
    timing = code_plan(plan)
    folder = config["dir"] / "lane"
    folder.mkdir(exist_ok=True)

    # one supply net a block
    text, meters = metered(config["rx_lane"].read_text())
    copy = folder / "rx_lane_metered.spice"
    copy.write_text(f"* generated by bench/lane.py from {config['rx_lane']}, each block on its own supply nets\n"
                    + text)
    if config["rx_lane"] not in config["lane_includes"]:
        raise BenchError(f"{config['rx_lane']} is not among the lane's includes, so it cannot be metered")
    lane_config = dict(config, rx_lane=copy,
                       lane_includes=[copy if path == config["rx_lane"] else path for path in config["lane_includes"]])

    probes = {"slp": "v(xrx.slp)", "sln": "v(xrx.sln)", "padp": "v(padp)", "padn": "v(padn)",
              "tgeb": "v(xrx.tgeb)", "tgob": "v(xrx.tgob)", "clk187": "v(clk187)", "isupply": "i(vsupply)",
              "ilatch": "i(vlane_vddl)", "vddl": "v(vddl)"}
    probes.update({name: f"v(xrx.{net})" for name, net in SAMPLER_NETS.items()})
    probes.update({f"dout{k}": f"v(dout{k})" for k in range(measure.WORD_BITS)})
    probes.update({f"i_{block}_{supply}": f"i(vmeter_{block}_{supply})" for block, supply, _ in meters})
    for probe in args.probe or []:
        name, _, expression = probe.partition("=")
        if not name.isidentifier() or not expression or name in probes:
            raise BenchError(f"--probe {probe!r} is not a new NAME=EXPRESSION")
        probes[name] = expression
    hold = 1.0 if args.charged_start else 0.0
    steps = neighbour_steps(stop)
    deck = lane_deck(lane_config, "lane", levels, stop, plan["codes"], probes, steps, hold, meters)
    log = run_decks(folder, [("lane", deck)], 1)["lane"]
    try:
        measure.check_log(log)
    except MeasureError as error:
        raise MeasureError(f"lane: {error}") from None
    table = measure.read_table(folder / "lane.txt", list(probes))

    # bits
    origin = IDLE + timing["centre"]
    first_sample = origin + measure.WORD_BITS * UI
    edges, words = measure.sample_words(table, vdd, after=first_sample)
    result = measure.compare(words, bits)
    kept_edges = edges[result["first_word"]:]
    span_start = kept_edges[0] - measure.WORD_BITS * UI
    span_stop = kept_edges[-1]
    compared = np.arange(result["offset"], result["offset"] + result["bits"])

    # droop at the die, each step inside the compared bits
    late = [start for start in steps
            if not span_start < start < span_stop - measure.WORD_BITS * UI - DROOP_WINDOW]
    if late:
        raise BenchError(f"neighbour steps at {', '.join(f'{t * 1e9:.2f}' for t in late)} ns miss the compared bits")
    droops = measure.droop_depths_mv(table["time"], table["vddl"], vdd, steps, DROOP_WINDOW)
    timing_margins = [measure.setup_hold_ps(table["time"], table[data], table[clock], vdd / 2, span_start, span_stop)
                      for data, clock in SAMPLERS]

    # energy, power by block and pad offset; the lane's vddl is metered after the neighbour's node
    supply = np.full_like(table["time"], vdd)
    energy = measure.energy_pj_per_bit(table["time"], [(supply, table["isupply"]), (supply, table["ilatch"])],
                                       span_start, span_stop, UI)
    power = {(block, kind): measure.power_mw(table["time"], supply, table[f"i_{block}_{kind}"], span_start, span_stop)
             for block, kind, _ in meters}
    pad = table["padp"] - table["padn"]
    pad_delay = measure.pad_delay(table["time"], pad, levels, IDLE, UI)
    centres = IDLE + (compared + 0.5) * UI + pad_delay
    history = measure.symbol_history(levels, compared, PAD_MEMORY)
    pad_mean = measure.pad_mean_mv(table["time"], pad, centres, history, UI)

    # sampling margin over the compared bits
    even_first = timing["even_first"]
    instants, _ = measure.tg_closes(table["time"], table["tgeb"], table["tgob"], vdd, origin, UI, compared,
                                    even_first)
    front, codes = timing["front"], plan["codes"]
    thresholds = thresholds_mv(front, codes, levels, compared, even_first)
    transistor = measure.sampling_margin_mv(table["time"], table["slp"] - table["sln"], instants, levels[compared],
                                            thresholds * 1e-3)
    model = model_margin_mv(front, codes, levels, compared, even_first)
    sampling_error = np.mean(instants - (origin + compared * UI))

    if args.eye:
        window = (table["time"] >= span_start) & (table["time"] <= span_stop)
        traces = measure.fold(table["time"][window], (table["slp"] - table["sln"])[window], PERIOD, origin - UI / 2)
        measure.plot_eye(args.eye, traces, PERIOD, f"slicer input, {config['corner'] or 'stand-in'}")

    figures = {
        "errors": result["errors"],
        "bits_compared": result["bits"],
        "energy_pj_per_bit": energy,
        "pad_mean_mv": abs(pad_mean),
        "margin_mv": transistor,
        "model_margin_mv": model,
        "sampling_error_ps": sampling_error * 1e12,
        "pad_delay_ps": pad_delay * 1e12,
        "ph": codes["ph"],
        "ph_offset_ui": timing["offset"],
        "droop_mv": droops.min(),
        "droop_max_mv": droops.max(),
        "droop_steps": len(steps),
        "deser_setup_ps": min(setup for setup, _ in timing_margins),
        "deser_hold_ps": min(hold for _, hold in timing_margins),
        **power_figures(power, energy),
    }
    # A lane that decided a bit wrong has no margin to compare, so the agreement figure is left out and its row fails.
    if transistor > 0:
        figures["margin_error_pct"] = measure.margin_error_pct(model, transistor)
    else:
        print(f"lane: transistor sampling margin {transistor:.1f} mV, so no agreement figure", file=sys.stderr)
    ok = abs(pad_mean) <= PAD_MEAN_LIMIT_MV
    if not ok:
        print(f"lane: pad mean {pad_mean:.2f} mV exceeds {PAD_MEAN_LIMIT_MV} mV, the coupling is charged",
              file=sys.stderr)
    return figures, ok


def power_figures(power, energy):
    """power_BLOCK_mw for each block (a block on both supplies also gets one a supply), what no meter saw
    as power_rest_mw, and the total from the energy per bit."""
    total = energy * 1e-12 / UI * 1e3
    figures = {}
    for block in dict.fromkeys(block for block, _ in power):
        kinds = [kind for name, kind in power if name == block]
        figures[f"power_{block}_mw"] = sum(power[block, kind] for kind in kinds)
        if len(kinds) > 1:
            figures.update({f"power_{block}_{kind}_mw": power[block, kind] for kind in kinds})
    figures["power_rest_mw"] = total - sum(power.values())
    figures["power_total_mw"] = total
    return figures


# MAIN
def main():
    parser = argparse.ArgumentParser(
        description="Model bench (block decks, model, training on the model, eye) and lane bench (the front "
                    "end's decks, model and training, then the whole transistor lane on the trained codes) at "
                    "one corner.",
        epilog="Development only: --stand-in --plan runs the lane stage alone on the behavioural receiver of "
               "tests/stand_ins with the front end, codes and sampling instants of a case file, and --bits and "
               "--charged-start change the pattern, and --probe saves more nets; sign-off runs use none.")
    parser.add_argument("bench", choices=["model", "lane"])
    parser.add_argument("--eye", help="lane: write the slicer input eye over 2 UI to this PNG")
    parser.add_argument("--frontend-out", help="model: write the corner's front-end record here and stop")
    parser.add_argument("--jobs", type=int, default=1, help="block decks run at a time")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--stand-in", action="store_true", help="behavioural receiver (development)")
    parser.add_argument("--plan", help="front end, codes and sampling instants for --stand-in (development)")
    parser.add_argument("--bits", type=int, default=BITS, help="pattern length (development)")
    parser.add_argument("--probe", action="append",
                        help="lane: save NAME=EXPRESSION in the lane's waveform table too (development)")
    parser.add_argument("--charged-start", action="store_true",
                        help="hold a 1 through the operating point, so the coupling starts charged (development)")
    args = parser.parse_args()
    if args.stand_in != bool(args.plan) or (args.stand_in and args.bench != "lane"):
        parser.error("--stand-in and --plan go together, with the lane bench")
    if args.frontend_out and args.bench != "model":
        parser.error("--frontend-out goes with the model bench")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    watch = Stopwatch()
    try:
        config = settings(args)
        if args.stand_in:
            figures, plan = {}, stand_in_plan(args.plan)
        else:
            figures, plan = model_bench(config, args, watch, lane=args.bench == "lane")
        ok = True
        if args.bench == "lane":
            if plan["codes"]["train_fail"] or not plan["codes"]["train_done"]:
                print(f"lane: training failed (cause {plan['codes']['cause']}), so the lane is not run",
                      file=sys.stderr)
                ok = False
            else:
                lane_figures, ok = lane_bench(config, args, plan)
                figures.update(lane_figures)
                watch.lap("lane")
    except (BenchError, MeasureError, ValueError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, seconds in watch.stages.items():
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_s"] = watch.now() - watch.start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
