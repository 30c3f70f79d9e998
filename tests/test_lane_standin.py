import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "build/channel/channel.spice"
SHORT_BITS = 200


@pytest.fixture(scope="module", autouse=True)
def channel():
    if not CHANNEL.is_file():
        subprocess.run([sys.executable, "tools/make_channel.py", "--no-plot"], cwd=ROOT, check=True)


def run_lane(folder, *options, root=ROOT):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"))
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        environment.pop(name, None)
    run = subprocess.run([sys.executable, str(ROOT / "bench/lane.py"), "--stand-in", "--bits", str(SHORT_BITS),
                          *options], cwd=root, env=environment, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE)}
    return run, figures


def test_stand_in_lane_has_no_errors(tmp_path):
    run, figures = run_lane(tmp_path, "--eye", str(tmp_path / "eye.png"))
    assert run.returncode == 0, run.stderr
    assert figures["errors"] == 0
    assert figures["bits_compared"] >= 127
    assert abs(figures["pad_mean_mv"]) < 1
    assert figures["trim_code_ea"] == 14 and figures["trim_code_eb"] == 18
    assert figures["h1_code"] == round(figures["h1_mv"] / 4)
    assert figures["energy_pj_per_bit"] == pytest.approx(70.89e-3 / 3e9 * 1e12, rel=0.01)
    assert (tmp_path / "eye.png").stat().st_size > 1000


def test_charged_coupling_fails_the_lane(tmp_path):
    run, figures = run_lane(tmp_path, "--charged-start")
    assert run.returncode != 0
    assert abs(figures["pad_mean_mv"]) > 5


def test_missing_channel_fails(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(ROOT / "bench", root / "bench")
    shutil.copytree(ROOT / "tests/stand_ins", root / "tests/stand_ins")
    run, figures = run_lane(tmp_path, root=root)
    assert run.returncode != 0
    assert "channel.spice" in run.stderr
    assert not figures
