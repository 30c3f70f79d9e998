import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import pulse  # noqa: E402
from model.channel import EDGE, UI, line_for_loss  # noqa: E402

TAU = 50e-12


def ramp(time, tau=TAU):
    time = np.maximum(time, 0.0)
    return time - tau * (1 - np.exp(-time / tau))


def first_order_pulse(time, tau=TAU):
    """Trapezoid of SWING through 1 / (1 + s tau), by superposed ramps."""
    total = ramp(time, tau) - ramp(time - EDGE, tau) - ramp(time - UI, tau) + ramp(time - UI - EDGE, tau)
    return pulse.SWING * total / EDGE


def first_order(freq, tau=TAU):
    return 1 / (1 + 2j * np.pi * np.asarray(freq) * tau)


def write_response(path, freq, transfer, header="frequency hre him"):
    rows = [header] + [f"{f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(freq, transfer)]
    path.write_text("\n".join(rows) + "\n")
    return path


# PULSE STAGE
def test_first_order_system_matches_its_formula():
    result = pulse.response(first_order)
    expected = first_order_pulse(result.time)
    assert np.max(np.abs(result.volts - expected)) < 2e-3 * np.max(expected)
    # twice the time constant is far outside that bound
    assert np.max(np.abs(result.volts - first_order_pulse(result.time, 2 * TAU))) > 0.05 * np.max(expected)


def test_time_zero_is_the_symbol_start():
    result = pulse.response(first_order)
    expected = first_order_pulse(result.time)
    assert result.peak()[0] == pytest.approx(result.time[np.argmax(expected)], abs=1e-12)
    later = first_order_pulse(result.time - 10e-12)
    assert np.max(np.abs(result.volts - later)) > 0.1 * np.max(expected)


def test_simulated_table_is_read_and_interpolated(tmp_path):
    freq = np.geomspace(1e6, 40e9, 500)
    table = write_response(tmp_path / "ctle_response.txt", freq, first_order(freq))
    table_freq, table_h = pulse.read_response(table)
    result = pulse.response(lambda f: pulse.receiver(f, table_freq, table_h))
    expected = first_order_pulse(result.time)
    assert np.max(np.abs(result.volts - expected)) < 3e-3 * np.max(expected)


def test_chain_scale_and_delay(tmp_path):
    # receiver flat at one half (a matched load): area = swing x UI x 1/2 (source) x 2 S21(0) x 1/2
    freq = np.geomspace(1e6, 40e9, 300)
    table = write_response(tmp_path / "ctle_response.txt", freq, np.full(len(freq), 0.5 + 0j))
    line = line_for_loss()
    result = pulse.front_end_pulse(table, line)
    area = np.trapezoid(result.volts, result.time)
    s21_dc = abs(line.s21(np.array([1e6]))[0])
    assert area == pytest.approx(pulse.SWING * UI * 0.5 * s21_dc, rel=0.02)
    assert result.peak()[0] > line.delay
    assert abs(result.at(0.9 * line.delay)) < 1e-4


# BAD TABLES
@pytest.mark.parametrize("damage", ["header", "nan", "short", "order", "word"])
def test_garbled_table_fails(tmp_path, damage):
    freq = np.geomspace(1e6, 40e9, 100)
    transfer = first_order(freq)
    path = write_response(tmp_path / "ctle_response.txt", freq, transfer,
                          header="frequency gain phase" if damage == "header" else "frequency hre him")
    lines = path.read_text().splitlines()
    if damage == "nan":
        lines[40] = lines[40].split()[0] + " nan 0.0"
    elif damage == "short":
        lines = lines[:60]
    elif damage == "order":
        lines[40], lines[41] = lines[41], lines[40]
    elif damage == "word":
        lines[40] = lines[40].split()[0] + " 0.5 j"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pulse.PulseError):
        pulse.read_response(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(pulse.PulseError):
        pulse.read_response(tmp_path / "ctle_response.txt")
