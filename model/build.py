from dataclasses import dataclass, field

import numpy as np

from model import eye
from model.channel import UI
from model.frontend import FrontEnd, Slicer
from model.pulse import front_end_pulse

PERIOD = 2 * UI
CLOCK_MID = 20e-12           # bench clock edge midpoint after its start, 40 ps edges
PRE = 3                      # cursors kept before the main one in the front-end record
POST = 40                    # and after it
CENTRE_TRIALS = 8
CENTRE_TOLERANCE = 1e-12

NEEDED = {
    "ctle_response": ("slicer_cm_v", "dc_gain_db", "gain_1g5_db", "peak_db", "peak_ghz"),
    "latch_noise": ("noise_mv_rms",),
    "clock_path": ("delay_ps", "delay_o_ps"),
    "tg_lead": ("lead_ps", "lead_odd_ps"),
    "latch_tcq": ("tcq_ps",),
    "dac_steps": ("offset_a_mv", "offset_b_mv", "trim_step_a_mv", "trim_step_b_mv", "h1_step_mv",
                  "shift_step_mv"),
    "droop": ("tcq_shift_ps",),
}


class BuildError(ValueError):
    pass


@dataclass
class Timing:
    """Sampling instants of each half after the start of its bench clock edge (the clock's phase)."""
    delay_even: float            # s, bench clock mid-edge to the even TG close
    delay_odd: float             # s, falling mid-edge to the odd TG close
    lead_even: float             # s, latch CML edge after the TG close
    lead_odd: float

    @classmethod
    def from_figures(cls, figures):
        return cls(figures["clock_path.delay_ps"] * 1e-12, figures["clock_path.delay_o_ps"] * 1e-12,
                   figures["tg_lead.lead_ps"] * 1e-12, figures["tg_lead.lead_odd_ps"] * 1e-12)

    # A half samples at the later of its TG close and its latch CML edge.
    @property
    def even(self):
        return CLOCK_MID + self.delay_even + max(self.lead_even, 0.0)

    @property
    def odd(self):
        return CLOCK_MID + UI + self.delay_odd + max(self.lead_odd, 0.0)

    @property
    def skew(self):
        """Odd sampling instant after the even one, less one UI."""
        return self.odd - self.even - UI


@dataclass
class CornerModel:
    corner: str
    pulse: object
    timing: Timing
    sample: float                # s, even sampling instant after its symbol's transmitter start
    front: FrontEnd
    noise_mv: float
    dual_dirac: float            # s, droop clock-to-Q change
    ideal: eye.EyeResult = None
    figures: dict = field(default_factory=dict)

    def clock_phase(self, data_start):
        """Bench clock phase (s) that puts the even sampling instant at self.sample after a symbol start."""
        return (data_start + self.sample - self.timing.even) % PERIOD

    def even_first(self, data_start, phase):
        """True when symbol 0 of a pattern starting at data_start is sampled by the even half."""
        index = round((phase + self.timing.even - data_start - self.sample) / UI)
        return index % 2 == 0

    def sampling_instants(self, phase, stop):
        """Even and odd sampling instants up to stop, sorted, with True for the even half."""
        even = phase + self.timing.even + PERIOD * np.arange(int(stop / PERIOD) + 1)
        odd = phase + self.timing.odd + PERIOD * np.arange(int(stop / PERIOD) + 1)
        instants = np.concatenate([even, odd])
        halves = np.concatenate([np.ones(len(even), bool), np.zeros(len(odd), bool)])
        order = np.argsort(instants)
        keep = instants[order] < stop
        return instants[order][keep], halves[order][keep]


def cursors_mv(pulse, sample):
    return [float(value) * 1e3 for value in pulse.cursors(sample, -PRE, POST)]


def slicers(figures):
    """Slicer records from the DAC step deck; the schematic has no mismatch, so the threshold through
    the calibration pair is taken equal to the one through the signal pair."""
    records = {}
    for letter in "ab":
        offset = figures[f"dac_steps.offset_{letter}_mv"]
        record = Slicer(offset_mv=offset, cal_offset_mv=offset,
                        trim_step_mv=figures[f"dac_steps.trim_step_{letter}_mv"],
                        h1_step_mv=figures["dac_steps.h1_step_mv"])
        records[f"e{letter}"] = record
        records[f"o{letter}"] = Slicer(**vars(record))
    return records


def build_model(corner, response_path, figures, line=None):
    """Front end of one corner: pulse, sampling instants, the ideal-DFE eye centre and the record."""
    missing = [f"{deck}.{name}" for deck, names in NEEDED.items() for name in names
               if f"{deck}.{name}" not in figures]
    if missing:
        raise BuildError(f"block figures missing: {', '.join(missing)}")
    pulse = front_end_pulse(response_path, line)
    timing = Timing.from_figures(figures)
    noise = figures["latch_noise.noise_mv_rms"]
    dual_dirac = abs(figures["droop.tcq_shift_ps"]) * 1e-12

    # sampling phase
    # The eye with h1 removed exactly at every phase leans early, so its centre only starts a search
    # for the phase that is the centre of the eye with h1 held at the first post-cursor there, which is
    # what the training sets.
    halves = [eye.Half("even", 0.0), eye.Half("odd", timing.skew)]
    ideal = eye.eye(pulse, halves, noise, eye.JITTER_RMS, dual_dirac)
    sample = ideal.centre
    for _ in range(CENTRE_TRIALS):
        halves = []
        for name, skew in (("even", 0.0), ("odd", timing.skew)):
            post = float(pulse.at(sample + skew + UI)) * 1e3
            halves.append(eye.Half(name, skew, post, -post))
        held = eye.eye(pulse, halves, noise, eye.JITTER_RMS, dual_dirac, centre=sample)
        moved = held.centre - sample
        sample = held.centre
        if abs(moved) < CENTRE_TOLERANCE:
            break
    else:
        raise BuildError(f"sampling phase still moving by {moved * 1e12:.1f} ps after {CENTRE_TRIALS} trials")

    front = FrontEnd(corner=corner,
                     cursors_mv={"even": cursors_mv(pulse, sample),
                                 "odd": cursors_mv(pulse, sample + timing.skew)},
                     main_index=PRE, slicers=slicers(figures),
                     shift_step_mv=figures["dac_steps.shift_step_mv"], noise_mv_rms=noise,
                     notes={"sample_ps": sample * 1e12, "skew_ps": timing.skew * 1e12,
                            "even_instant_ps": timing.even * 1e12, "odd_instant_ps": timing.odd * 1e12,
                            "dual_dirac_ps": dual_dirac * 1e12, "ideal_eye_ui": ideal.width_ui})
    front.check()
    return CornerModel(corner=corner, pulse=pulse, timing=timing, sample=sample, front=front,
                       noise_mv=noise, dual_dirac=dual_dirac, ideal=ideal, figures=dict(figures))


def analyse(model, codes):
    """Eye at the trained codes, searched around the model's sampling phase."""
    halves = eye.trained_halves(model.front, codes, model.timing.skew)
    return eye.eye(model.pulse, halves, model.noise_mv, eye.JITTER_RMS, model.dual_dirac, centre=model.sample)
