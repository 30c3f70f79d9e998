import csv
import math
import re
from pathlib import Path

import numpy as np

WORD_BITS = 16


class MeasureError(RuntimeError):
    pass


# WAVEFORM TABLES
def read_table(path, names=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    # ngspice can write a breakpoint more than once, so repeated times keep their last row.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time goes backwards")
    data = data[np.r_[step > 0, True]]
    table = {name.lower(): data[:, k] for k, name in enumerate(header)}
    table["time"] = data[:, 0]
    missing = [name for name in names if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return table


def read_csv_table(path, names):
    """Named numeric columns of a CSV file with a header row."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not rows:
        raise MeasureError(f"{path}: no rows")
    missing = [name for name in names if name not in rows[0]]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in names}
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable value ({error})") from None


# DECK LOGS
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILED_MEASURE = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\b.*failed!", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*error:\s+measure\s+(\w+)", re.IGNORECASE)
MISSING_VARIABLE = re.compile(r"^\s*error:\s+&(\w+): no such variable", re.IGNORECASE)
FATAL = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|fatal|singular matrix",
                   re.IGNORECASE)


def check_log(text, may_fail=()):
    """Fail on an ngspice error in a log, or on a failed measure whose name is not in may_fail.

    ngspice keeps a failed measure's old value, so lines after it would compute on that.
    """
    allowed = {name.lower() for name in may_fail}
    for line in text.splitlines():
        for pattern in (FAILED_MEASURE, MEASURE_ERROR, MISSING_VARIABLE):
            found = pattern.match(line)
            if found:
                if found.group(1).lower() not in allowed:
                    raise MeasureError(f"failed measure: {line.strip()}")
                break
        else:
            if FATAL.search(line):
                raise MeasureError(f"simulation error: {line.strip()}")


def deck_figures(text, may_fail=()):
    """Figures printed as name = number in an ngspice log that shows no error."""
    check_log(text, may_fail)
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                figures[found.group(1)] = math.nan
    if not figures:
        raise MeasureError("no figures printed")
    return figures


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, after, rising=True):
    found = crossings(time, value, level, rising)
    found = found[found > after]
    if not len(found):
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    return found[0]


# BITS
def sample_words(table, vdd, after=0.0):
    """Words d0..d15 sampled at clk187 rising edges later than after, one row a word."""
    names = ["clk187"] + [f"dout{k}" for k in range(WORD_BITS)]
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"sample table lacks {', '.join(missing)}")
    time = table["time"]
    edges = crossings(time, table["clk187"], vdd / 2)
    edges = edges[edges > after]
    if not len(edges):
        raise MeasureError("no clk187 rising edge to sample on")
    words = np.empty((len(edges), WORD_BITS), dtype=int)
    for k in range(WORD_BITS):
        level = np.interp(edges, time, table[f"dout{k}"])
        if np.any(np.abs(level - vdd / 2) < 0.1 * vdd):
            raise MeasureError(f"dout{k} is between levels at a clk187 edge")
        words[:, k] = level > vdd / 2
    return edges, words


def align(received, sent):
    """Offset into sent that best matches received, and the errors there.

    PRBS7 repeats every 127 bits, so equal minima 127 apart are expected; the latest is taken
    because the received bits are the last ones that reached the deserialiser.
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.ndim != 1 or not len(received):
        raise MeasureError("no received bits to compare")
    span = len(sent) - len(received) + 1
    if span < 1:
        raise MeasureError("more bits received than sent")
    errors = np.array([np.count_nonzero(sent[k:k + len(received)] != received) for k in range(span)])
    best = len(errors) - 1 - int(np.argmin(errors[::-1]))
    return best, int(errors[best])


def compare(words, sent, tail_words=8, skip_words=1):
    """Errors over the words that hold sent bits, after skip_words start-up words.

    The alignment is found on the last tail_words words; earlier words that would map before the
    first sent bit held the idle, and are dropped with the start-up words after them.
    """
    words = np.asarray(words, dtype=int)
    if words.ndim != 2 or words.shape[1] != WORD_BITS:
        raise MeasureError("words must be rows of 16 bits")
    if len(words) < tail_words:
        raise MeasureError(f"{len(words)} words, fewer than the {tail_words} needed to align")
    tail_offset, _ = align(words[-tail_words:].reshape(-1), sent)
    first_offset = tail_offset - WORD_BITS * (len(words) - tail_words)
    first = max(0, -(first_offset // WORD_BITS)) + skip_words
    kept = words[first:]
    if not len(kept):
        raise MeasureError("no words left after the start-up words")
    offset = first_offset + WORD_BITS * first
    errors = int(np.count_nonzero(kept.reshape(-1) != np.asarray(sent)[offset:offset + kept.size]))
    return {"offset": offset, "errors": errors, "bits": int(kept.size), "first_word": first}


# ENERGY
def energy_pj_per_bit(time, supplies, start, stop, ui):
    """Energy per bit from (volts, amps into the supply's + node) pairs between start and stop."""
    power = sum(mean_power(time, volts, amps, start, stop) for volts, amps in supplies)
    return power * ui * 1e12


def power_mw(time, volts, amps, start, stop):
    """Mean power in mW of one (volts, amps into the supply's + node) pair between start and stop."""
    return mean_power(time, volts, amps, start, stop) * 1e3


def mean_power(time, volts, amps, start, stop):
    if not stop > start:
        raise MeasureError("empty energy span")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("energy span outside the waveform")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = -np.interp(grid, time, volts) * np.interp(grid, time, amps)
    return np.trapezoid(power, grid) / (stop - start)


# SUPPLY DROOP
def droop_depths_mv(time, supply, level, steps, window):
    """Depth in mV below level of supply's lowest point within window after each step time."""
    if not len(steps):
        raise MeasureError("no supply steps to measure")
    depths = []
    for step in steps:
        if step < time[0] or step + window > time[-1]:
            raise MeasureError(f"supply step at {step:g} s lies outside the waveform")
        inside = (time >= step) & (time <= step + window)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no samples after the supply step at {step:g} s")
        depths.append((level - supply[inside].min()) * 1e3)
    return np.array(depths)


# SAMPLER TIMING
def setup_hold_ps(time, data, clock, level, start, stop):
    """Least setup and least hold in ps of data about the rising clock edges between start and stop.

    Setup runs from the last crossing of level by data before an edge to the edge, hold from the edge
    to the next crossing. An edge with no data crossing on one side adds nothing to that side.
    """
    edges = crossings(time, clock, level, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if not len(edges):
        raise MeasureError("no rising clock edge in the span")
    changes = np.sort(np.r_[crossings(time, data, level, True), crossings(time, data, level, False)])
    if not len(changes):
        raise MeasureError("the data never cross the level")
    place = np.searchsorted(changes, edges)
    before = place > 0
    after = place < len(changes)
    if not before.any() or not after.any():
        raise MeasureError("no data crossing on one side of the clock edges")
    setup = edges[before] - changes[place[before] - 1]
    hold = changes[place[after]] - edges[after]
    return setup.min() * 1e12, hold.min() * 1e12


# PAD OFFSET
def symbol_history(levels, indices, memory):
    """Rows of the sent level at each index and the memory - 1 levels before it, zero before the pattern."""
    indices = np.asarray(indices)
    if not len(indices) or indices.min() < 0 or indices.max() >= len(levels):
        raise MeasureError("bit index outside the sent pattern")
    padded = np.concatenate([np.zeros(memory), np.asarray(levels, dtype=float)])
    indices = indices + memory
    return np.column_stack([padded[indices - k] for k in range(memory)])


def pad_mean_mv(time, pad, bit_centres, history, ui):
    """Mean of the pad differential over the given bits, in mV, with the data's own part removed.

    Each bit's mean is fitted, by least squares, to a constant plus a weight on each of the sent
    levels in its row of history. The constant is returned, so the imbalance of a window that is
    not a whole PRBS period, carried by the channel's long tail, reads as no offset.
    """
    bit_centres = np.asarray(bit_centres, dtype=float)
    history = np.asarray(history, dtype=float)
    if history.ndim != 2 or len(bit_centres) != len(history) or len(bit_centres) < 2 * history.shape[1] + 8:
        raise MeasureError("too few bits for the pad mean")
    if bit_centres[0] - ui / 2 < time[0] or bit_centres[-1] + ui / 2 > time[-1]:
        raise MeasureError("pad bits outside the waveform")
    means = np.empty(len(bit_centres))
    for k, centre in enumerate(bit_centres):
        grid = np.linspace(centre - ui / 2, centre + ui / 2, 33)
        means[k] = np.mean(np.interp(grid, time, pad))
    basis = np.column_stack([np.ones(len(means)), history])
    solution, *_ = np.linalg.lstsq(basis, means, rcond=None)
    return solution[0] * 1e3


def pad_delay(time, pad, levels, start, ui, longest=8e-9, step=1e-12):
    """Delay from the launch of the sent levels to the pad, by the best match of the pad to the pattern."""
    levels = np.asarray(levels, dtype=float)
    lags = np.arange(0.0, longest, step)
    centres = start + (np.arange(len(levels)) + 0.5) * ui
    usable = centres + lags[-1] < time[-1]
    if np.count_nonzero(usable) < 32:
        raise MeasureError("too few bits inside the waveform to find the pad delay")
    scores = np.array([np.dot(np.interp(centres[usable] + lag, time, pad), levels[usable]) for lag in lags])
    # A flat-topped bit scores the same over its top, so the middle of the best scores is taken.
    best = np.nonzero(scores >= scores.max() - 1e-3 * abs(scores.max()))[0]
    if best[0] == 0 or best[-1] == len(lags) - 1 or scores.max() <= 0:
        raise MeasureError("pad delay at the end of its search")
    return float(np.mean(lags[best]))


# SAMPLING MARGIN
def tg_closes(time, even_close, odd_close, vdd, origin, ui, bits, even_first=True):
    """TG close instants (each half's PMOS gate rising through vdd/2) of the given bits, and each close's half.

    Bit n is taken by the close nearest its nominal sampling instant origin + n UI. Every bit must have
    exactly one close, and even bits an even close (odd bits when even_first is False).
    """
    bits = np.asarray(bits, dtype=int)
    if not len(bits) or np.any(np.diff(bits) != 1):
        raise MeasureError("the bits must be a run of consecutive indices")
    instants, halves = [], []
    for half, wave in enumerate([even_close, odd_close]):
        found = crossings(time, wave, vdd / 2)
        instants.append(found)
        halves.append(np.full(len(found), half))
    instants = np.concatenate(instants)
    halves = np.concatenate(halves)
    inside = (instants > origin + (bits[0] - 0.5) * ui) & (instants < origin + (bits[-1] + 0.5) * ui)
    order = np.argsort(instants[inside])
    instants, halves = instants[inside][order], halves[inside][order]
    index = np.rint((instants - origin) / ui).astype(int)
    if not np.array_equal(index, bits):
        raise MeasureError(f"{len(instants)} TG closes for {len(bits)} bits, or a bit with two closes")
    if np.any((index + (0 if even_first else 1)) % 2 != halves):
        raise MeasureError("a TG close takes a bit of the other half, so the clock phase is off by a UI")
    return instants, halves


def margin_error_pct(model_mv, transistor_mv):
    """Model against transistors on sampling margin, in percent of the transistors' margin."""
    if not (math.isfinite(model_mv) and math.isfinite(transistor_mv)):
        raise MeasureError("sampling margin that is not a number")
    if transistor_mv <= 0:
        raise MeasureError(f"transistor sampling margin {transistor_mv:.1f} mV is not positive, so the lane "
                           "decided a bit wrong and the margins cannot be compared")
    return 100 * abs(model_mv - transistor_mv) / transistor_mv


def sampling_margin_mv(time, slicer, instants, symbols, thresholds):
    """Least signed distance, in mV, of the slicer input from the selected threshold at its sampling instants."""
    instants = np.asarray(instants, dtype=float)
    if not len(instants) or len(instants) != len(symbols) or len(instants) != len(thresholds):
        raise MeasureError("sampling instants, symbols and thresholds differ in count")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("sampling instant outside the waveform")
    sampled = np.interp(instants, time, slicer)
    return float(np.min(np.asarray(symbols) * (sampled - np.asarray(thresholds)))) * 1e3


# EYE
def fold(time, value, period, origin):
    """Traces of value folded onto one period starting at origin."""
    phase = (time - origin) % period
    index = np.floor((time - origin) / period).astype(int)
    breaks = np.nonzero(np.diff(index))[0] + 1
    return [(phase[a:b], value[a:b]) for a, b in zip(np.r_[0, breaks], np.r_[breaks, len(time)]) if b - a > 1]


def plot_eye(path, traces, period, title, step=2e-12, bins=160):
    """Eye diagram as a density of the folded traces, which keeps the PNG small however many traces there are."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = np.arange(0, period, step)
    times, values = [], []
    for phase, value in traces:
        inside = (grid >= phase[0]) & (grid <= phase[-1])
        times.append(grid[inside])
        values.append(np.interp(grid[inside], phase, value))
    times = np.concatenate(times) * 1e12
    values = np.concatenate(values) * 1e3
    if not len(values):
        raise MeasureError("no trace to plot")
    counts, _, edges = np.histogram2d(times, values, bins=[len(grid), bins],
                                      range=[[0, period * 1e12], [values.min(), values.max()]])

    figure, axes = plt.subplots(figsize=(4.8, 3.0), dpi=90)
    axes.imshow(np.log1p(counts.T), origin="lower", aspect="auto", cmap="Blues", interpolation="nearest",
                extent=[0, period * 1e12, edges[0], edges[-1]])
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
