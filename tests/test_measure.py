import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import prbs  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"
UI = 1 / 3e9
SENT = prbs.prbs7(250)


def words_of(bits):
    return np.asarray(bits).reshape(-1, 16)


# BIT COMPARISON
def test_known_sequence_has_no_errors():
    result = measure.compare(words_of(SENT[40:40 + 160]), SENT, tail_words=8, skip_words=0)
    assert result == {"offset": 40, "errors": 0, "bits": 160, "first_word": 0}


def test_one_flipped_bit_is_one_error_at_its_offset():
    received = SENT[23:23 + 144].copy()
    received[70] ^= 1
    result = measure.compare(words_of(received), SENT, tail_words=8, skip_words=0)
    assert result["offset"] == 23
    assert result["errors"] == 1


def test_idle_words_before_the_pattern_are_dropped():
    received = np.r_[np.zeros(20, dtype=int), SENT[:156]]
    result = measure.compare(words_of(received), SENT, tail_words=8, skip_words=1)
    assert result["first_word"] == 3
    assert result["offset"] == 28
    assert result["errors"] == 0
    assert result["bits"] == 8 * 16


def test_reversed_bit_order_gives_many_errors():
    received = words_of(SENT[40:40 + 160])[:, ::-1]
    assert measure.compare(received, SENT, skip_words=0)["errors"] > 40


def test_inverted_sequence_gives_many_errors():
    received = 1 - words_of(SENT[40:40 + 160])
    assert measure.compare(received, SENT, skip_words=0)["errors"] > 40


def test_periodic_alias_takes_the_latest_offset():
    offset, errors = measure.align(SENT[130:130 + 112], SENT)
    assert (offset, errors) == (130, 0)


def test_empty_or_long_received_raises():
    with pytest.raises(MeasureError):
        measure.align([], SENT)
    with pytest.raises(MeasureError):
        measure.align(np.r_[SENT, SENT], SENT)
    with pytest.raises(MeasureError):
        measure.compare(words_of(SENT[:64]), SENT, tail_words=8)


# SAMPLE TABLES
def test_sample_table_gives_the_written_words():
    table = measure.read_table(CASES / "words_prbs7.txt")
    edges, words = measure.sample_words(table, 1.8)
    assert len(edges) == 12
    assert np.array_equal(words.reshape(-1), SENT[37:37 + 192])
    result = measure.compare(words, SENT, skip_words=0)
    assert (result["offset"], result["errors"], result["bits"]) == (37, 0, 192)


@pytest.mark.parametrize("name", ["words_garbled.txt", "words_short_row.txt", "no_such_file.txt"])
def test_bad_waveform_file_raises(name):
    with pytest.raises(MeasureError):
        measure.read_table(CASES / name)


def test_sample_table_without_clock_raises():
    table = measure.read_table(CASES / "words_no_clock.txt")
    with pytest.raises(MeasureError):
        measure.sample_words(table, 1.8)


def test_missing_named_column_raises():
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "words_prbs7.txt", ["clk187", "dout16"])


def test_output_between_levels_raises():
    table = measure.read_table(CASES / "words_prbs7.txt")
    table["dout5"] = np.full_like(table["dout5"], 0.9)
    with pytest.raises(MeasureError):
        measure.sample_words(table, 1.8)


# ENERGY
def uneven_grid(start, stop):
    steps = np.tile([1e-12, 9e-12], int((stop - start) / 10e-12) + 2)
    return start + np.r_[0, np.cumsum(steps)]


def test_constant_current_energy():
    time = uneven_grid(0, 40e-9)
    volts = np.full_like(time, 1.8)
    amps = np.full_like(time, -10e-3)
    energy = measure.energy_pj_per_bit(time, [(volts, amps)], 5e-9, 5e-9 + 100 * UI, UI)
    assert energy == pytest.approx(1.8 * 10e-3 * UI * 1e12, rel=1e-6)


def test_energy_follows_current_and_time_step():
    time = uneven_grid(0, 40e-9)
    volts = np.full_like(time, 1.8)
    amps = np.where(time < 20e-9, -10e-3, -30e-3)
    energy = measure.energy_pj_per_bit(time, [(volts, amps)], 10e-9, 30e-9, UI)
    assert energy == pytest.approx(1.8 * 20e-3 * UI * 1e12, rel=1e-3)
    doubled = measure.energy_pj_per_bit(time, [(volts, 2 * amps)], 10e-9, 30e-9, UI)
    assert doubled == pytest.approx(2 * energy, rel=1e-6)
    coarse = time[::2]
    resampled = measure.energy_pj_per_bit(coarse, [(volts[::2], amps[::2])], 10e-9, 30e-9, UI)
    assert resampled == pytest.approx(energy, rel=1e-2)


def test_two_supplies_add():
    time = uneven_grid(0, 40e-9)
    one = (np.full_like(time, 1.8), np.full_like(time, -10e-3))
    two = (np.full_like(time, 1.7), np.full_like(time, -5e-3))
    energy = measure.energy_pj_per_bit(time, [one, two], 5e-9, 35e-9, UI)
    assert energy == pytest.approx((18e-3 + 8.5e-3) * UI * 1e12, rel=1e-6)


def test_block_power_of_a_known_current():
    # 2 mA for the first half of the span and 6 mA for the second, at 1.8 V: 7.2 mW on average
    time = np.linspace(0, 40e-9, 4001)
    amps = -np.where(time < 20e-9, 2e-3, 6e-3)
    volts = np.full_like(time, 1.8)
    assert measure.power_mw(time, volts, amps, 10e-9, 30e-9) == pytest.approx(7.2, rel=1e-3)
    assert measure.power_mw(time, volts, amps, 0, 20e-9) == pytest.approx(3.6, rel=1e-3)
    energy = measure.energy_pj_per_bit(time, [(volts, amps)], 10e-9, 30e-9, UI)
    assert energy == pytest.approx(7.2e-3 * UI * 1e12, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.power_mw(time, volts, amps, 30e-9, 10e-9)
    with pytest.raises(MeasureError):
        measure.power_mw(time, volts, amps, 10e-9, 50e-9)


def test_energy_span_outside_waveform_raises():
    time = uneven_grid(0, 10e-9)
    supply = (np.full_like(time, 1.8), np.full_like(time, -1e-3))
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(time, [supply], 5e-9, 20e-9, UI)
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(time, [supply], 5e-9, 5e-9, UI)


# SUPPLY DROOP
def dip(time, centre, depth, width=0.5e-9):
    return depth * np.clip(1 - np.abs(time - centre) / width, 0, None)


def test_droop_depth_of_each_step():
    time = uneven_grid(0, 30e-9)
    supply = 1.71 - dip(time, 6e-9, 0.060) - dip(time, 16e-9, 0.030)
    depths = measure.droop_depths_mv(time, supply, 1.71, [5e-9, 15e-9], 2e-9)
    assert depths == pytest.approx([60, 30], abs=0.2)
    reversed_order = measure.droop_depths_mv(time, supply, 1.71, [15e-9, 5e-9], 2e-9)
    assert reversed_order == pytest.approx([30, 60], abs=0.2)


def test_droop_before_its_step_is_not_counted():
    time = uneven_grid(0, 30e-9)
    supply = 1.8 - dip(time, 4e-9, 0.060)
    assert measure.droop_depths_mv(time, supply, 1.8, [5e-9], 2e-9) == pytest.approx([0], abs=0.01)


def test_droop_needs_its_steps_inside_the_waveform():
    time = uneven_grid(0, 10e-9)
    supply = np.full_like(time, 1.8)
    with pytest.raises(MeasureError):
        measure.droop_depths_mv(time, supply, 1.8, [9e-9], 2e-9)
    with pytest.raises(MeasureError):
        measure.droop_depths_mv(time, supply, 1.8, [], 2e-9)


# SAMPLER TIMING
def square(time, period, delay, vdd=1.8, edge=20e-12):
    """A square wave of period that rises at delay, with linear edges."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def test_setup_and_hold_of_known_data():
    # data change every 600 ps, 150 ps before each clock rise; the edges' midpoints set the crossings
    time = np.arange(0, 20e-9, 1e-12)
    clock = square(time, 600e-12, 460e-12)
    data = square(time, 1200e-12, 300e-12)
    setup, hold = measure.setup_hold_ps(time, data, clock, 0.9, 2e-9, 18e-9)
    assert setup == pytest.approx(160, abs=1)
    assert hold == pytest.approx(440, abs=1)


def test_setup_and_hold_take_the_least_of_uneven_edges():
    time = np.arange(0, 10e-9, 1e-12)
    clock = square(time, 1000e-12, 500e-12)
    early = np.where(time < 5e-9, square(time, 2000e-12, 200e-12), square(time, 2000e-12, 100e-12))
    late = np.where(time < 5e-9, square(time, 2000e-12, 100e-12), square(time, 2000e-12, 200e-12))
    for data in (early, late):
        setup, hold = measure.setup_hold_ps(time, data, clock, 0.9, 1e-9, 9e-9)
        assert setup == pytest.approx(300, abs=1)
        assert hold == pytest.approx(600, abs=1)


def test_setup_is_taken_at_the_rising_clock_edge():
    time = np.arange(0, 10e-9, 1e-12)
    clock = square(time, 1000e-12, 500e-12)
    data = square(time, 2000e-12, 300e-12)
    setup, _ = measure.setup_hold_ps(time, data, clock, 0.9, 1e-9, 9e-9)
    inverted, _ = measure.setup_hold_ps(time, data, 1.8 - clock, 0.9, 1e-9, 9e-9)
    assert setup == pytest.approx(200, abs=1)
    assert inverted == pytest.approx(700, abs=1)


def test_setup_needs_clock_edges_and_data_crossings():
    time = np.arange(0, 10e-9, 1e-12)
    clock = square(time, 1000e-12, 500e-12)
    with pytest.raises(MeasureError):
        measure.setup_hold_ps(time, np.zeros_like(time), clock, 0.9, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        measure.setup_hold_ps(time, clock, np.zeros_like(time), 0.9, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        measure.setup_hold_ps(time, clock, clock, 0.9, 9.8e-9, 9.9e-9)


# PAD MEAN
def pad_waveform(levels, offset, start=2e-9):
    """Pad differential of a channel with a long first-order tail, plus a fixed offset."""
    step = 1e-12
    time = np.arange(0, start + (len(levels) + 2) * UI, step)
    drive = np.zeros_like(time)
    for k, level in enumerate(levels):
        drive[(time >= start + k * UI) & (time < start + (k + 1) * UI)] = 0.39 * level
    response = np.zeros_like(drive)
    fast, slow = 0.0, 0.0
    for n in range(1, len(time)):
        fast += (drive[n] - fast) * step / 60e-12
        slow += (drive[n] - slow) * step / 3e-9
        response[n] = 0.7 * fast + 0.3 * slow
    return time, response + offset, start


@pytest.fixture(scope="module")
def pad_case():
    levels = prbs.symbols(SENT)
    return levels, pad_waveform(levels, 0.0), pad_waveform(levels, -0.39)


def pad_mean(levels, waveform, first=60, count=150):
    time, pad, start = waveform
    compared = np.arange(first, first + count)
    centres = start + (compared + 0.5) * UI
    history = measure.symbol_history(levels, compared, 40)
    return measure.pad_mean_mv(time, pad, centres, history, UI)


def test_pad_mean_of_uncharged_coupling_is_small(pad_case):
    levels, clean, _ = pad_case
    assert abs(pad_mean(levels, clean)) < 1.0
    plain = np.mean(clean[1][(clean[0] > clean[2] + 60 * UI) & (clean[0] < clean[2] + 210 * UI)]) * 1e3
    assert abs(plain) > 1.0


def test_charged_coupling_exceeds_the_limit(pad_case):
    levels, _, charged = pad_case
    assert pad_mean(levels, charged) == pytest.approx(-390, abs=5)
    assert abs(pad_mean(levels, charged)) > 5


def test_pad_mean_needs_bits_inside_the_waveform(pad_case):
    levels, clean, _ = pad_case
    with pytest.raises(MeasureError):
        pad_mean(levels, clean, first=200, count=60)
    with pytest.raises(MeasureError):
        pad_mean(levels, clean, first=60, count=20)


# EYE
def test_fold_wraps_onto_two_ui():
    time = np.arange(0, 10 * UI, 1e-12)
    traces = measure.fold(time, np.sin(2 * np.pi * time / (2 * UI)), 2 * UI, 0.0)
    assert len(traces) == 5
    assert all(phase.max() < 2 * UI for phase, _ in traces)


# SAMPLING MARGIN
def test_sampling_margin_of_a_known_signal():
    time = np.arange(0, 20 * UI, 1e-12)
    symbols = prbs.symbols(SENT[:20])
    slicer = 0.2 * symbols[np.minimum((time / UI).astype(int), 19)]
    instants = (np.arange(20) + 0.5) * UI
    thresholds = np.where(np.r_[1, symbols[:-1]] > 0, 0.03, -0.03)
    margin = measure.sampling_margin_mv(time, slicer, instants, symbols, thresholds)
    assert margin == pytest.approx(170, abs=0.1)
    assert measure.sampling_margin_mv(time, slicer, instants, -symbols, thresholds) < -150


def test_sampling_margin_needs_matching_inputs():
    time = np.arange(0, 10 * UI, 1e-12)
    with pytest.raises(MeasureError):
        measure.sampling_margin_mv(time, time, [UI, 2 * UI], [1], [0.0, 0.0])
    with pytest.raises(MeasureError):
        measure.sampling_margin_mv(time, time, [20 * UI], [1], [0.0])


# DECK LOGS
DECK_LOG = """Circuit: clock path
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tclose_e            =  1.666100e-09 at=  1.666100e-09
delay_ps = 346.15
delay_o_ps = 3.4653E+02
vth_tgp_mv = 942.99
Note: Simulation executed from .control section
"""


def test_deck_figures_are_read():
    figures = measure.deck_figures(DECK_LOG)
    assert figures["delay_ps"] == 346.15
    assert figures["delay_o_ps"] == 346.53
    assert figures["vth_tgp_mv"] == 942.99


def test_failed_measure_fails_the_deck_unless_allowed():
    failed = DECK_LOG + "Error: measure  tx  when(WHEN) : out of interval\n meas tran tx when v(a)=2 rise=1 failed!\n"
    with pytest.raises(MeasureError, match="tx"):
        measure.deck_figures(failed)
    assert measure.deck_figures(failed, may_fail=["tx"])["delay_ps"] == 346.15
    with pytest.raises(MeasureError):
        measure.deck_figures(failed, may_fail=["ty"])


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut x1 latch", "doAnalyses: TRAN:  Timestep too small",
                                  "run simulation(s) aborted", "Warning: singular matrix:  check node cs"])
def test_simulation_error_fails_the_deck(line):
    with pytest.raises(MeasureError):
        measure.deck_figures(DECK_LOG + line + "\n")


def test_garbled_figure_is_not_a_number():
    figures = measure.deck_figures(DECK_LOG + "lead_ps = 2..5\n")
    assert math.isnan(figures["lead_ps"])
    with pytest.raises(MeasureError):
        measure.deck_figures("Circuit: empty\nNote: nothing printed\n")


def test_csv_table_needs_its_columns(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text("time_us,h1_e\n0,0\n1.5,7\n")
    assert list(measure.read_csv_table(path, ["time_us", "h1_e"])["h1_e"]) == [0, 7]
    with pytest.raises(MeasureError):
        measure.read_csv_table(path, ["time_us", "shift"])
    path.write_text("time_us,h1_e\n0,seven\n")
    with pytest.raises(MeasureError):
        measure.read_csv_table(path, ["h1_e"])


# PAD DELAY
@pytest.mark.parametrize("delay", [1234e-12, 4153e-12])
def test_pad_delay_of_a_delayed_pattern(delay):
    levels = prbs.symbols(SENT[:160])
    time = np.arange(0, 2e-9 + 160 * UI + 6e-9, 1e-12)
    bit = np.floor((time - 2e-9 - delay) / UI).astype(int)
    pad = np.where((bit >= 0) & (bit < 160), 0.3 * levels[np.clip(bit, 0, 159)], 0.0)
    assert measure.pad_delay(time, pad, levels, 2e-9, UI) == pytest.approx(delay, abs=2e-12)
    assert measure.pad_delay(time, -pad, -levels, 2e-9, UI) == pytest.approx(delay, abs=2e-12)


def test_pad_delay_needs_bits():
    time = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.pad_delay(time, np.zeros_like(time), prbs.symbols(SENT[:20]), 1e-9, UI)


# TG CLOSES
def tg_waves(origin, skew=0.0, count=40):
    """Even and odd PMOS gate clocks that rise through vdd/2 at origin + n UI, even n on the even clock."""
    time = np.arange(0, origin + (count + 2) * UI, 1e-12)
    cycles = (time - origin + skew + 0.5 * UI) / (2 * UI)
    even = np.where(cycles % 1 >= 0.25, 1.8, 0.0)
    odd = np.where((cycles + 0.5) % 1 >= 0.25, 1.8, 0.0)
    return time, even, odd


def test_tg_closes_take_one_bit_each():
    origin = 2e-9
    time, even, odd = tg_waves(origin)
    bits = np.arange(6, 30)
    instants, halves = measure.tg_closes(time, even, odd, 1.8, origin, UI, bits)
    assert np.allclose(instants, origin + bits * UI, atol=1e-12)
    assert np.array_equal(halves, bits % 2)


def test_tg_closes_a_ui_late_fail():
    origin = 2e-9
    time, even, odd = tg_waves(origin)
    with pytest.raises(MeasureError):
        measure.tg_closes(time, odd, even, 1.8, origin, UI, np.arange(6, 30))
    with pytest.raises(MeasureError):
        measure.tg_closes(time, even, odd, 1.8, origin + UI, UI, np.arange(6, 30))


def test_tg_closes_with_the_odd_bits_on_the_even_half():
    # the even half's closes fall on odd bits once the origin moves one UI earlier
    origin = 2e-9
    time, even, odd = tg_waves(origin)
    bits = np.arange(5, 29)
    instants, halves = measure.tg_closes(time, even, odd, 1.8, origin - UI, UI, bits, even_first=False)
    assert np.allclose(instants, origin + (bits - 1) * UI, atol=1e-12)
    assert np.array_equal(halves, (bits + 1) % 2)
    with pytest.raises(MeasureError):
        measure.tg_closes(time, even, odd, 1.8, origin - UI, UI, bits)
    with pytest.raises(MeasureError):
        measure.tg_closes(time, even, odd, 1.8, origin, UI, bits + 1, even_first=False)


def test_tg_closes_missing_fail():
    origin = 2e-9
    time, even, odd = tg_waves(origin)
    odd[time > origin + 20 * UI] = 1.8
    with pytest.raises(MeasureError):
        measure.tg_closes(time, even, odd, 1.8, origin, UI, np.arange(6, 30))


# MARGIN AGREEMENT
def test_margin_error_in_both_orders():
    assert measure.margin_error_pct(180.0, 200.0) == pytest.approx(10.0)
    assert measure.margin_error_pct(220.0, 200.0) == pytest.approx(10.0)
    assert measure.margin_error_pct(200.0, 180.0) == pytest.approx(100 * 20 / 180)
    assert measure.margin_error_pct(100.0, 200.0) == pytest.approx(50.0)


@pytest.mark.parametrize("model_mv, transistor_mv", [(150.0, 0.0), (150.0, -20.0), (float("nan"), 150.0)])
def test_margin_error_needs_a_positive_transistor_margin(model_mv, transistor_mv):
    with pytest.raises(MeasureError):
        measure.margin_error_pct(model_mv, transistor_mv)


def test_figure_named_errors_is_no_simulation_error():
    assert measure.deck_figures(DECK_LOG + "errors = 0\n")["errors"] == 0
