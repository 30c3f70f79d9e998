import argparse
import json
import sys
from pathlib import Path

from logic_bench import simulate

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.frontend import FrontEnd, FrontEndError  # noqa: E402
from model.words import phase_cursors  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="ordinary training of rx_ctrl on one front-end record")
    parser.add_argument("--frontend", required=True, help="front-end record (JSON)")
    parser.add_argument("--out", required=True, help="folder for codes.json and trace.csv")
    parser.add_argument("--seed", type=int, default=1, help="seed of the far end's start and the noise")
    args = parser.parse_args()

    try:
        phase_cursors(FrontEnd.from_json(args.frontend))
    except FrontEndError as error:
        print(f"train: {error}", file=sys.stderr)
        return 2
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for name in ("codes.json", "trace.csv"):
        (out / name).unlink(missing_ok=True)

    simulate(out / "sim", "test_train", {"TRAIN_FRONTEND": str(Path(args.frontend).resolve()),
                                         "TRAIN_OUT": str(out), "TRAIN_SEED": str(args.seed)})
    try:
        codes = json.loads((out / "codes.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        print(f"train: the simulation wrote no codes ({error})", file=sys.stderr)
        return 1
    if not (out / "trace.csv").is_file():
        print("train: the simulation wrote no trace", file=sys.stderr)
        return 1
    print(json.dumps(codes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
