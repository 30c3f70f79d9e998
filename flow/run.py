import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_report  # noqa: E402

PLATFORM = "sky130hd"
DESIGN = "rx_ctrl"
TOOLS = ["make", "yosys", "openroad"]


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenROAD flow of rx_ctrl on sky130hd")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="WORK_HOME of the flow, emptied first")
    parser.add_argument("--cores", type=int, default=3, help="NUM_CORES of the flow")
    args = parser.parse_args(argv)

    # TOOLS AND KIT
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    missing += [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"flow: missing {', '.join(missing)}", file=sys.stderr)
        return 1
    flow_home = Path(os.environ["FLOW_HOME"])
    work = Path(args.work).resolve()
    if work == flow_home or flow_home in work.parents:
        print("flow: the work folder must lie outside FLOW_HOME", file=sys.stderr)
        return 1

    # FLOW
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    # The final report is the last step the figures need, so the GDS merge of `finish` is not run.
    final_log = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={args.cores}", str(final_log)]
    cpu_before = children_cpu_s()
    started = time.monotonic()
    with open(work / "make.log", "w") as log:
        run = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    wall_s = time.monotonic() - started
    cpu_s = children_cpu_s() - cpu_before
    if run.returncode != 0:
        print(f"flow: make exited with {run.returncode}, see {work / 'make.log'}", file=sys.stderr)
        return 1

    # FIGURES
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    try:
        slacks = flow_report.corner_slacks(reports / "6_corner_slack.rpt")
        route = flow_report.route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        antenna = flow_report.antenna_violations(logs / "5_2_route.log")
        design = flow_report.design_figures(logs / "6_report.json")
    except flow_report.FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow ran in {wall_s:.0f} s wall on {args.cores} cores, reports in {reports}")
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"cells = {design['cells']}")
    print(f"area_um2 = {design['area_um2']:.1f}")
    print(f"utilisation_pct = {design['utilisation_pct']:.1f}")
    print(f"cpu_s = {cpu_s:.0f}")
    print(f"wall_s = {wall_s:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
