import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "crossed"))

import table  # noqa: E402


def test_misses_both_bounds():
    assert table.misses(41.0, 15.0, 40.0, None, "tt_27C_1v80_rchigh")
    assert table.misses(14.0, 15.0, 40.0, None, "ff_100C_1v71")
    assert not table.misses(20.0, 15.0, 40.0, None, "ff_100C_1v71")


def test_process_limited_budget():
    assert table.misses(125.5, None, 120.0, ("ss",), "ss_27C_1v71_rclow")
    assert not table.misses(156.5, None, 120.0, ("ss",), "ff_100C_1v71")


def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\ntcq_ps = 125.5\nsetup_ps = 19.4\nnot a figure = x\n")
    assert table.read_figures(log) == {"tcq_ps": 125.5, "setup_ps": 19.4}


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: simulation aborted\n")
    with pytest.raises(ValueError):
        table.read_figures(log)
    with pytest.raises(OSError):
        table.read_figures(tmp_path / "missing.log")
