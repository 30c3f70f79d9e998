from dataclasses import dataclass, field

import numpy as np

from model import eye
from model.channel import UI
from model.frontend import PHASE_CODES, FrontEnd, Slicer
from model.pulse import front_end_pulse

PERIOD = 2 * UI
CODES = PHASE_CODES
STEP = PERIOD / CODES
MEASURED_STEP = 8            # the clock-path deck measures every eighth code
MEASURED = tuple(range(0, CODES, MEASURED_STEP))
CLOCK_MID = 20e-12           # bench clock edge midpoint after its start, 40 ps edges
PRE = 3                      # cursors kept before the main one in the front-end record
POST = 40                    # and after it
CENTRE_TRIALS = 8
CENTRE_TOLERANCE = 1e-12

# LANE BENCH TIMING
# The bench's I clock starts its first rising edge at BENCH_PHASE at every corner, and the transmitter
# launches symbol 0 at DATA_START, so the phase code alone places the sampling instants.
BENCH_PHASE = 0.0
DATA_START = 3e-9

# The front end needs these decks; droop and latch_tcq add the eye's jitter and the block figures.
FRONT_NEEDED = {
    "ctle_response": ("slicer_cm_v", "dc_gain_db", "gain_1g5_db", "peak_db", "peak_ghz"),
    "latch_noise": ("noise_mv_rms",),
    "clock_path": ("delay_ps", "delay_o_ps", "code_errors")
                  + tuple(f"close_{half}_{code}" for half in "eo" for code in MEASURED),
    "tg_lead": ("lead_ps", "lead_odd_ps"),
    "dac_steps": ("offset_a_mv", "offset_b_mv", "trim_step_a_mv", "trim_step_b_mv", "h1_step_mv",
                  "shift_step_mv"),
}
NEEDED = {**FRONT_NEEDED, "latch_tcq": ("tcq_ps",), "droop": ("tcq_shift_ps",)}


class BuildError(ValueError):
    pass


def interpolate_codes(measured):
    """Instants of all codes from those of every MEASURED_STEP-th code, linear between them and from the
    last measured code to code 0 one period later."""
    measured = np.asarray(measured, dtype=float)
    if len(measured) != len(MEASURED):
        raise BuildError(f"{len(measured)} measured codes, {len(MEASURED)} expected")
    codes = np.append(np.array(MEASURED, dtype=float), CODES)
    values = np.append(measured, measured[0] + PERIOD)
    return np.interp(np.arange(CODES), codes, values)


@dataclass
class Timing:
    """Sampling instants of each half at every phase code, after the start of the I clock's rising edge."""
    close_even: np.ndarray       # s, I rising mid-edge to the even TG close, by code
    close_odd: np.ndarray        # s, I falling mid-edge to the odd TG close, by code
    lead_even: float             # s, latch CML edge after the TG close
    lead_odd: float

    @classmethod
    def from_figures(cls, figures):
        # An extra crossing of the pi output (a runt) steps the deck's counter twice, and every later code
        # is then measured a period off, so this goes first.
        if figures["clock_path.code_errors"] != 0:
            raise BuildError(f"the clock-path deck held another code than the one it measured in "
                             f"{figures['clock_path.code_errors']:.0f} periods, so the pi output crossed zero more "
                             f"than twice in some period")
        measured = {half: np.array([figures[f"clock_path.close_{half[0]}_{code}"] for code in MEASURED]) * 1e-12
                    for half in ("even", "odd")}
        # The pi bench judges the single steps. Here a measured code may fall behind the one before by less
        # than the eight steps between them (a flat stretch of the pi near a quadrant boundary at the cold
        # slow corner); a larger fall means the deck lost the phase order.
        for half, values in measured.items():
            if np.any(np.diff(values) <= -MEASURED_STEP * STEP):
                worst = MEASURED[int(np.argmin(np.diff(values)))]
                raise BuildError(f"{half} TG close falls by eight steps or more from code {worst} to "
                                 f"{worst + MEASURED_STEP}, so the measured codes are out of phase order")
            if values[-1] - values[0] >= PERIOD:
                raise BuildError(f"{half} TG closes span {(values[-1] - values[0]) * 1e12:.1f} ps, a period or more")
        close = {half: interpolate_codes(values) for half, values in measured.items()}
        if np.max(np.abs(close["odd"] - close["even"])) >= UI / 2:
            raise BuildError("odd TG close more than half a UI from the even one at some code")
        return cls(close["even"], close["odd"], figures["tg_lead.lead_ps"] * 1e-12,
                   figures["tg_lead.lead_odd_ps"] * 1e-12)

    # A half samples at the later of its TG close and its latch CML edge.
    def even(self, code):
        return CLOCK_MID + self.close_even[code] + max(self.lead_even, 0.0)

    def odd(self, code):
        return CLOCK_MID + UI + self.close_odd[code] + max(self.lead_odd, 0.0)

    def skew(self, code):
        """Odd sampling instant after the even one, less one UI."""
        return self.odd(code) - self.even(code) - UI


def code_instants(timing, peak):
    """Even and odd sampling instants of every code after the start of the symbol each samples.

    The even instant of code 0 is placed in the period that starts two UI before the pulse peak, and
    the codes after it rise from there through less than one period, so the cursor lists reach the
    main cursor at every code.
    """
    codes = np.arange(CODES)
    absolute = BENCH_PHASE + np.array([timing.even(code) for code in codes]) - DATA_START
    start = peak - 2 * UI
    even = start + (absolute[0] - start) % PERIOD + (absolute - absolute[0])
    odd = even + np.array([timing.skew(code) for code in codes])
    return even, odd


def nearest_code(instants, centre):
    """Code whose instant is nearest centre, whole periods apart counting as one place."""
    distance = np.abs((np.asarray(instants) - centre + PERIOD / 2) % PERIOD - PERIOD / 2)
    return int(np.argmin(distance))


@dataclass
class CornerModel:
    corner: str
    pulse: object
    timing: Timing
    sample: float                # s, even sampling instant at the eye centre after its symbol's start
    front: FrontEnd
    noise_mv: float
    dual_dirac: float            # s, droop clock-to-Q change
    code_even: np.ndarray = None  # s, even and odd instants of every code after the sampled symbol's start
    code_odd: np.ndarray = None
    centre_code: int = None
    ideal: eye.EyeResult = None
    figures: dict = field(default_factory=dict)

    def instant(self, code):
        """Even instant of a code moved by whole UI to the one nearest the eye centre, and the odd half's skew."""
        even = self.code_even[code]
        shift = round((even - self.sample) / UI)
        return even - shift * UI, self.code_odd[code] - self.code_even[code]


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


def build_model(corner, response_path, figures, line=None, jitter=True):
    """Front end of one corner: pulse, sampling instants of every code, the ideal-DFE eye centre and the record.

    Without jitter the droop figure is not read and the eye has random jitter only, as in the lane
    bench, which runs no droop deck.
    """
    needed = NEEDED if jitter else FRONT_NEEDED
    missing = [f"{deck}.{name}" for deck, names in needed.items() for name in names
               if f"{deck}.{name}" not in figures]
    if missing:
        shown = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise BuildError(f"block figures missing: {shown}")
    pulse = front_end_pulse(response_path, line)
    timing = Timing.from_figures(figures)
    noise = figures["latch_noise.noise_mv_rms"]
    dual_dirac = abs(figures["droop.tcq_shift_ps"]) * 1e-12 if jitter else 0.0
    peak, _ = pulse.peak()
    code_even, code_odd = code_instants(timing, peak)

    # sampling phase
    # The eye with h1 removed exactly at every phase leans early, so its centre only starts a search
    # for the phase that is the centre of the eye with h1 held at the first post-cursor there, which is
    # what the training sets. The odd half's skew is taken at the code nearest the centre.
    skew = float(np.median(code_odd - code_even))
    halves = [eye.Half("even", 0.0), eye.Half("odd", skew)]
    ideal = eye.eye(pulse, halves, noise, eye.JITTER_RMS, dual_dirac)
    sample = ideal.centre
    for _ in range(CENTRE_TRIALS):
        near = nearest_code(code_even, sample)
        skew = float(code_odd[near] - code_even[near])
        halves = []
        for name, offset in (("even", 0.0), ("odd", skew)):
            post = float(pulse.at(sample + offset + UI)) * 1e3
            halves.append(eye.Half(name, offset, post, -post))
        held = eye.eye(pulse, halves, noise, eye.JITTER_RMS, dual_dirac, centre=sample)
        moved = held.centre - sample
        sample = held.centre
        if abs(moved) < CENTRE_TOLERANCE:
            break
    else:
        raise BuildError(f"sampling phase still moving by {moved * 1e12:.1f} ps after {CENTRE_TRIALS} trials")
    centre = nearest_code(code_even, sample)

    front = FrontEnd(corner=corner,
                     cursors_mv={"even": cursors_mv(pulse, sample),
                                 "odd": cursors_mv(pulse, sample + skew)},
                     main_index=PRE, slicers=slicers(figures),
                     shift_step_mv=figures["dac_steps.shift_step_mv"], noise_mv_rms=noise,
                     code_cursors_mv={"even": [rounded(cursors_mv(pulse, instant)) for instant in code_even],
                                      "odd": [rounded(cursors_mv(pulse, instant)) for instant in code_odd]},
                     code_sample_ps={"even": [round(instant * 1e12, 3) for instant in code_even],
                                     "odd": [round(instant * 1e12, 3) for instant in code_odd]},
                     centre_code=centre,
                     notes={"sample_ps": sample * 1e12, "skew_ps": skew * 1e12,
                            "even_instant_ps": timing.even(centre) * 1e12, "odd_instant_ps": timing.odd(centre) * 1e12,
                            "bench_phase_ps": BENCH_PHASE * 1e12, "data_start_ps": DATA_START * 1e12,
                            "dual_dirac_ps": dual_dirac * 1e12, "ideal_eye_ui": ideal.width_ui})
    front.check()
    return CornerModel(corner=corner, pulse=pulse, timing=timing, sample=sample, front=front,
                       noise_mv=noise, dual_dirac=dual_dirac, code_even=code_even, code_odd=code_odd,
                       centre_code=centre, ideal=ideal, figures=dict(figures))


def rounded(values):
    return [round(value, 4) for value in values]


def analyse(model, codes):
    """Eye at the trained codes, searched around the instant of the trained phase code."""
    start, skew = model.instant(codes["ph"])
    halves = eye.trained_halves(model.front, codes, skew)
    return eye.eye(model.pulse, halves, model.noise_mv, eye.JITTER_RMS, model.dual_dirac, centre=start)
