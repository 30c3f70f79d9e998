import json
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

SLICERS = ("ea", "eb", "oa", "ob")
HALVES = ("even", "odd")
TRIM_ZERO = 16
SHIFT_ZERO = 64
PHASE_CODES = 128
PERIOD_PS = 2e12 / 3e9          # one clock period, two UI
STEP_PS = PERIOD_PS / PHASE_CODES
PHASE_FIELDS = ("code_cursors_mv", "code_sample_ps", "centre_code")


class FrontEndError(ValueError):
    pass


@dataclass
class Slicer:
    offset_mv: float                 # threshold at trim 16, h1 0, shift 64, through the signal pair
    cal_offset_mv: float             # the same threshold while cal is high (through the calibration pair)
    trim_step_mv: float              # threshold change per trim code, positive raises the threshold
    h1_step_mv: float                # threshold change per h1 code, magnitude (A moves up, B down)


@dataclass
class FrontEnd:
    """Slicer-input view of one corner: sample y[n] = sum_k cursors_mv[k] * a[n + main_index - k], a = +-1."""
    corner: str
    cursors_mv: dict                 # half -> list of cursors at that half's sampling instant
    main_index: int                  # position of the main cursor in each list
    slicers: dict                    # ea eb oa ob -> Slicer, A is the +h1 slicer of a half
    shift_step_mv: float             # common threshold change per shift code, positive raises every threshold
    noise_mv_rms: float              # input-referred slicer noise
    latency_words: int = 2           # deserialiser words between a code change and the first bit that sees it
    code_cursors_mv: dict = None     # half -> 128 cursor lists, one a phase code, indexed as cursors_mv
    code_sample_ps: dict = None      # half -> 128 sampling instants after the start of the sampled symbol
    centre_code: int = None          # code whose even instant is nearest the model's eye centre
    notes: dict = field(default_factory=dict)

    def threshold_mv(self, slicer, trim, h1, shift, cal=False):
        """Threshold of one slicer in mV at the slicer input for the given codes."""
        part = self.slicers[slicer]
        base = part.cal_offset_mv if cal else part.offset_mv
        sign = 1.0 if slicer.endswith("a") else -1.0
        return (base + part.trim_step_mv * (trim - TRIM_ZERO) + sign * part.h1_step_mv * h1
                + self.shift_step_mv * (shift - SHIFT_ZERO))

    def cursors_at(self, code):
        """Cursors of both halves at one phase code."""
        if self.code_cursors_mv is None:
            raise FrontEndError("front end record holds no cursors by phase code")
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < PHASE_CODES:
            raise FrontEndError(f"phase code {code!r} is not 0 to {PHASE_CODES - 1}")
        return {half: list(self.code_cursors_mv[half][code]) for half in HALVES}

    def to_json(self, path):
        record = asdict(self)
        if self.code_cursors_mv is None:
            for name in PHASE_FIELDS:
                record.pop(name)
        # one line a list of numbers, which keeps the 256 cursor lists readable
        text = re.sub(r"\[\s+([-+0-9.eE,\s]+?)\s+\]", lambda found: "[" + " ".join(found.group(1).split()) + "]",
                      json.dumps(record, indent=1))
        Path(path).write_text(text + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            record = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise FrontEndError(f"front end record {path}: {error}") from error
        return cls.from_dict(record)

    @classmethod
    def from_dict(cls, record):
        try:
            slicers = {name: Slicer(**record["slicers"][name]) for name in SLICERS}
            front = cls(corner=str(record["corner"]),
                        cursors_mv={half: [float(value) for value in record["cursors_mv"][half]] for half in HALVES},
                        main_index=int(record["main_index"]), slicers=slicers,
                        shift_step_mv=float(record["shift_step_mv"]), noise_mv_rms=float(record["noise_mv_rms"]),
                        latency_words=int(record.get("latency_words", 2)), notes=dict(record.get("notes", {})))
            present = [name for name in PHASE_FIELDS if name in record]
            if present:
                front.code_cursors_mv = {half: [[float(value) for value in cursors]
                                                for cursors in record["code_cursors_mv"][half]] for half in HALVES}
                front.code_sample_ps = {half: [float(value) for value in record["code_sample_ps"][half]]
                                        for half in HALVES}
                front.centre_code = record["centre_code"]
        except (KeyError, TypeError, ValueError) as error:
            raise FrontEndError(f"front end record: missing or garbled field ({error})") from error
        front.check()
        return front

    def check(self):
        numbers = [self.shift_step_mv, self.noise_mv_rms]
        for half in HALVES:
            cursors = self.cursors_mv[half]
            if not 0 <= self.main_index < len(cursors):
                raise FrontEndError(f"main index {self.main_index} outside the {half} cursors")
            if cursors[self.main_index] <= 0:
                raise FrontEndError(f"{half} main cursor {cursors[self.main_index]} mV is not positive")
            numbers += cursors
        for name, part in self.slicers.items():
            if part.trim_step_mv <= 0 or part.h1_step_mv <= 0:
                raise FrontEndError(f"slicer {name}: trim and h1 steps must be positive")
            numbers += [part.offset_mv, part.cal_offset_mv]
        if self.shift_step_mv <= 0 or self.noise_mv_rms < 0:
            raise FrontEndError("shift step must be positive and noise not negative")
        if not all(math.isfinite(value) for value in numbers):
            raise FrontEndError("front end record holds a value that is not finite")
        if self.code_cursors_mv is not None or self.code_sample_ps is not None or self.centre_code is not None:
            self.check_codes()

    def check_codes(self):
        """The phase fields: 128 codes a half, one cursor list length, and instants that rise through
        less than one period from code 0, with the odd half within half a UI of the even one.

        An instant may fall by less than one step from a code to the next, which the phase interpolator's
        DNL row judges; a fall of a step or more is a broken record.
        """
        if self.code_cursors_mv is None or self.code_sample_ps is None or self.centre_code is None:
            raise FrontEndError("front end record: the phase fields come together")
        if isinstance(self.centre_code, bool) or not isinstance(self.centre_code, int) \
                or not 0 <= self.centre_code < PHASE_CODES:
            raise FrontEndError(f"centre code {self.centre_code!r} is not 0 to {PHASE_CODES - 1}")
        for half in HALVES:
            table = self.code_cursors_mv[half]
            instants = self.code_sample_ps[half]
            if len(table) != PHASE_CODES or len(instants) != PHASE_CODES:
                raise FrontEndError(f"{half} phase fields hold {len(table)} cursor lists and {len(instants)} "
                                    f"instants, not {PHASE_CODES}")
            if any(len(cursors) != len(self.cursors_mv[half]) for cursors in table):
                raise FrontEndError(f"{half} cursor lists by code differ in length from cursors_mv")
            values = [value for cursors in table for value in cursors] + list(instants)
            if not all(math.isfinite(value) for value in values):
                raise FrontEndError(f"{half} phase fields hold a value that is not finite")
            if any(later <= earlier - STEP_PS for earlier, later in zip(instants, instants[1:])):
                raise FrontEndError(f"{half} sampling instant falls by a step or more from one phase code to the next")
            if instants[-1] - instants[0] >= PERIOD_PS:
                raise FrontEndError(f"{half} sampling instants span {instants[-1] - instants[0]:.1f} ps, "
                                    f"a period or more")
        skew = [odd - even for even, odd in zip(self.code_sample_ps["even"], self.code_sample_ps["odd"])]
        if max(abs(value) for value in skew) >= PERIOD_PS / 4:
            raise FrontEndError("odd sampling instant more than half a UI from the even one")
