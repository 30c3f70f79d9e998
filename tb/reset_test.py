import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PHASE_STEP = 7               # train_seq state


def main():
    parser = argparse.ArgumentParser(description="Icarus reset test of rx_ctrl")
    parser.add_argument("--work", help="folder for the compiled test (a temporary one if not given)")
    args = parser.parse_args()
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset_"))
    work.mkdir(parents=True, exist_ok=True)

    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))] + [str(ROOT / "tb" / "reset_tb.sv")]
    compiled = work / "reset_tb.vvp"
    commands = work / "reset_tb.cmd"
    commands.write_text("+timescale+1ns/1fs\n")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-c", str(commands), "-s", "reset_tb", "-o", str(compiled)]
                           + sources,
                           capture_output=True, text=True)
    sys.stderr.write(build.stderr)
    if build.returncode != 0:
        print("reset test: iverilog failed", file=sys.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=120)
    sys.stderr.write(run.stderr)
    found = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    samples = re.search(r"^samples = (\d+)$", run.stdout, re.MULTILINE)
    state = re.search(r"^state at the second reset = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not found or not samples or int(samples.group(1)) == 0:
        print(run.stdout)
        print("reset test: the simulation did not finish with a count", file=sys.stderr)
        return 1
    if not state or int(state.group(1)) != PHASE_STEP:
        print(run.stdout)
        print("reset test: the second reset did not land in the phase step", file=sys.stderr)
        return 1
    print(f"reset test sampled the outputs {samples.group(1)} times, the second reset in the phase step")
    print(f"unknown_outputs = {found.group(1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
