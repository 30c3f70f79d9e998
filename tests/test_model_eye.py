import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtri

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import eye  # noqa: E402
from model.channel import UI  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402
from model.pulse import Pulse  # noqa: E402

RMS = 2e-12


def box(height=0.2, step=0.05e-12):
    """Pulse of one flat UI, so the eye has no ISI and only jitter closes it."""
    time = np.arange(-2e-9, 2e-9, step)
    return Pulse(time, np.where((time >= 0) & (time < UI), height, 0.0))


def clean_eye(rms=RMS, dual_dirac=0.0, noise_mv=0.0, halves=None):
    halves = halves or [eye.Half("even", 0.0)]
    return eye.eye(box(), halves, noise_mv, rms=rms, dual_dirac=dual_dirac, centre=UI / 2, pre=3, post=3)


# JITTER ALONE
def test_random_jitter_width_at_half_density():
    # random data: Q(x) / 2 = 1e-12 at each edge, x = 6.94
    result = clean_eye()
    expected = UI - 2 * -ndtri(2 * eye.TARGET / (2 * eye.TRANSITION_DENSITY)) * RMS
    assert eye.TRANSITION_DENSITY == 0.5
    assert result.width == pytest.approx(expected, abs=0.3e-12)
    assert result.centre == pytest.approx(UI / 2, abs=0.3e-12)


def test_density_one_would_read_narrower():
    # UI - 2 x 7.03 sigma for density 1 lies 0.4 ps inside what random data gives
    density_one = UI - 2 * 7.034 * RMS
    assert clean_eye().width - density_one == pytest.approx(2 * (7.034 - 6.937) * RMS, abs=0.3e-12)


def test_double_jitter_is_caught():
    single, double = clean_eye(RMS), clean_eye(2 * RMS)
    assert single.width - double.width == pytest.approx(2 * 6.937 * RMS, abs=0.5e-12)
    assert double.width < UI - 2 * 7.03 * 1.5 * RMS


def test_dual_dirac_closes_by_its_spread():
    # each Dirac carries half the weight, so its edge sits where Q(x) / 4 = 1e-12
    result = clean_eye(dual_dirac=10e-12)
    expected = UI - 10e-12 - 2 * -ndtri(4 * eye.TARGET) * RMS
    assert result.width == pytest.approx(expected, abs=0.3e-12)


# VOLTAGE
def test_single_cursor_eye_is_open_at_every_phase_inside():
    pulse = box(height=0.2)
    cursors = eye.pulse_cursors(pulse, UI / 2, 3, 3)
    assert cursors[3] == pytest.approx(200.0)
    assert np.count_nonzero(cursors) == 1
    assert eye.static_ber(cursors, 3, 0.0, 0.0, 0.0) == 0.0


def test_single_cursor_with_noise_gives_q():
    # main cursor 10 mV, noise 2 mV rms, no ISI: BER = Q(5)
    ber = eye.static_ber([0.0, 10.0, 0.0, 0.0], 1, 0.0, 0.0, 2.0)
    assert ber == pytest.approx(2.8665e-7, rel=1e-3)
    assert eye.static_ber([0.0, 10.0, 0.0, 0.0], 1, 0.0, 0.0, 4.0) > 100 * ber


def test_threshold_offset_counts_against_one_symbol():
    # threshold 4 mV up: ones see 6 mV, zeros 14 mV, each half the bits
    ber = eye.static_ber([0.0, 10.0, 0.0, 0.0], 1, 4.0, 4.0, 1.0)
    assert ber == pytest.approx(0.5 * 9.8659e-10, rel=2e-3)


def test_isi_distribution_two_cursors():
    values, probability = eye.isi_distribution([10.0, 3.0])
    assert values == pytest.approx([-13.0, -7.0, 7.0, 13.0])
    assert probability == pytest.approx([0.25] * 4)


def test_first_post_cursor_removed_at_threshold():
    # h1 of 30 mV on a 100 mV main cursor: thresholds at +-30 mV leave the full 100 mV
    cursors = [0.0, 100.0, 30.0, 0.0]
    removed = eye.static_ber(cursors, 1, 30.0, -30.0, 15.0)
    assert removed == pytest.approx(eye.static_ber([0.0, 100.0, 0.0, 0.0], 1, 0.0, 0.0, 15.0))
    # a slicer pair swapped (A below B) makes it worse, not better
    assert eye.static_ber(cursors, 1, -30.0, 30.0, 15.0) > 1e3 * removed


# WORSE HALF
@pytest.mark.parametrize("late", ["even", "odd"])
def test_worse_half_sets_the_eye(late):
    halves = [eye.Half("even", 20e-12 if late == "even" else 0.0),
              eye.Half("odd", 20e-12 if late == "odd" else 0.0)]
    both = clean_eye(halves=halves)
    alone = clean_eye()
    assert both.width == pytest.approx(alone.width - 20e-12, abs=0.5e-12)


def test_closed_eye_has_no_width():
    result = eye.eye(box(height=0.001), [eye.Half("even", 0.0)], 5.0, centre=UI / 2, pre=3, post=3)
    assert result.width == 0.0


# SAMPLING MARGIN
def front_end(offset_a=0.0, offset_b=0.0):
    slicer = {"cal_offset_mv": 0.0, "trim_step_mv": 2.0, "h1_step_mv": 4.0}
    return FrontEnd.from_dict({
        "corner": "tt_27C_1v80",
        "cursors_mv": {"even": [5.0, 200.0, 40.0, 10.0], "odd": [5.0, 200.0, 40.0, 10.0]},
        "main_index": 1,
        "slicers": {"ea": dict(slicer, offset_mv=offset_a), "eb": dict(slicer, offset_mv=offset_b),
                    "oa": dict(slicer, offset_mv=offset_a), "ob": dict(slicer, offset_mv=offset_b)},
        "shift_step_mv": 6.0, "noise_mv_rms": 1.0})


CODES = {"trim_ea": 16, "trim_eb": 16, "trim_oa": 16, "trim_ob": 16, "h1_e": 10, "h1_o": 10}


def test_margin_of_a_known_sequence():
    # y = 5 a[n+1] + 200 a[n] + 40 a[n-1] + 10 a[n-2], threshold +40 after a one and -40 after a zero
    symbols = np.array([1, 1, -1, -1, 1, -1])
    margins = [eye.sampling_margin_mv(front_end(), symbols, [index], CODES) for index in (2, 3, 4)]
    assert margins == pytest.approx([195.0, 185.0, 185.0])
    assert eye.sampling_margin_mv(front_end(), symbols, [2, 3, 4], CODES) == pytest.approx(185.0)


@pytest.mark.parametrize("order, expected", [("a_low", 165.0), ("b_high", 170.0)])
def test_margin_takes_the_worse_slicer(order, expected):
    # per-bit margins are 185 215 185 195 185 190 mV clean; 20 mV on one slicer raises some bits and
    # lowers others (A low: 165 215 205 175 185 190, B high: 185 195 185 195 205 170)
    front = front_end(offset_a=-20.0) if order == "a_low" else front_end(offset_b=20.0)
    symbols = np.array([1, 1, -1, 1, 1, -1, -1, 1])
    assert eye.sampling_margin_mv(front_end(), symbols, range(2, 8), CODES) == pytest.approx(185.0)
    assert eye.sampling_margin_mv(front, symbols, range(2, 8), CODES) == pytest.approx(expected)


def test_margin_refuses_bad_indices():
    with pytest.raises(eye.EyeError):
        eye.sampling_margin_mv(front_end(), np.array([1, -1, 1]), [0, 1], CODES)
    with pytest.raises(eye.EyeError):
        eye.sampling_margin_mv(front_end(), np.array([1, 0, 1]), [1], CODES)
