import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from model.channel import LOSS_FREQUENCY, UI, cursors, line_for_loss, pulse_response  # noqa: E402

# The fit holds S21 to about 1e-4 and the 1 ps step adds under 0.1% of the peak, so the check reads
# about 0.06%. A bound of 1% of the peak still breaks on 0.4 dB more skin loss (3% at the peak) or
# on a 10 ps delay error (1.2% at the post-cursor).
PULSE_BOUND_PCT = 1.0

PULSE_DECK = """channel pulse check
.include {channel}
vsource source 0 PULSE(0 1 1n 40p 40p {flat}p 1)
rsource source in 50
xleg in out channel_leg
rload out 0 50
.tran 1p 12n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {output} v(out)
.endc
.end
"""


@pytest.fixture(scope="module")
def line():
    return line_for_loss()


def test_loss_at_1g5_is_14db(line):
    assert line.loss_db(LOSS_FREQUENCY) == pytest.approx(14.0, abs=0.2)


def test_loss_split_is_mostly_skin(line):
    conductor, dielectric = line.attenuation_split()
    assert conductor / (conductor + dielectric) == pytest.approx(0.6, abs=0.03)


def test_wrong_length_changes_the_loss(line):
    longer = replace(line, length=1.1 * line.length)
    assert longer.loss_db(LOSS_FREQUENCY) - line.loss_db(LOSS_FREQUENCY) > 1.0
    shorter = replace(line, length=0.5 * line.length)
    assert shorter.loss_db(LOSS_FREQUENCY) < 8.0


def test_loss_rises_with_frequency(line):
    loss = line.loss_db(np.array([100e6, 500e6, 1.5e9, 3e9]))
    assert np.all(np.diff(loss) > 0)


@pytest.fixture(scope="module")
def spice_pulse(line, tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the path")
    import make_channel

    folder = tmp_path_factory.mktemp("channel")
    vf = make_channel.fit(line)
    assert make_channel.fit_error(line, vf) < 1e-3
    make_channel.write_spice(folder / "channel.spice", line, vf)
    deck = folder / "pulse.sp"
    output = folder / "pulse.txt"
    deck.write_text(PULSE_DECK.format(channel=folder / "channel.spice", flat=f"{(UI - 40e-12) * 1e12:.4f}",
                                      output=output))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                         env=dict(os.environ))
    assert run.returncode == 0, run.stdout[-2000:]
    data = np.loadtxt(output, skiprows=1)
    return data[:, 0], data[:, 1]


def pulse_errors(spice_pulse, model_line):
    time, model = pulse_response(lambda f: model_line.s21(f) / 2, start=1e-9)
    peak, peak_time, post = cursors(time, model)
    spice_time, spice = spice_pulse
    spice_peak = np.interp(peak_time, spice_time, spice)
    spice_post = np.interp(peak_time + UI, spice_time, spice)
    return 100 * (spice_peak - peak) / peak, 100 * (spice_post - post) / peak


def test_fitted_channel_pulse_matches_the_model(spice_pulse, line):
    peak_error, post_error = pulse_errors(spice_pulse, line)
    assert abs(peak_error) < PULSE_BOUND_PCT
    assert abs(post_error) < PULSE_BOUND_PCT


def test_pulse_check_sees_a_wrong_line(spice_pulse, line):
    errors = pulse_errors(spice_pulse, replace(line, length=1.05 * line.length))
    assert max(abs(e) for e in errors) > PULSE_BOUND_PCT
    errors = pulse_errors(spice_pulse, replace(line, k_skin=1.05 * line.k_skin))
    assert max(abs(e) for e in errors) > PULSE_BOUND_PCT


def test_pulse_check_sees_a_10ps_shift(spice_pulse, line):
    time, value = spice_pulse
    errors = pulse_errors((time - 10e-12, value), line)
    assert max(abs(e) for e in errors) > PULSE_BOUND_PCT
