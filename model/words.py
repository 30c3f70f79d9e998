from collections import deque

import numpy as np

from model.frontend import HALVES, PHASE_CODES, SHIFT_ZERO, SLICERS, FrontEnd, FrontEndError

WORD_BITS = 16
PRBS7_PERIOD = 127
TURN_BITS = 2                # one clock period a turn of the phase code

CODE_LIMITS = {"trim_ea": 31, "trim_eb": 31, "trim_oa": 31, "trim_ob": 31, "h1_e": 31, "h1_o": 31,
               "shift": 127, "cal": 1, "force_en_e": 1, "force_val_e": 1, "force_en_o": 1, "force_val_o": 1,
               "ph": PHASE_CODES - 1}


def prbs7(state, count):
    """Bits of x^7 + x^6 + 1 from a non-zero 7-bit state, newest bit in bit 0 of the state."""
    state &= 0x7F
    if state == 0:
        raise ValueError("PRBS7 state must be non-zero")
    bits = np.empty(count, dtype=np.int8)
    for k in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[k] = new
    return bits


def check_codes(codes):
    """Codes as integers inside their ranges, or ValueError."""
    checked = {}
    for name, limit in CODE_LIMITS.items():
        if name not in codes:
            raise ValueError(f"code {name} missing")
        value = codes[name]
        if isinstance(value, bool):
            value = int(value)
        if not isinstance(value, (int, np.integer)) or not 0 <= value <= limit:
            raise ValueError(f"code {name} = {value!r} outside 0..{limit}")
        checked[name] = int(value)
    return checked


def phase_cursors(front):
    """Cursors at every phase code, shape (half, code, cursor), row 0 even and row 1 odd."""
    if front.code_cursors_mv is None:
        raise FrontEndError("front end record holds no cursors by phase code")
    return np.array([front.code_cursors_mv[half] for half in HALVES], dtype=float)


def code_step(old, new):
    """Signed phase steps from code old to code new, the short way round."""
    step = (new - old) % PHASE_CODES
    if step == PHASE_CODES // 2:
        raise ValueError(f"phase move from {old} to {new} is half a turn, which has no short way")
    return step - PHASE_CODES if step > PHASE_CODES // 2 else step


def thresholds(front, codes, extra_offset_mv):
    """Threshold of each slicer in mV for one set of codes."""
    result = {}
    for name in SLICERS:
        h1 = codes["h1_e"] if name[0] == "e" else codes["h1_o"]
        result[name] = (front.threshold_mv(name, codes["trim_" + name], h1, codes["shift"], bool(codes["cal"]))
                        + extra_offset_mv.get(name, 0.0))
    return result


class Link:
    """Far end, front end and deserialiser: the 16-bit words that the logic receives for its codes."""

    def __init__(self, front, seed, far_end="prbs7", start_word=0, silent=False, extra_offset_mv=None):
        if not isinstance(front, FrontEnd):
            raise TypeError("front must be a FrontEnd record")
        front.check()
        if far_end != "prbs7":
            raise ValueError(f"far end {far_end!r}: only prbs7 is modelled")
        if int(start_word) < 0:
            raise ValueError("start word must not be negative")
        self.extra_offset_mv = {}
        for name, value in (extra_offset_mv or {}).items():
            if name not in SLICERS or not np.isfinite(value):
                raise ValueError(f"extra offset {name} = {value!r}")
            self.extra_offset_mv[name] = float(value)
        self.front = front
        self.rng = np.random.default_rng(seed)
        self.period = prbs7(int(self.rng.integers(1, 128)), PRBS7_PERIOD)
        self.start_bit = int(start_word) * WORD_BITS
        self.stop_bit = None
        self.silent = bool(silent)
        self.cursors = phase_cursors(front)
        self.length = self.cursors.shape[2]
        self.main_index = front.main_index
        self.unwrapped = None            # phase in codes, counting whole turns
        self.pending = deque()
        self.previous = 0
        self.words = 0
        self.sent = []
        self.symbols = np.zeros(0)

    def extend_symbols(self, last):
        """Symbols up to index last: 0 before the far end starts (or always when silent), +-1 after."""
        if last < len(self.symbols):
            return
        index = np.arange(len(self.symbols), max(last + 1, len(self.symbols) + 4096))
        new = np.zeros(len(index))
        if not self.silent:
            sending = index >= self.start_bit
            if self.stop_bit is not None:
                sending &= index < self.stop_bit
            new[sending] = 2.0 * self.period[(index[sending] - self.start_bit) % PRBS7_PERIOD] - 1.0
        self.symbols = np.concatenate([self.symbols, new])

    def stop(self, word):
        """Far end silent from word on (a word not yet received)."""
        if int(word) < self.words:
            raise ValueError(f"word {word} has already been received")
        self.stop_bit = int(word) * WORD_BITS
        self.symbols[self.stop_bit:] = 0.0

    def follow(self, ph):
        """Unwrapped phase after moving to code ph the short way round."""
        if self.unwrapped is None:
            self.unwrapped = ph
        else:
            self.unwrapped += code_step(self.unwrapped % PHASE_CODES, ph)
        return self.unwrapped

    def slicer_inputs(self, first, phase):
        """Slicer input in mV of the 16 bits from bit index first at an unwrapped phase, before noise.

        Each whole turn delays the sampling by one clock period, so every decision sees the symbol two
        bits later than at the same code one turn before.
        """
        code = phase % PHASE_CODES
        lead = TURN_BITS * (phase // PHASE_CODES)
        bits = first + np.arange(WORD_BITS)
        self.extend_symbols(first + WORD_BITS - 1 + self.main_index + max(lead, 0))
        index = bits[:, None] + lead + self.main_index - np.arange(self.length)[None, :]
        symbols = np.where(index >= 0, self.symbols[np.maximum(index, 0)], 0.0)
        return (symbols * self.cursors[bits % 2, code]).sum(axis=1)

    def next_word(self, codes):
        """Next 16-bit din word for the codes given now, din[0] oldest and din[2i] even."""
        self.pending.append(check_codes(codes))
        while len(self.pending) > self.front.latency_words + 1:
            self.pending.popleft()
        codes = self.pending[0]

        first = self.words * WORD_BITS
        inputs = self.slicer_inputs(first, self.follow(codes["ph"]))
        noise = self.rng.normal(0.0, self.front.noise_mv_rms, WORD_BITS)
        threshold = thresholds(self.front, codes, self.extra_offset_mv)
        sent = self.symbols[first:first + WORD_BITS]
        self.sent.append(int(sum(1 << k for k in range(WORD_BITS) if sent[k] > 0)))

        word = 0
        for k in range(WORD_BITS):
            half = "e" if k % 2 == 0 else "o"
            if codes["force_en_" + half]:
                decision = codes["force_val_" + half]
            else:
                level = noise[k] if codes["cal"] else inputs[k] + noise[k]
                decision = int(level > threshold[half + ("a" if self.previous else "b")])
            word |= decision << k
            self.previous = decision
        self.words += 1
        return word


def sampled_bit(front, half, ph):
    """Bits from a decision to the symbol whose cursor is the largest at code ph: 0 in the eye of
    the symbol at the main index, -1 or 1 one UI either side."""
    cursors = np.abs(phase_cursors(front)[HALVES.index(half), ph])
    return front.main_index - int(np.argmax(cursors))


def half_levels(front, half, ph, aligned=None):
    """Slicer inputs (mV) of one half over every PRBS7 bit at code ph, whether each decided symbol is a
    one, and whether the symbol before it is a one. A decision stands for the symbol sampled at the
    code aligned (ph if not given), as a checker locked there expects, and ph is reached from it the
    short way round, across a whole turn if that way crosses code 127 to 0."""
    aligned = ph if aligned is None else aligned
    row = HALVES.index(half)
    cursors = phase_cursors(front)[row, ph]
    lead = sampled_bit(front, half, aligned)
    turn = TURN_BITS * ((aligned + code_step(aligned, ph)) // PHASE_CODES)
    length = len(cursors)
    bits = prbs7(0x7F, 2 * PRBS7_PERIOD + 4 * length)
    symbols = 2.0 * bits - 1.0
    positions = np.arange(2 * length, 2 * length + 2 * PRBS7_PERIOD)
    positions = positions[positions % 2 == row]
    index = positions[:, None] + turn + front.main_index - np.arange(length)[None, :]
    inputs = (symbols[index] * cursors).sum(axis=1)
    return inputs, bits[positions + lead] == 1, bits[positions + lead - 1] == 1


def window_codes(front, half, codes, extra_offset_mv=None):
    """h1 codes of one half that decide every PRBS7 bit right at the code ph, with no noise and a right select."""
    codes = check_codes(codes)
    inputs, ones, after_one = half_levels(front, half, codes["ph"])
    extra = extra_offset_mv or {}
    letter = half[0]
    found = []
    for code in range(32):
        trial = dict(codes, **{"h1_" + letter: code, "cal": 0})
        level = thresholds(front, trial, extra)
        threshold = np.where(after_one, level[letter + "a"], level[letter + "b"])
        if np.all((inputs > threshold) == ones):
            found.append(code)
    return found


def margins_mv(front, codes, extra_offset_mv=None, aligned=None):
    """Least distance of a one above its threshold and of a zero below it, over both halves and every
    PRBS7 bit at the codes, with no noise and a right select, each decision standing for the symbol
    sampled at the code aligned. A negative distance is a wrong bit."""
    codes = check_codes(codes)
    level = thresholds(front, dict(codes, cal=0), extra_offset_mv or {})
    above = below = np.inf
    for half in HALVES:
        letter = half[0]
        inputs, ones, after_one = half_levels(front, half, codes["ph"], aligned)
        margin = inputs - np.where(after_one, level[letter + "a"], level[letter + "b"])
        above = min(above, float(np.min(margin[ones])))
        below = min(below, float(np.min(-margin[~ones])))
    return above, below


def largest_shift(front, codes, extra_offset_mv=None, aligned=None):
    """Largest shift code at which both halves decide every PRBS7 bit right with the other codes held,
    or 0 when a bit is wrong at zero shift, as the eye scan stores it. A shift of k codes moves every
    threshold up by k shift steps, so the least one above its threshold sets the answer."""
    above, below = margins_mv(front, dict(check_codes(codes), shift=SHIFT_ZERO), extra_offset_mv, aligned)
    if min(above, below) <= 0:
        return 0
    steps = int(np.ceil(above / front.shift_step_mv)) - 1
    return SHIFT_ZERO + min(steps, CODE_LIMITS["shift"] - SHIFT_ZERO)
