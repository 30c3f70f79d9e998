#!/usr/bin/env python3
import argparse
import csv
import datetime
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ["row", "where", "value", "unit", "netlist"]
BEGIN = "<!-- results table: tools/results_table.py -->"
END = "<!-- end of results table -->"


# WHERE EACH ROW COMES FROM
SOURCES = {
    "prbs_errors_tt": "extracted",
    "prbs_bits_tt": "extracted",
    "prbs_errors": "extracted",
    "prbs_bits": "extracted",
    "select_slack": "extracted",
    "droop_depth": "extracted",
    "droop_tcq": "extracted",
    "droop_tcq_stretch": "extracted",
    "offset_residual": "extracted",
    "offset_untrimmed": "extracted",
    "energy_per_bit": "extracted",
    "pi_dnl": "schematic",
    "pi_inl": "schematic",
    "eye_width": "model",
    "eye_width_stretch": "model",
    "training_time": "model",
    "model_agreement": "model and extracted",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "flow_setup_slow": "flow",
    "flow_hold_slow": "flow",
    "flow_setup_fast": "flow",
    "flow_hold_fast": "flow",
    "flow_route": "flow",
    "flow_antenna": "flow",
    "lane_droop": "extracted",
}

SOURCE_NOTES = {
    "extracted": "transistors, with both DFE halves as the extracted layout of dfe_half and every other block "
                 "a schematic with junction areas and estimated wire loads",
    "model": "the statistical model built from the block decks at that corner (DFE halves extracted), with the RTL "
             "trained on it in Icarus",
    "model and extracted": "the model's sampling margin compared with the extracted lane's",
    "schematic": "transistors, a schematic block with junction areas and estimated wire loads in its bench",
    "RTL": "rx_ctrl simulated in Icarus",
    "flow": "the OpenROAD flow of rx_ctrl on sky130hd, timed at its own slow and fast library corners",
}


class TableError(RuntimeError):
    pass


# INPUTS
def read_values(path):
    """Rows of a signoff spec/values.csv, with the value as a number."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise TableError(f"{path}: missing column {', '.join(missing)}")
            rows = list(reader)
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if not rows:
        raise TableError(f"{path}: no values")
    for number, row in enumerate(rows, start=2):
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}, line {number}: value {row['value']!r} is not a number") from None
        if not math.isfinite(row["value"]) or not row["row"] or not row["where"]:
            raise TableError(f"{path}, line {number}: incomplete row")
    return rows


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None


def read_rows(path, config=None):
    """Specification rows and corners of a limits file, in its order, then the configuration's own rows."""
    limits = read_toml(path)
    own = read_toml(config).get("spec", []) if config else []
    rows = {spec["name"]: spec for spec in limits.get("spec", [])}
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not rows or not corners:
        raise TableError(f"{path}: no rows or no corners")
    for spec in own:
        if spec["name"] in rows:
            raise TableError(f"{config}: row {spec['name']} is also in {path}")
        rows[spec["name"]] = dict(spec, own=True)
    return rows, corners


# TABLE
def corner_of(where, corners):
    for corner in corners:
        if where == corner or where.startswith(corner):
            return corner
    raise TableError(f"value at {where!r}, which is not a corner of the limits file")


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) or "reported"


def worst(spec, values):
    """The value of a row that lies nearest its limit: the least against a min, else the greatest."""
    return min(values) if "min" in spec and "max" not in spec else max(values)


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.3g}"


def source_of(name, sources=None):
    sources = SOURCES if sources is None else sources
    if name not in sources:
        raise TableError(f"row {name} has no entry in SOURCES, so the table cannot say where it comes from")
    if sources[name] not in SOURCE_NOTES:
        raise TableError(f"row {name} comes from {sources[name]!r}, which SOURCE_NOTES does not explain")
    return sources[name]


def table(values, rows, corners, sources=None):
    measured = {}
    netlists = set()
    for entry in values:
        if entry["row"] not in rows:
            raise TableError(f"row {entry['row']} is not in the limits file")
        corner = corner_of(entry["where"], corners)
        measured.setdefault(entry["row"], {}).setdefault(corner, []).append(entry["value"])
        netlists.add(entry["netlist"])
    shown = [name for name in rows if name in measured]
    lines = ["| Row | From | Unit | " + " | ".join(corners) + " | Limit |",
             "|---" * (len(corners) + 4) + "|"]
    used = []
    for name in shown:
        spec = rows[name]
        source = source_of(name, sources)
        if source not in used:
            used.append(source)
        cells = []
        for corner in corners:
            found = measured[name].get(corner)
            cells.append(number(worst(spec, found)) if found else "")
        label = f"{name} (stretch)" if spec.get("stretch") else name
        label += " (own row)" if spec.get("own") else ""
        lines.append(f"| {label} | {source} | {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {limit_text(spec)} |")
    return lines, sorted(netlists), used


def run_name(values_path, commit, date):
    if not commit:
        done = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise TableError("no commit given and git could not name one")
        commit = done.stdout.strip()
    if not date:
        stamp = Path(values_path).stat().st_mtime
        date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
    return commit, date


def markdown(values_path, limits_path, commit=None, date=None, sources=None, config_path=None):
    rows, corners = read_rows(limits_path, config_path)
    values = read_values(values_path)
    lines, netlists, used = table(values, rows, corners, sources)
    commit, date = run_name(values_path, commit, date)
    config = Path(limits_path).name.replace(".limits.toml", ".toml")
    lines += ["", f"Run: `signoff run signoff/{config}` at commit {commit} on {date}, "
                  f"netlist {', '.join(netlists)}. The worst value over a corner's samples is shown."]
    lines += [""] + [f"- {source}: {SOURCE_NOTES[source]}" for source in used]
    if any(rows[entry["row"]].get("own") for entry in values):
        lines.append(f"- own row: a row of signoff/{config} itself, beside the specification's rows")
    return "\n".join(lines) + "\n"


def replace_section(path, text):
    """Put the table between the two markers of a Markdown file."""
    path = Path(path)
    document = path.read_text()
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise TableError(f"{path}: needs one '{BEGIN}' line before one '{END}' line")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(f"{head}{BEGIN}\n{text}{END}{tail}")


# MAIN
def main():
    parser = argparse.ArgumentParser(description="README results table from a signoff run's spec/values.csv.")
    parser.add_argument("values", help="spec/values.csv of the run, e.g. build/signoff/lane/spec/values.csv")
    parser.add_argument("--limits", default=str(ROOT / "signoff/lane.limits.toml"))
    parser.add_argument("--config", default=str(ROOT / "signoff/lane.toml"),
                        help="configuration whose own [[spec]] rows follow the limits file's")
    parser.add_argument("--commit", help="commit of the run (default: the checkout's HEAD)")
    parser.add_argument("--date", help="date of the run (default: the date values.csv was written, UTC)")
    parser.add_argument("--readme", help="replace the table between the markers of this file, not print it")
    args = parser.parse_args()
    try:
        text = markdown(args.values, args.limits, args.commit, args.date, config_path=args.config)
        if args.readme:
            replace_section(args.readme, text)
        else:
            sys.stdout.write(text)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
