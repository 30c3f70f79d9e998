from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

LIGHT = 299792458.0
Z_REF = 50.0

# DESIGN POINT
LOSS_DB = 14.0
LOSS_FREQUENCY = 1.5e9
SKIN_SHARE = 0.6             # conductor part of the attenuation at 1.5 GHz
LENGTH = 0.6                 # m
EPS_EFF = 4.0
R_DC = 5.0                   # ohm/m, a 100 um by 35 um copper trace
DIELECTRIC_LOW = 10e6        # Hz, band of the wideband Debye dielectric
DIELECTRIC_HIGH = 100e9

UI = 1 / 3e9
EDGE = 40e-12


def debye_spread(freq):
    return np.log((DIELECTRIC_HIGH + 1j * freq) / (DIELECTRIC_LOW + 1j * freq))


@dataclass(frozen=True)
class Line:
    length: float            # m
    z0: float                # lossless impedance, ohm
    eps_eff: float
    r_dc: float              # ohm/m
    k_skin: float            # ohm/m at 1 Hz, scales as sqrt(f)
    tan_delta: float

    @property
    def inductance(self):
        return self.z0 * np.sqrt(self.eps_eff) / LIGHT

    @property
    def capacitance(self):
        return np.sqrt(self.eps_eff) / (self.z0 * LIGHT)

    @property
    def delay(self):
        """Arrival of the front, set by the capacitance at infinite frequency."""
        return self.length * np.sqrt(self.inductance * self.debye()[0])

    def series(self, freq):
        # Skin impedance goes as sqrt(j f), with equal internal reactance, and settles to r_dc
        # below about 1 MHz; both keep the line causal and smooth enough to fit near DC.
        w = 2 * np.pi * freq
        skin = np.sqrt(self.r_dc ** 2 + 2j * freq * self.k_skin ** 2)
        return skin + 1j * w * self.inductance

    def debye(self):
        """Capacitance at infinite frequency and the log-term weight that hold C and tan_delta at LOSS_FREQUENCY."""
        pinned = debye_spread(LOSS_FREQUENCY)
        step = self.tan_delta * self.capacitance / -pinned.imag
        return self.capacitance - step * pinned.real, step

    def dispersion(self, freq):
        high, step = self.debye()
        return high + step * debye_spread(freq)

    def shunt(self, freq):
        # A constant loss tangent over a constant C is not causal, and the vector fit cannot follow
        # it, so the tangent is held by a wideband Debye dielectric whose C falls slowly with frequency.
        return 2j * np.pi * freq * self.dispersion(freq)

    def abcd(self, freq):
        freq = np.maximum(np.asarray(freq, dtype=float), 1.0)
        z = self.series(freq)
        y = self.shunt(freq)
        gamma = np.sqrt(z * y)
        zc = np.sqrt(z / y)
        gl = gamma * self.length
        a = np.cosh(gl)
        b = zc * np.sinh(gl)
        c = np.sinh(gl) / zc
        return a, b, c, a

    def s_parameters(self, freq, z_ref=Z_REF):
        a, b, c, d = self.abcd(freq)
        den = a + b / z_ref + c * z_ref + d
        s = np.empty((len(np.atleast_1d(freq)), 2, 2), dtype=complex)
        s[:, 0, 0] = (a + b / z_ref - c * z_ref - d) / den
        s[:, 0, 1] = 2 * (a * d - b * c) / den
        s[:, 1, 0] = 2 / den
        s[:, 1, 1] = (-a + b / z_ref - c * z_ref + d) / den
        return s

    def s21(self, freq, z_ref=Z_REF):
        a, b, c, d = self.abcd(freq)
        return 2 / (a + b / z_ref + c * z_ref + d)

    def loss_db(self, freq):
        return -20 * np.log10(np.abs(self.s21(freq)))

    def attenuation_split(self, freq=LOSS_FREQUENCY):
        """Conductor and dielectric attenuation in dB over the length (low-loss approximation)."""
        r = np.real(self.series(freq))
        g = np.real(self.shunt(freq))
        conductor = r / (2 * self.z0) * self.length * 20 / np.log(10)
        dielectric = g * self.z0 / 2 * self.length * 20 / np.log(10)
        return conductor, dielectric


def line_for_loss(loss_db=LOSS_DB, freq=LOSS_FREQUENCY, length=LENGTH, skin_share=SKIN_SHARE,
                  eps_eff=EPS_EFF, r_dc=R_DC, z0=Z_REF):
    """Line whose loss between z0 ports is loss_db at freq, with skin_share of it from the conductor."""
    base = Line(length, z0, eps_eff, r_dc, 0.0, 0.0)
    w = 2 * np.pi * freq

    def build(alpha):
        conductor = skin_share * alpha
        dielectric = (1 - skin_share) * alpha
        resistance = conductor * 2 * z0
        k_skin = np.sqrt(np.sqrt((2 * resistance ** 2 - r_dc ** 2) ** 2 - r_dc ** 4) / (2 * freq))
        tan_delta = dielectric * 2 / (w * base.capacitance * z0)
        return replace(base, k_skin=k_skin, tan_delta=tan_delta)

    target = loss_db * np.log(10) / 20 / length
    alpha = brentq(lambda a: build(a).loss_db(freq) - loss_db, 0.5 * target, 1.5 * target, xtol=1e-9)
    return build(alpha)


# PULSE RESPONSE
def trapezoid(time, width=UI, edge=EDGE, start=0.0):
    """Unit pulse with linear edges, width measured between the 50% points."""
    t = np.asarray(time) - start
    rise = np.clip(t / edge, 0, 1)
    fall = np.clip((t - width) / edge, 0, 1)
    return rise - fall


def pulse_response(transfer, step=1e-12, span=40e-9, width=UI, edge=EDGE, start=1e-9):
    """Output of a linear 2-port for a unit source pulse, by FFT; transfer(freq) gives vout/vsource."""
    n = int(round(span / step))
    time = np.arange(n) * step
    source = trapezoid(time, width, edge, start)
    freq = np.fft.rfftfreq(n, step)
    spectrum = np.fft.rfft(source) * transfer(freq)
    return time, np.fft.irfft(spectrum, n)


def cursors(time, response, ui=UI):
    """Peak, its time, and the response one UI after the peak."""
    k = int(np.argmax(response))
    peak = response[k]
    post = np.interp(time[k] + ui, time, response)
    return peak, time[k], post
