import csv
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import cocotb  # noqa: E402

from loop import CODE_FIELDS, Loop, train  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402
from model.words import Link  # noqa: E402

FIELDS = ("train_done", "train_fail", "cause", "training_us", "trim_ea", "trim_eb", "trim_oa", "trim_ob",
          "h1_e", "h1_o", "shift_e", "shift_o", "range_e", "range_o", "ph")


@cocotb.test()
async def ordinary_training(dut):
    front = FrontEnd.from_json(os.environ["TRAIN_FRONTEND"])
    out = Path(os.environ["TRAIN_OUT"])
    loop = Loop(dut)
    outcome = await train(dut, loop, Link(front, int(os.environ["TRAIN_SEED"])))

    codes = {name: outcome[name] for name in FIELDS}
    codes["training_us"] = round(codes["training_us"], 3)
    codes["ph_edge_low"], codes["ph_edge_high"] = outcome["ph_edges"]
    codes["ph_range"] = outcome["ph_range"]
    (out / "codes.json").write_text(json.dumps(codes, indent=1) + "\n")

    names = [name for name, _ in CODE_FIELDS]
    with open(out / "trace.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us"] + names)
        last = 0.0
        for time_us, row in loop.trace:
            last = max(time_us - outcome["released_us"], 0.0)
            writer.writerow([f"{last:.4f}"] + [row[name] for name in names])
        writer.writerow([f"{max(outcome['training_us'], last):.4f}"] + [outcome[name] for name in names])
