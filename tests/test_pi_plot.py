import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import pi_plot  # noqa: E402
from pi_plot import StepsError  # noqa: E402

CASE = Path(__file__).parent / "cases" / "pi_steps_tt_27C_1v80.txt"


def rewrite(tmp_path, edit):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "pi_steps.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


# READING
def test_bench_file_reads_every_code():
    steps = pi_plot.read_steps(CASE)
    assert list(steps["code"]) == list(range(128))
    first = CASE.read_text().splitlines()[1].split()
    assert steps["step"][0] == pytest.approx(float(first[1]))
    assert steps["inl"][0] == pytest.approx(float(first[2]))
    assert steps["duty_ps"][0] == pytest.approx(float(first[3]))


def test_step_and_inl_columns_are_not_swapped():
    steps = pi_plot.read_steps(CASE)
    assert steps["step"].mean() == pytest.approx(1.0, abs=0.05)
    assert abs(steps["inl"].max() + steps["inl"].min()) < 1e-3


def test_missing_code_fails(tmp_path):
    with pytest.raises(StepsError, match="codes 0 to 127"):
        pi_plot.read_steps(rewrite(tmp_path, lambda lines: lines[:60] + lines[61:]))


def test_garbled_figure_fails(tmp_path):
    def garble(lines):
        fields = lines[5].split()
        fields[2] = "nan-ish"
        return lines[:5] + [" ".join(fields)] + lines[6:]
    with pytest.raises(StepsError, match="not a number"):
        pi_plot.read_steps(rewrite(tmp_path, garble))


def test_short_row_fails(tmp_path):
    with pytest.raises(StepsError, match="expected 4 fields"):
        pi_plot.read_steps(rewrite(tmp_path, lambda lines: lines[:9] + [" ".join(lines[9].split()[:3])] + lines[10:]))


def test_other_file_fails(tmp_path):
    with pytest.raises(StepsError, match="not a pi bench steps file"):
        pi_plot.read_steps(rewrite(tmp_path, lambda lines: ["# some other table"] + lines[1:]))


# PLOT
def test_plot_writes_a_small_png(tmp_path):
    out = tmp_path / "pi.png"
    pi_plot.plot(pi_plot.read_steps(CASE), out, "case")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 100_000
