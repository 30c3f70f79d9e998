import argparse
import json
import os
import resource
import sys
import tempfile
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]


def sources():
    return sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "tb_top.sv"]


def simulate(work, module, environment):
    """Build rx_ctrl with the bench top in work and run one cocotb module there."""
    runner = get_runner("icarus")
    build = Path(work) / "sim_build"
    runner.build(sources=sources(), hdl_toplevel="tb_top", build_dir=build, timescale=("1ns", "1fs"),
                 build_args=["-Wall"], always=True, log_file=Path(work) / "build.log")
    path = os.pathsep.join([str(ROOT), str(ROOT / "tb"), os.environ.get("PYTHONPATH", "")])
    runner.test(test_module=module, hdl_toplevel="tb_top", build_dir=build, test_dir=work,
                extra_env=dict(environment, PYTHONPATH=path), results_xml=str(Path(work) / "results.xml"),
                log_file=Path(work) / "sim.log")


def main():
    parser = argparse.ArgumentParser(description="cocotb logic bench with the words generator in the loop")
    parser.add_argument("--work", help="folder for the build and logs (a temporary one if not given)")
    parser.add_argument("--cases", help="comma-separated words that select cases, for debugging")
    parser.add_argument("--records", help="folder of the front-end records (tests/cases if not given)")
    parser.add_argument("--eye-plot", help="also plot the eye scan against the model's eye here (PNG)")
    args = parser.parse_args()

    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "logic_results.json"
    results.unlink(missing_ok=True)
    environment = {"LOGIC_RESULTS": str(results)}
    if args.cases:
        environment["LOGIC_CASES"] = args.cases
    if args.records:
        environment["LOGIC_RECORDS"] = str(Path(args.records).resolve())
    if args.eye_plot:
        environment["LOGIC_EYE_PLOT"] = str(Path(args.eye_plot).resolve())

    simulate(work, "test_logic", environment)
    try:
        cases = json.loads(results.read_text())
    except (OSError, json.JSONDecodeError) as error:
        print(f"logic bench: no results from the simulation ({error})", file=sys.stderr)
        return 1
    if not cases:
        print("logic bench: the simulation ran no case", file=sys.stderr)
        return 1

    failures = 0
    listed = 0
    training_us = None
    for case in cases:
        missed = [check for check in case["checks"] if not check["ok"]]
        reason = case.get("listed_miss")
        if reason and missed:
            listed += len(missed)
            verdict = f"LISTED MISS, not counted: {reason}"
        else:
            failures += len(missed)
            verdict = "pass" if not missed else "FAIL"
        print(f"case {case['case']}: {verdict} ({len(case['checks']) - len(missed)} of {len(case['checks'])} checks)")
        for check in case["checks"]:
            mark = "ok  " if check["ok"] else "MISS"
            print(f"    {mark} {check['check']}" + (f" ({check['detail']})" if check["detail"] else ""))
        if case["case"].startswith("ordinary training at "):
            corner = case["case"].split()[-1]
            print(f"    training time at {corner}: {case['notes'].get('training_us', float('nan')):.2f} us")
            if corner == "tt_27C_1v80":
                training_us = case["notes"].get("training_us")
        if "scan_us" in case["notes"]:
            print(f"    eye scan time: {case['notes']['scan_us']:.2f} us")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation CPU time: {usage.ru_utime + usage.ru_stime:.1f} s")
    print(f"listed misses (not counted): {listed}")
    print(f"failures = {failures}")
    if training_us is not None:
        print(f"training_us = {training_us:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
