import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

SLICERS = ("ea", "eb", "oa", "ob")
HALVES = ("even", "odd")
TRIM_ZERO = 16
SHIFT_ZERO = 64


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
    notes: dict = field(default_factory=dict)

    def threshold_mv(self, slicer, trim, h1, shift, cal=False):
        """Threshold of one slicer in mV at the slicer input for the given codes."""
        part = self.slicers[slicer]
        base = part.cal_offset_mv if cal else part.offset_mv
        sign = 1.0 if slicer.endswith("a") else -1.0
        return (base + part.trim_step_mv * (trim - TRIM_ZERO) + sign * part.h1_step_mv * h1
                + self.shift_step_mv * (shift - SHIFT_ZERO))

    def to_json(self, path):
        record = asdict(self)
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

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
