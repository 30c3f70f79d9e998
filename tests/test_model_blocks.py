import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 101
delay_ps = 346.2
delay_o_ps            =  3.481e+02
gap_e_ps = 30.6
D 12 ps before the TG close: D to Q 45 ps
"""


def write(tmp_path, text, name="clock_path.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_figures_are_read(tmp_path):
    figures = blocks.read_figures(write(tmp_path, LOG), ["delay_ps", "delay_o_ps"])
    assert figures == {"delay_ps": pytest.approx(346.2), "delay_o_ps": pytest.approx(348.1)}


def test_deck_figures_are_keyed_by_deck(tmp_path):
    write(tmp_path, LOG)
    write(tmp_path, "lead_ps = 29.2\nlead_odd_ps = 28.4\n", "tg_lead.log")
    figures = blocks.read_deck_figures(tmp_path, {"clock_path": ("delay_ps",), "tg_lead": ("lead_ps", "lead_odd_ps")})
    assert figures == {"clock_path.delay_ps": 346.2, "tg_lead.lead_ps": 29.2, "tg_lead.lead_odd_ps": 28.4}


def test_repeated_equal_figure_is_kept(tmp_path):
    assert blocks.read_figures(write(tmp_path, LOG + "delay_ps = 346.2\n"), ["delay_ps"]) == {"delay_ps": 346.2}


@pytest.mark.parametrize("line", ["delay_ps = ", "delay_ps = nan", "delay_ps = $&delay_ps", "delay_ps = 3.4.6",
                                  "delay_ps = inf", "delay_ps = -", "delay_ps = 1e400"])
def test_garbled_figure_fails(tmp_path, line):
    text = LOG.replace("delay_ps = 346.2", line)
    with pytest.raises(blocks.BlockError):
        blocks.read_figures(write(tmp_path, text), ["delay_ps"])


def test_missing_figure_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="lead_ps"):
        blocks.read_figures(write(tmp_path, LOG), ["delay_ps", "lead_ps"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_deck_figures(tmp_path, {"droop": ("tcq_shift_ps",)})


@pytest.mark.parametrize("first, second", [("346.2", "351.0"), ("351.0", "346.2")])
def test_different_values_under_one_name_fail(tmp_path, first, second):
    text = f"delay_ps = {first}\ndelay_ps = {second}\n"
    with pytest.raises(blocks.BlockError, match="different"):
        blocks.read_figures(write(tmp_path, text), ["delay_ps"])
