import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import build  # noqa: E402
from model.channel import UI  # noqa: E402

PERIOD = 2 * UI
STEP = build.STEP


def figures(first=300.0, odd_after=2.0, lead=25.0, lead_odd=27.0, code_errors=0):
    """Clock-path and lead figures of a pi whose even close is first ps plus one step a code."""
    values = {"clock_path.code_errors": code_errors, "clock_path.delay_ps": first, "clock_path.delay_o_ps": first,
              "tg_lead.lead_ps": lead, "tg_lead.lead_odd_ps": lead_odd}
    for code in build.MEASURED:
        values[f"clock_path.close_e_{code}"] = first + code * STEP * 1e12
        values[f"clock_path.close_o_{code}"] = first + odd_after + code * STEP * 1e12
    return values


# TIMING
def test_timing_of_every_code():
    timing = build.Timing.from_figures(figures())
    assert timing.even(0) == pytest.approx(20e-12 + 300e-12 + 25e-12)
    assert timing.even(127) == pytest.approx(20e-12 + 300e-12 + 127 * STEP + 25e-12)
    assert timing.odd(5) == pytest.approx(20e-12 + UI + 302e-12 + 5 * STEP + 27e-12)
    assert timing.skew(64) == pytest.approx(4e-12)


def test_negative_lead_counts_as_none():
    timing = build.Timing.from_figures(figures(lead=-5.0))
    assert timing.even(0) == pytest.approx(20e-12 + 300e-12)


def test_codes_between_measured_ones_are_interpolated():
    values = figures()
    values["clock_path.close_e_40"] += 8.0
    close = build.Timing.from_figures(values).close_even
    assert close[40] == pytest.approx((300.0 + 40 * STEP * 1e12 + 8.0) * 1e-12)
    assert close[42] == pytest.approx((300.0 + 42 * STEP * 1e12 + 6.0) * 1e-12)
    assert close[37] == pytest.approx((300.0 + 37 * STEP * 1e12 + 5.0) * 1e-12)
    # from code 120 to code 0 one period later
    assert close[124] == pytest.approx((300.0 + 124 * STEP * 1e12) * 1e-12)


def test_measured_close_that_falls_under_eight_steps_passes():
    values = figures()
    values["clock_path.close_e_40"] += 80.0
    assert build.Timing.from_figures(values).close_even[40] == pytest.approx((300.0 + 40 * STEP * 1e12 + 80.0) * 1e-12)


@pytest.mark.parametrize("code, change", [(40, 85.0), (48, -85.0), (0, 85.0), (120, -85.0)])
def test_measured_close_that_falls_with_the_code_fails(code, change):
    values = figures()
    values[f"clock_path.close_e_{code}"] += change
    with pytest.raises(build.BuildError, match="phase order"):
        build.Timing.from_figures(values)


def test_missing_measured_code_fails():
    values = figures()
    del values["clock_path.close_o_64"]
    with pytest.raises(KeyError):
        build.Timing.from_figures(values)


def test_closes_over_a_period_fail():
    values = figures()
    values["clock_path.close_o_120"] = 302.0 + PERIOD * 1e12
    with pytest.raises(build.BuildError, match="span"):
        build.Timing.from_figures(values)


def test_odd_close_half_a_ui_away_fails():
    with pytest.raises(build.BuildError, match="half a UI"):
        build.Timing.from_figures(figures(odd_after=UI / 2 * 1e12))


@pytest.mark.parametrize("errors", [1, 128])
def test_sweep_that_held_another_code_fails(errors):
    with pytest.raises(build.BuildError, match="another code"):
        build.Timing.from_figures(figures(code_errors=errors))


# INSTANTS OF EVERY CODE
def test_code_instants_start_two_ui_before_the_peak():
    timing = build.Timing.from_figures(figures())
    peak = 4300e-12
    even, odd = build.code_instants(timing, peak)
    # code 0 closes 345 ps after the I clock starts, 2655 ps before the pattern: 10 periods later
    # that is 4011.7 ps after the start of symbol 0, inside 3633.3 to 4300 ps
    assert even[0] == pytest.approx(345e-12 - 3000e-12 + 10 * PERIOD)
    assert peak - 2 * UI <= even[0] < peak
    assert np.allclose(np.diff(even), STEP)
    assert even[127] - even[0] < PERIOD
    assert np.allclose(odd - even, 4e-12)


def test_code_instants_follow_the_bench_phase(monkeypatch):
    timing = build.Timing.from_figures(figures())
    base, _ = build.code_instants(timing, 4300e-12)
    monkeypatch.setattr(build, "BENCH_PHASE", 100e-12)
    later, _ = build.code_instants(timing, 4300e-12)
    assert later[0] == pytest.approx(base[0] + 100e-12)
    monkeypatch.setattr(build, "BENCH_PHASE", 500e-12)
    wrapped, _ = build.code_instants(timing, 4300e-12)
    assert wrapped[0] == pytest.approx(base[0] + 500e-12 - PERIOD)


@pytest.mark.parametrize("centre, code", [(4000e-12 + 64.4 * STEP, 64), (4000e-12 + 64.6 * STEP, 65),
                                          (4000e-12 + PERIOD - 1e-12, 0), (4000e-12 - 1e-12, 0),
                                          (4000e-12 + 127 * STEP + 2e-12, 127), (4000e-12 - PERIOD + 3 * STEP, 3)])
def test_nearest_code_wraps_by_periods(centre, code):
    instants = 4000e-12 + STEP * np.arange(build.CODES)
    assert build.nearest_code(instants, centre) == code


# FRONT-END RECORD
def response_table(path, tau=50e-12):
    freq = np.geomspace(1e6, 40e9, 400)
    transfer = 1 / (1 + 2j * np.pi * freq * tau)
    rows = ["frequency hre him"] + [f"{f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(freq, transfer)]
    path.write_text("\n".join(rows) + "\n")
    return path


def block_figures():
    values = figures()
    values.update({"latch_noise.noise_mv_rms": 0.7, "dac_steps.offset_a_mv": 1.0, "dac_steps.offset_b_mv": -1.0,
                   "dac_steps.trim_step_a_mv": 2.5, "dac_steps.trim_step_b_mv": 2.5, "dac_steps.h1_step_mv": 4.0,
                   "dac_steps.shift_step_mv": 6.0, "droop.tcq_shift_ps": 3.0, "latch_tcq.tcq_ps": 90.0})
    values.update({f"ctle_response.{name}": 1.0 for name in build.FRONT_NEEDED["ctle_response"]})
    return values


@pytest.fixture(scope="module")
def corner(tmp_path_factory):
    path = response_table(tmp_path_factory.mktemp("model") / "ctle_response.txt")
    return build.build_model("tt_27C_1v80", path, block_figures())


def test_record_holds_every_code(corner):
    front = corner.front
    even = np.array(front.code_sample_ps["even"]) * 1e-12
    assert np.allclose(even, corner.code_even, atol=1e-15)
    for code in (0, 77, 127):
        expected = corner.pulse.cursors(corner.code_even[code], -build.PRE, build.POST) * 1e3
        assert np.allclose(front.code_cursors_mv["even"][code], expected, atol=1e-4)
        expected = corner.pulse.cursors(corner.code_odd[code], -build.PRE, build.POST) * 1e3
        assert np.allclose(front.code_cursors_mv["odd"][code], expected, atol=1e-4)
    assert np.allclose(np.array(front.code_sample_ps["odd"]) - front.code_sample_ps["even"], 4.0, atol=2e-3)


def test_centre_code_is_nearest_the_eye_centre(corner):
    centre = corner.front.centre_code
    distance = (corner.code_even - corner.sample + PERIOD / 2) % PERIOD - PERIOD / 2
    assert abs(distance[centre]) <= STEP / 2 + 1e-15
    start, skew = corner.instant(centre)
    assert start == pytest.approx(corner.sample, abs=STEP / 2)
    assert skew == pytest.approx(4e-12)
    # half a period on, the even half takes the other bits at the same place of the eye
    other, _ = corner.instant((centre + 64) % 128)
    assert abs(other - corner.sample) <= STEP / 2 + 1e-15


def test_lane_model_without_droop(tmp_path):
    values = block_figures()
    del values["droop.tcq_shift_ps"], values["latch_tcq.tcq_ps"]
    path = response_table(tmp_path / "ctle_response.txt")
    with pytest.raises(build.BuildError, match="droop"):
        build.build_model("tt_27C_1v80", path, values)
    assert build.build_model("tt_27C_1v80", path, values, jitter=False).dual_dirac == 0.0
