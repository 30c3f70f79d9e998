from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.channel import EDGE, UI, Z_REF, line_for_loss, trapezoid

SWING = 0.8                  # open-circuit differential volts for a symbol of +1 (1.6 Vppd)
TX_PAD = 200e-15             # transmitter pad capacitance a side
STEP = 0.5e-12
SPAN = 40e-9
LEAST_TOP = 20e9             # the receiver response must reach this frequency


class PulseError(ValueError):
    pass


@dataclass
class Pulse:
    """Slicer input differential (V) for one symbol a = +1, time zero at the transmitter's symbol start."""
    time: np.ndarray
    volts: np.ndarray

    def at(self, instants):
        return np.interp(instants, self.time, self.volts, left=0.0, right=0.0)

    def peak(self):
        index = int(np.argmax(self.volts))
        return self.time[index], self.volts[index]

    def cursors(self, sample, first, last, ui=UI):
        """Samples at sample + k UI for k from first to last."""
        return self.at(sample + ui * np.arange(first, last + 1))


# RECEIVER RESPONSE
def read_response(path):
    """Frequency and complex transfer from the ctle_response deck's wrdata table."""
    path = Path(path)
    if not path.is_file():
        raise PulseError(f"{path}: no receiver response")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 10 or [name.lower() for name in lines[0]] != ["frequency", "hre", "him"]:
        raise PulseError(f"{path}: expected the columns frequency hre him")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise PulseError(f"{path}: unreadable row") from None
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise PulseError(f"{path}: rows do not hold three finite numbers")
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise PulseError(f"{path}: frequencies are not increasing and positive")
    if freq[-1] < LEAST_TOP:
        raise PulseError(f"{path}: response stops at {freq[-1] / 1e9:.1f} GHz, below {LEAST_TOP / 1e9:.0f} GHz")
    return freq, table[:, 1] + 1j * table[:, 2]


def receiver(freq, table_freq, table_h):
    """Receiver transfer at freq, interpolated in magnitude and unwrapped phase.

    Below the first point the magnitude is held and the phase falls linearly to zero at DC, which
    treats the coupling capacitors' corner (about 16 kHz) as lying below every bin. Above the last
    point the transfer is zero, where the channel has removed the signal long before.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(table_h)
    phase = np.unwrap(np.angle(table_h))
    out_mag = np.interp(freq, table_freq, magnitude)
    out_phase = np.where(freq < table_freq[0], phase[0] * freq / table_freq[0],
                         np.interp(freq, table_freq, phase))
    return np.where(freq <= table_freq[-1], out_mag * np.exp(1j * out_phase), 0.0)


# TRANSMITTER AND CHANNEL
def transmitter(freq, source=Z_REF, pad=TX_PAD):
    """Voltage at the channel input over the source's open-circuit voltage, into a matched channel."""
    shunt = 1 / (1 / Z_REF + 2j * np.pi * np.asarray(freq) * pad)
    return shunt / (source + shunt)


def channel(freq, line=None):
    """Open-circuit voltage at the far end over the near-end voltage; the fitted channel is matched,
    so its far end is a 50 ohm source of twice the transmitted wave."""
    line = line or line_for_loss()
    return 2 * line.s21(freq)


# PULSE RESPONSE
def response(transfer, step=STEP, span=SPAN, swing=SWING, edge=EDGE, ui=UI):
    """Pulse for one symbol through transfer(freq), by FFT of a trapezoid starting at time zero."""
    count = int(round(span / step))
    time = np.arange(count) * step
    source = swing * trapezoid(time, ui, edge, 0.0)
    freq = np.fft.rfftfreq(count, step)
    volts = np.fft.irfft(np.fft.rfft(source) * transfer(freq), count)
    return Pulse(time, volts)


def front_end_pulse(response_path, line=None, **options):
    """Slicer input pulse: transmitter, channel S21 with its delay, and the simulated receiver."""
    table_freq, table_h = read_response(response_path)
    line = line or line_for_loss()

    def transfer(freq):
        return transmitter(freq) * channel(freq, line) * receiver(freq, table_freq, table_h)

    return response(transfer, **options)
