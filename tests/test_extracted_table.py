import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import extracted_table as et  # noqa: E402

LOG = """ngspice run
threshold_mv = 30.469
slack_ps = 12.5
  UI 27: decision 311.71, select -67.86
slack_ps = 54.6
Note: Simulation executed from .control section
"""


def write_runs(base, value_of):
    for mode in et.MODES:
        for bench, figure, _, _ in et.FIGURES:
            for corner in et.CORNERS:
                path = et.run_log(base, mode, bench, corner)
                path.parent.mkdir(parents=True, exist_ok=True)
                old = path.read_text() if path.exists() else ""
                path.write_text(old + f"{figure} = {value_of(mode, bench, figure, corner)}\n")


def test_last_value_of_each_name_is_read(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    assert et.read_figures(path, ["slack_ps", "threshold_mv"]) == {"slack_ps": 54.6, "threshold_mv": 30.469}


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    with pytest.raises(et.TableError, match="no setup_ps"):
        et.read_figures(path, ["slack_ps", "setup_ps"])


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("slack_ps = 5x4\n")
    with pytest.raises(et.TableError, match="not a number"):
        et.read_figures(path, ["slack_ps"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(et.TableError):
        et.read_figures(tmp_path / "none.log", ["slack_ps"])


def test_columns_and_netlists_not_swapped(tmp_path):
    # every value encodes where it came from: extracted adds 1000, and the corner index is the tenths
    def value_of(mode, bench, figure, corner):
        index = et.CORNERS.index(corner)
        return (1000 if mode == "extracted" else 0) + 10 * len(figure) + index / 10

    write_runs(tmp_path, value_of)
    text = et.table(et.collect(tmp_path))
    lines = text.splitlines()
    start = lines.index("     - schematic")
    assert lines[start - 1] == "   * - Select-loop slack (ps, loop)"
    schematic = [float(line.split("- ")[1]) for line in lines[start + 1:start + 5]]
    assert schematic == [80.0, 80.1, 80.2, 80.3]
    extracted = [float(line.split("- ")[1]) for line in lines[start + 7:start + 11]]
    assert lines[start + 6] == "     - extracted"
    assert extracted == [1080.0, 1080.1, 1080.2, 1080.3]


NETLIST = """* pair, extracted
.subckt pair ap an ckp
X1 ap ckp s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2
Cw0 ap an 1e-15
Cw1 ap vss 2.5e-15
Cw2 an vss 0.5e-15
Cw3 ckp vss 3e-15
.ends
"""


def test_wiring_sums_both_ends_of_each_capacitor(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST)
    totals = et.wiring(path, ["ap", "an", "ckp"])
    assert totals == pytest.approx({"ap": 3.5, "an": 1.5, "ckp": 3.0})


def test_wiring_net_without_capacitance_fails(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST)
    with pytest.raises(et.TableError, match="no capacitance on yp"):
        et.wiring(path, ["ap", "yp"])


def test_wiring_garbled_value_fails(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(NETLIST.replace("2.5e-15", "2.5f"))
    with pytest.raises(et.TableError, match="not a number"):
        et.wiring(path, ["ap"])
