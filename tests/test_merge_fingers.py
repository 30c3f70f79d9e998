import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X") and "fet" in line:
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {key: float(value) for key, value in params.items()})
    return found


def merged(tmp_path, source=CASE):
    out = tmp_path / "merged.spice"
    assert merge_fingers.main([str(source), "--out", str(out)]) == 0
    return out.read_text()


def test_fingers_with_drain_and_source_swapped_merge(tmp_path):
    found = devices(merged(tmp_path))
    nodes, params = found["X1"]
    assert nodes == ["outp", "a", "cs", "vss"]
    assert params["m"] == 2 and params["mult"] == 2
    # X3 is the same device the other way round, so its source area is X1's drain side
    assert params["ad"] == pytest.approx(1.24)
    assert params["as"] == pytest.approx(0.66)
    assert params["pd"] == pytest.approx(8.62)


def test_other_pair_and_other_width_stay_apart(tmp_path):
    found = devices(merged(tmp_path))
    assert found["X2"][1]["m"] == 2
    assert found["X5"][1]["m"] == 1 and found["X5"][1]["w"] == 2
    assert set(found) == {"X1", "X2", "X5"}


def test_resistor_and_capacitors_kept(tmp_path):
    text = merged(tmp_path)
    assert "X0 outp cs vss sky130_fd_pr__res_high_po_2p85 l=1.9" in text
    assert len(re.findall(r"^Cw\d", text, re.MULTILINE)) == 2
    assert text.splitlines()[1].startswith(".subckt pair ")
    assert text.rstrip().endswith(".ends")


def test_finger_count_is_kept(tmp_path):
    total = sum(params["m"] for _, params in devices(merged(tmp_path)).values())
    assert total == 5


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "o.spice")]) == 1


@pytest.mark.parametrize("line", [
    "X9 outp a cs vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 l=0.15",
    "X9 outp a cs vss sky130_fd_pr__nfet_01v8 ad=1 w=four l=0.15",
    "Q1 a b c npn",
    "+ w=4",
])
def test_garbled_lines_fail(tmp_path, line):
    text = CASE.read_text().replace("Cw0 a ab 8.318e-17", line)
    source = tmp_path / "garbled.spice"
    source.write_text(text)
    assert merge_fingers.main([str(source), "--out", str(tmp_path / "o.spice")]) == 1


def test_unfinished_subcircuit_fails(tmp_path):
    source = tmp_path / "cut.spice"
    source.write_text("\n".join(CASE.read_text().splitlines()[:-1]) + "\n")
    assert merge_fingers.main([str(source), "--out", str(tmp_path / "o.spice")]) == 1


def test_command_line(tmp_path):
    out = tmp_path / "m.spice"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(CASE), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "5 fingers in 3 devices" in result.stdout
