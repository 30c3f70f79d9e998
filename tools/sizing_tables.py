#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
import tempfile

NGSPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"

GMID_LENGTHS = (0.15, 0.3, 0.5)
GMID_WIDTH = 4.0
GMID_VDS = 0.6
GMID_VGS = [round(0.4 + 0.05 * k, 3) for k in range(23)]

UNIT_W = 4.0
UNIT_L = 0.5
UNIT_REF = 50e-6
TAIL_VD = [round(0.05 * k, 3) for k in range(1, 21)]

STAGE_TAPS = (2, 4, 8, 16)
STAGE_LOADS_FF = (10, 25, 50, 100)
STAGE_SWING = 0.4
STAGE_PAIR_W_PER_TAP = 1.0
STAGE_PAIR_L = 0.15
STAGE_RES_W = 2.85
STAGE_EDGE = 30e-12
STAGE_STEP = 1e-12


class TableError(Exception):
    pass


# NGSPICE OUTPUT

def parse_wrdata(path, names):
    """Return {name: [values]} from a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise TableError(f"ngspice wrote no output file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise TableError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise TableError(f"{path} lacks columns {missing}")
    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise TableError(f"{path} line {number} has {len(row)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise TableError(f"{path} line {number} is not numeric") from None
        for name, value in zip(header, values):
            if not math.isfinite(value):
                raise TableError(f"{path} line {number} holds {value}")
            columns[name].append(value)
    if not columns[header[0]]:
        raise TableError(f"{path} holds no data rows")
    return {name: columns[name.lower()] for name in [header[0]] + list(names)}


def run_ngspice(folder, name, deck):
    deck_path = os.path.join(folder, name + ".sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise TableError(f"ngspice failed on {name} (exit {result.returncode}):\n{log[-2000:]}")
    return log


def wrdata_block(path, vectors):
    return ("set wr_singlescale\nset wr_vecnames\n"
            f"wrdata {path} " + " ".join(vectors) + "\n")


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


# GM/ID TABLES

def gmid_table(folder, header, kind):
    device = f"sky130_fd_pr__{kind}_01v8"
    sign = 1 if kind == "nfet" else -1
    lines = [f"{kind} gm/id sweep", f".include {header}",
             f"Vd d 0 {sign * GMID_VDS}", "Vg g 0 0"]
    for index, length in enumerate(GMID_LENGTHS):
        lines.append(f"Vs{index} d d{index} 0")
        lines.append(f"X{index} d{index} g 0 0 {device} w={GMID_WIDTH} l={length} nf=1 {junctions(GMID_WIDTH)}")
    vectors = []
    for index in range(len(GMID_LENGTHS)):
        instance = f"@m.x{index}.m{device}"
        vectors += [f"i(vs{index})"] + [f"{instance}[{par}]" for par in ("gm", "gds", "cgg", "vdsat")]
    start, stop = GMID_VGS[0], GMID_VGS[-1]
    out = os.path.join(folder, f"{kind}.out")
    lines += [".control", "save " + " ".join(vectors),
              f"dc Vg {sign * start} {sign * stop} {sign * 0.05}",
              wrdata_block(out, vectors) + ".endc", ".end", ""]
    run_ngspice(folder, kind, "\n".join(lines))
    data = parse_wrdata(out, vectors)
    rows = []
    for index, length in enumerate(GMID_LENGTHS):
        instance = f"@m.x{index}.m{device}"
        for point, vgs in enumerate(data["v-sweep"]):
            current = abs(data[f"i(vs{index})"][point])
            gm = abs(data[f"{instance}[gm]"][point])
            gds = abs(data[f"{instance}[gds]"][point])
            cgg = abs(data[f"{instance}[cgg]"][point])
            if current <= 0 or gds <= 0 or cgg <= 0:
                raise TableError(f"{kind} l={length} vgs={vgs}: non-physical operating point")
            rows.append([length, abs(vgs), current / GMID_WIDTH * 1e6, gm / current, gm / gds,
                         gm / (2 * math.pi * cgg) * 1e-9, abs(data[f"{instance}[vdsat]"][point])])
    return ["l_um", "vgs", "id_per_um", "gm_over_id", "gm_over_gds", "ft_ghz", "vdsat"], rows


# UNIT TAIL TABLE

def tail_table(folder, header):
    device = "sky130_fd_pr__nfet_01v8"
    out = os.path.join(folder, "tail.out")
    deck = "\n".join([
        "unit tail sweep", f".include {header}", "Vdd vdd 0 {vdd}",
        f"Iref vdd vbn {UNIT_REF}",
        f"Xdiode vbn vbn 0 0 {device} w={UNIT_W} l={UNIT_L} nf=1 {junctions(UNIT_W)}",
        "Vd d 0 0.3", "Vm d dm 0",
        f"Xtail dm vbn 0 0 {device} w={UNIT_W} l={UNIT_L} nf=1 {junctions(UNIT_W)}",
        ".control", "save i(vm) v(vbn)",
        f"dc Vd {TAIL_VD[0]} {TAIL_VD[-1]} 0.05",
        wrdata_block(out, ["i(vm)", "v(vbn)"]) + ".endc", ".end", ""])
    run_ngspice(folder, "tail", deck)
    data = parse_wrdata(out, ["i(vm)", "v(vbn)"])
    rows = [[vd, current * 1e6, vbn]
            for vd, current, vbn in zip(data["v-sweep"], data["i(vm)"], data["v(vbn)"])]
    return ["vd", "id_ua", "vbn"], rows


# CML STAGE TABLE

def resistor_fit(folder, header):
    """Return (fixed ohm, ohm per um of length) of a res_high_po at STAGE_RES_W."""
    lengths = (5.0, 20.0)
    out = os.path.join(folder, "res.out")
    lines = ["res_high_po fit", f".include {header}", "Vt t 0 1"]
    for index, length in enumerate(lengths):
        lines.append(f"Vm{index} t r{index} 0")
        lines.append(f"XR{index} r{index} 0 0 sky130_fd_pr__res_high_po w={STAGE_RES_W} l={length}")
    lines += [".control", "save i(vm0) i(vm1)", "dc Vt 0.9 1.0 0.1",
              wrdata_block(out, ["i(vm0)", "i(vm1)"]) + ".endc", ".end", ""]
    run_ngspice(folder, "res", "\n".join(lines))
    data = parse_wrdata(out, ["i(vm0)", "i(vm1)"])
    volts = data["v-sweep"][-1]
    short, long = volts / data["i(vm0)"][-1], volts / data["i(vm1)"][-1]
    per_um = (long - short) / (lengths[1] - lengths[0])
    if per_um <= 0:
        raise TableError("res_high_po fit came out non-physical")
    return short - per_um * lengths[0], per_um


def crossings(times, values):
    found = []
    for k in range(1, len(values)):
        if (values[k - 1] < 0) != (values[k] < 0):
            span = values[k] - values[k - 1]
            found.append(times[k - 1] + (times[k] - times[k - 1]) * (-values[k - 1] / span))
    return found


def stage_table(folder, header):
    fixed, per_um = resistor_fit(folder, header)
    nfet = "sky130_fd_pr__nfet_01v8"
    edge, rise_at, fall_at = STAGE_EDGE, 200e-12, 700e-12
    stop = 1200e-12
    low, high = f"{{vdd-{STAGE_SWING}}}", "{vdd}"

    def wave(first, second):
        return (f"PWL(0 {first} {rise_at} {first} {rise_at + edge} {second} "
                f"{fall_at} {second} {fall_at + edge} {first})")

    lines = ["cml stage delay", f".include {header}", "Vdd vdd 0 {vdd}",
             f"Iref vdd vbn {UNIT_REF}",
             f"Xdiode vbn vbn 0 0 {nfet} w={UNIT_W} l={UNIT_L} nf=1 {junctions(UNIT_W)}",
             "Cbias vbn 0 10p",
             f"Vinp inp 0 {wave(low, high)}", f"Vinn inn 0 {wave(high, low)}"]
    cases, vectors = [], ["v(inp)", "v(inn)"]
    for taps in STAGE_TAPS:
        resistance = STAGE_SWING / (taps * UNIT_REF)
        length = (resistance - fixed) / per_um
        width = STAGE_PAIR_W_PER_TAP * taps
        for load in STAGE_LOADS_FF:
            tag = f"s{taps}_{load}"
            lines += [
                f"XRp{tag} vdd op{tag} 0 sky130_fd_pr__res_high_po w={STAGE_RES_W} l={length:.4f}",
                f"XRn{tag} vdd on{tag} 0 sky130_fd_pr__res_high_po w={STAGE_RES_W} l={length:.4f}",
                f"XP{tag} on{tag} inp t{tag} 0 {nfet} w={width} l={STAGE_PAIR_L} nf=1 {junctions(width)}",
                f"XN{tag} op{tag} inn t{tag} 0 {nfet} w={width} l={STAGE_PAIR_L} nf=1 {junctions(width)}",
                f"XT{tag} t{tag} vbn 0 0 {nfet} w={UNIT_W} l={UNIT_L} nf=1 m={taps} {junctions(UNIT_W)}",
                f"Cp{tag} op{tag} 0 {load}f", f"Cn{tag} on{tag} 0 {load}f"]
            cases.append((taps, resistance, load, width, tag))
            vectors += [f"v(op{tag})", f"v(on{tag})"]
    out = os.path.join(folder, "stage.out")
    lines += [".control", "save " + " ".join(vectors),
              f"tran {STAGE_STEP} {stop} 0 {STAGE_STEP}",
              "linearize", wrdata_block(out, vectors) + ".endc", ".end", ""]
    run_ngspice(folder, "stage", "\n".join(lines))
    data = parse_wrdata(out, vectors)
    times = data["time"]
    drive = [p - n for p, n in zip(data["v(inp)"], data["v(inn)"])]
    drive_edges = crossings(times, drive)
    if len(drive_edges) != 2:
        raise TableError("stage input shows no clean pair of edges")
    rows = []
    for taps, resistance, load, width, tag in cases:
        output = [p - n for p, n in zip(data[f"v(op{tag})"], data[f"v(on{tag})"])]
        output_edges = crossings(times, output)
        if len(output_edges) != 2:
            raise TableError(f"stage m={taps} c={load}f does not switch")
        delay = sum(o - i for o, i in zip(output_edges, drive_edges)) / 2
        settled = [abs(v) for t, v in zip(times, output) if fall_at - 50e-12 <= t <= fall_at]
        swing = sum(settled) / len(settled)
        rows.append([taps, taps * UNIT_REF * 1e6, resistance, load, width,
                     delay * 1e12, swing * 1e3])
    return ["m", "itail_ua", "rload_ohm", "cload_ff", "wpair_um", "tpd_ps", "swing_mv"], rows


# CSV OUTPUT

def write_csv(path, corner, header, names, rows):
    if not rows:
        raise TableError(f"{os.path.basename(path)} came out empty")
    with open(path, "w") as handle:
        handle.write(f"# generated by tools/sizing_tables.py from header corner {corner} "
                     f"({os.path.basename(header)})\n")
        handle.write(",".join(names) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID, unit tail and CML stage sizing tables for one corner")
    parser.add_argument("--header", required=True, help="sign-off style corner header")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="output folder for the CSV tables")
    args = parser.parse_args(argv)
    header = os.path.abspath(args.header)
    if not os.path.isfile(header):
        print(f"sizing_tables: no header {header}", file=sys.stderr)
        return 2
    os.makedirs(args.out, exist_ok=True)
    try:
        with tempfile.TemporaryDirectory(prefix="sizing_tables_") as folder:
            with open(os.path.join(folder, ".spiceinit"), "w") as handle:
                handle.write(NGSPICE_INIT)
            tables = {
                "nfet_01v8_gmid.csv": gmid_table(folder, header, "nfet"),
                "pfet_01v8_gmid.csv": gmid_table(folder, header, "pfet"),
                "tail_unit.csv": tail_table(folder, header),
                "cml_stage.csv": stage_table(folder, header),
            }
            for name, (names, rows) in tables.items():
                write_csv(os.path.join(args.out, name), args.corner, header, names, rows)
    except (TableError, OSError) as error:
        print(f"sizing_tables: {error}", file=sys.stderr)
        return 1
    print(f"sizing_tables: wrote {len(tables)} tables for {args.corner} into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
