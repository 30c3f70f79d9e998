import copy
import json
import os
import sys
import time
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import cocotb  # noqa: E402
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer  # noqa: E402

from loop import (CALFORCE, CONFIG, CTRL, ERRORS_E, ERRORS_O, EYE, H1, PH, PH_RESULT, PH_START, PHASE,  # noqa: E402
                  RAMP_STEPS, RESET_CODES, RESULT_E, SEARCH_E, SEARCH_O, SHIFT, STATUS, TIMEOUT_CAL, TIMEOUT_LOCK,
                  TIMEOUT_PHASE, TIMEOUT_SEARCH, TRIM, Loop, apb, now_us, ph_distance, read_codes, reset, train)
from model.channel import UI  # noqa: E402
from model.frontend import PHASE_CODES, SLICERS, TRIM_ZERO, FrontEnd  # noqa: E402
from model.words import TURN_BITS, Link, largest_shift, margins_mv, window_codes  # noqa: E402

CORNERS = ("tt_27C_1v80", "ss_100C_1v71", "ss_m40C_1v71", "ff_m40C_1v89")
CASES_DIR = Path(os.environ.get("LOGIC_RECORDS") or ROOT / "tests" / "cases")
DESIGNED_US = 40.0
CAUSE_FLAGGED, CAUSE_LOCK_TIMEOUT, CAUSE_PHASE_TIMEOUT = 1, 3, 9
CENTRE_CODES = 2             # trained phase from the record's eye centre
EYE_SCAN_CORNER = "ss_m40C_1v71"
UI_CODES = PHASE_CODES // 2

# Cases that fail today and stay in the bench. Their checks are run and printed, and are not
# counted in logic.failures; each has its reason.
LISTED_MISSES = {}


class Case:
    def __init__(self, name):
        self.name = name
        self.checks = []
        self.notes = {}

    def check(self, what, ok, detail=""):
        self.checks.append({"check": what, "ok": bool(ok), "detail": str(detail)})


def record(corner):
    return json.loads((CASES_DIR / f"frontend_{corner}.json").read_text())


def front_end(corner, change=None):
    data = copy.deepcopy(record(corner))
    if change:
        change(data)
    return FrontEnd.from_dict(data)


def every_cursors(data):
    """The cursor lists of a record, at its own centre and at every phase code, each with the index of
    its largest cursor, which stands for the symbol sampled there."""
    for half in ("even", "odd"):
        for cursors in [data["cursors_mv"][half]] + data["code_cursors_mv"][half]:
            yield cursors, max(range(len(cursors)), key=lambda index: abs(cursors[index]))


def turned(codes):
    """Change that moves a record's phase table up by a number of codes. A code that wraps below 0
    samples one clock period earlier, where each cursor is the one two places before."""
    def change(data):
        for half in ("even", "odd"):
            table = data["code_cursors_mv"][half]
            instants = data["code_sample_ps"][half]
            period_ps = 2 * UI * 1e12
            new_table, new_instants = [], []
            for code in range(PHASE_CODES):
                old = code - codes
                if old >= 0:
                    new_table.append(list(table[old]))
                    new_instants.append(instants[old])
                else:
                    cursors = table[old + PHASE_CODES]
                    new_table.append([0.0] * TURN_BITS + list(cursors[:-TURN_BITS]))
                    new_instants.append(instants[old + PHASE_CODES] - period_ps)
            data["code_cursors_mv"][half] = new_table
            data["code_sample_ps"][half] = new_instants
        data["centre_code"] = (data["centre_code"] + codes) % PHASE_CODES
    return change


def centre_distance(code, centre):
    """Codes from the eye centre, which repeats every UI with the halves swapped."""
    return min(ph_distance(code, centre), ph_distance(code, (centre + UI_CODES) % PHASE_CODES))


def check_centre(case, front, outcome):
    distance = centre_distance(outcome["ph"], front.centre_code)
    case.check(f"trained phase within {CENTRE_CODES} codes of the model's eye centre", distance <= CENTRE_CODES,
               f"code {outcome['ph']}, centre {front.centre_code} (or {(front.centre_code + UI_CODES) % PHASE_CODES})"
               + (f", edges {outcome['ph_edges']}, range {outcome['ph_range']}" if "ph_edges" in outcome else ""))


def ideal_trim(front, slicer, extra):
    part = front.slicers[slicer]
    return TRIM_ZERO - (part.cal_offset_mv + extra.get(slicer, 0.0)) / part.trim_step_mv


def check_trims(case, front, outcome, extra=None, slicers=SLICERS):
    extra = extra or {}
    for slicer in slicers:
        ideal = ideal_trim(front, slicer, extra)
        code = outcome["trim_" + slicer]
        case.check(f"trim_{slicer} within one step", abs(code - ideal) <= 1.0, f"code {code}, ideal {ideal:.2f}")


def check_nearest(case, front, outcome, extra=None):
    extra = extra or {}
    worst = max(abs(outcome["trim_" + slicer] - ideal_trim(front, slicer, extra)) for slicer in SLICERS)
    case.check("every trim is the code nearest its ideal (within 0.6 step)", worst <= 0.6, f"worst {worst:.2f} step")


def window_centre(front, half, outcome, extra=None):
    """Centre of the model's error-free codes at the half's final shift, or below it if none there,
    at the phase code of the h1 search."""
    if outcome["search_ph"] is None:
        return None, None, []
    codes = {name: outcome[name] for name in RESET_CODES}
    codes["ph"] = outcome["search_ph"]
    shift = outcome["shift_" + half[0]]
    while shift >= 64:
        codes["shift"] = shift
        found = window_codes(front, half, codes, extra)
        if found:
            return (found[0] + found[-1]) / 2.0, shift, found
        shift -= 1
    return None, shift, []


def check_h1(case, front, outcome, extra=None):
    for half in ("even", "odd"):
        centre, shift, found = window_centre(front, half, outcome, extra)
        code = outcome["h1_" + half[0]]
        ok = centre is not None and abs(code - centre) <= 1.0
        case.check(f"h1_{half[0]} within one step of the model's window centre", ok,
                   f"code {code}, window {found} at shift {shift} and phase {outcome['search_ph']}, "
                   f"logic range {outcome['range_' + half[0]]}")


async def quiet_errors(dut, words=64):
    """Errors counted on the trained codes over a number of words."""
    await apb(dut, CTRL, 0x2)
    for _ in range(words):
        await RisingEdge(dut.clk_94)
    even, _ = await apb(dut, ERRORS_E)
    odd, _ = await apb(dut, ERRORS_O)
    return even, odd


def pinned_watcher(dut, seen):
    """Collects, for each slicer under calibration, what both halves delivered while it was counted."""
    def watch(codes, word):
        if not codes["cal"] or int(dut.u_dut.u_offset_cal.state.value) != 3:
            return
        slicer = int(dut.u_dut.u_offset_cal.slicer.value)
        tested = 1 if slicer >= 2 else 0
        pinned = 1 - tested
        letter = "eo"[pinned]
        entry = seen.setdefault(slicer, {"words": 0, "both_pinned_or_none": 0, "pinned_wrong": 0, "tested": set()})
        entry["words"] += 1
        if codes["force_en_e"] + codes["force_en_o"] != 1 or not codes["force_en_" + letter]:
            entry["both_pinned_or_none"] += 1
        value = codes["force_val_" + letter]
        for k in range(8):
            if (word >> (2 * k + pinned)) & 1 != value:
                entry["pinned_wrong"] += 1
            entry["tested"].add((word >> (2 * k + tested)) & 1)
    return watch


async def other_half_errors(dut, counts):
    """Odd-half errors counted while the even half is searched the first time."""
    seq = dut.u_dut.u_train_seq
    while True:
        await RisingEdge(dut.clk_94)
        await ReadOnly()
        if int(seq.state.value) == 4 and not int(seq.second_pass.value):
            counts["odd"] += int(dut.u_dut.errors_odd.value)
            counts["words"] += 1


# CASES
async def ordinary(dut, loop, corner, cases):
    case = Case(f"ordinary training at {corner}")
    front = front_end(corner)
    seen = {}
    counts = {"odd": 0, "words": 0}
    if corner == "tt_27C_1v80":
        loop.watchers = [pinned_watcher(dut, seen)]
    monitor = cocotb.start_soon(other_half_errors(dut, counts)) if corner.startswith("ff") else None
    outcome = await train(dut, loop, Link(front, 11))
    loop.watchers = []
    if monitor is not None:
        monitor.cancel()
    case.check("train_done and not train_fail", outcome["train_done"] and not outcome["train_fail"],
               f"cause {outcome['cause']}")
    check_trims(case, front, outcome)
    check_nearest(case, front, outcome)
    check_h1(case, front, outcome)
    check_centre(case, front, outcome)
    even, odd = await quiet_errors(dut)
    case.check("no errors over 64 words on the trained codes", even == 0 and odd == 0, f"even {even}, odd {odd}")
    case.check(f"training within {DESIGNED_US:g} us", outcome["training_us"] <= DESIGNED_US,
               f"{outcome['training_us']:.2f} us")
    if monitor is not None:
        case.check("odd half errs during the first even search", counts["odd"] > 0,
                   f"{counts['odd']} odd errors over {counts['words']} words")
    case.notes = {"training_us": outcome["training_us"], "outcome": outcome}
    cases.append(case)

    if corner == "tt_27C_1v80":
        pinned = Case("exactly one half pinned while a slicer is calibrated")
        for slicer, name in enumerate(SLICERS):
            entry = seen.get(slicer)
            if entry is None:
                pinned.check(f"{name} calibrated", False, "no counted words")
                continue
            pinned.check(f"{name}: only the other half pinned", entry["both_pinned_or_none"] == 0,
                         f"{entry['both_pinned_or_none']} of {entry['words']} words")
            pinned.check(f"{name}: pinned half delivers force_val", entry["pinned_wrong"] == 0,
                         f"{entry['pinned_wrong']} wrong bits")
            pinned.check(f"{name}: tested half toggles", entry["tested"] == {0, 1}, f"values {sorted(entry['tested'])}")
        cases.append(pinned)

        sending = Case("far end sending through calibration")
        sending.check("training done", outcome["train_done"] and not outcome["train_fail"])
        check_trims(sending, front, outcome)
        cal_words = [t for t, codes in loop.trace if codes["cal"]]
        active = [word for word in loop.link.sent[:200] if word not in (0, 0xFFFF)]
        sending.check("far end sent PRBS7 while cal was high", len(cal_words) > 0 and len(active) > 100,
                      f"{len(active)} of the first 200 words")
        cases.append(sending)

    if corner == EYE_SCAN_CORNER:
        await eye_scan(dut, loop, front, outcome, cases)
    return outcome


async def eye_scan(dut, loop, front, outcome, cases):
    case = Case(f"eye scan at {front.corner} against the model's eye")
    trained = read_codes(dut)
    began = now_us()
    await apb(dut, CTRL, 0x4)
    status, _ = await apb(dut, STATUS)
    case.check("STATUS shows the eye scan running", status & 1 and (status >> 12) & 0xF == 9, f"{status:08x}")
    await First(RisingEdge(dut.u_dut.scan_done), Timer(80, "us"))
    scan_us = now_us() - began
    await FallingEdge(dut.clk_94)
    status, _ = await apb(dut, STATUS)
    case.check("scan done, training still done", (status >> 16) & 1 and status & 0b111 == 0b010, f"{status:08x}")
    values = []
    for address in EYE:
        word, _ = await apb(dut, address)
        values += [(word >> (8 * k)) & 0x7F for k in range(4)]
    after = read_codes(dut)
    case.check("phase, shift, trims and h1 back at the trained codes", after == trained,
               {name: (trained[name], after[name]) for name in trained if trained[name] != after[name]})
    even, odd = await quiet_errors(dut)
    case.check("no errors over 64 words after the scan", even == 0 and odd == 0, f"even {even}, odd {odd}")

    points = [(trained["ph"] + 4 * (k - 8)) % PHASE_CODES for k in range(16)]
    model = [largest_shift(front, dict(trained, ph=code), aligned=trained["ph"]) for code in points]

    def steps(value):
        return value - 64 if value else -1
    worst = max(abs(steps(got) - steps(want)) for got, want in zip(values, model))
    case.check("every point within one shift step of the model's largest error-free shift", worst <= 1,
               f"logic {values}, model {model}")
    case.check("the point at the trained code is error-free at zero shift", values[8] >= 64, values[8])
    case.notes = {"scan_us": scan_us, "eye_scan": {"codes": points, "logic": values, "model": model,
                                                   "trained": trained, "corner": front.corner}}
    plot = os.environ.get("LOGIC_EYE_PLOT")
    if plot:
        plot_eye_scan(plot, front, trained, points, values)
        case.notes["plot"] = plot
    cases.append(case)


def plot_eye_scan(path, front, trained, points, values):
    """The logic's scan against the model's opening above the thresholds at every code of the same UI."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    step_ps = 1e12 * 2 / 3e9 / PHASE_CODES
    step_mv = front.shift_step_mv
    offsets = range(-UI_CODES // 2, UI_CODES // 2 + 1)
    model = [margins_mv(front, dict(trained, ph=(trained["ph"] + offset) % PHASE_CODES), aligned=trained["ph"])[0]
             for offset in offsets]
    scanned = [(k - 8) * 4 for k in range(16)]
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot([offset * step_ps for offset in offsets], model, linewidth=1.0,
              label="model: least one above its threshold")
    open_points = [(offset * step_ps, (value - 64) * step_mv) for offset, value in zip(scanned, values) if value]
    closed = [offset * step_ps for offset, value in zip(scanned, values) if not value]
    if open_points:
        axes.plot(*zip(*open_points), "o", markersize=4, label="RTL scan: largest error-free shift")
    if closed:
        axes.plot(closed, [0.0] * len(closed), "x", markersize=5, color="tab:red",
                  label="RTL scan: errors at zero shift")
    axes.axhline(0.0, color="black", linewidth=0.6)
    axes.set_ylim(bottom=min(-20.0, min(model) - 5.0))
    axes.set_xlabel(f"phase from the trained code {trained['ph']} (ps, {step_ps:.2f} ps a code)")
    axes.set_ylabel("mV at the slicer input")
    axes.set_title(f"eye scan at {front.corner}, h1 codes {trained['h1_e']} and {trained['h1_o']}", fontsize=9)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


async def beyond_trim(dut, loop, cases):
    case = Case("slicer offset beyond the trim range")
    front = front_end("tt_27C_1v80")
    part = front.slicers["ea"]
    beyond = 24 * part.trim_step_mv - part.cal_offset_mv
    outcome = await train(dut, loop, Link(front, 12, extra_offset_mv={"ea": beyond}))
    case.check("train_fail", outcome["train_fail"] and not outcome["train_done"])
    case.check("cause is a flagged slicer", outcome["cause"] == CAUSE_FLAGGED, f"cause {outcome['cause']}")
    case.check("only ea flagged", outcome["flags"] == 0b0001, f"flags {outcome['flags']:04b}")
    check_trims(case, front, outcome, slicers=("eb", "oa", "ob"))
    cases.append(case)


async def known_offsets(dut, loop, cases):
    case = Case("known offsets +20 mV even A and -20 mV odd B")
    front = front_end("tt_27C_1v80")
    extra = {"ea": 20.0, "ob": -20.0}
    outcome = await train(dut, loop, Link(front, 13, extra_offset_mv=extra))
    case.check("train_done", outcome["train_done"] and not outcome["train_fail"], f"cause {outcome['cause']}")
    check_trims(case, front, outcome, extra)
    check_nearest(case, front, outcome, extra)
    cases.append(case)


async def open_eye(dut, loop, cases, h1_mv, seed):
    case = Case(f"open eye with h1 = {h1_mv:g} mV")

    def set_h1(data):
        for cursors, largest in every_cursors(data):
            cursors[largest + 1] = h1_mv
    front = front_end("tt_27C_1v80", set_h1)
    outcome = await train(dut, loop, Link(front, seed))
    case.notes["outcome"] = outcome
    case.check("train_done", outcome["train_done"] and not outcome["train_fail"], f"cause {outcome['cause']}")
    check_h1(case, front, outcome)
    cases.append(case)


async def far_end_late(dut, loop, cases):
    case = Case("far end starting late")
    front = front_end("tt_27C_1v80")
    start_word = 2400
    locked_at = []

    async def watch_lock():
        await RisingEdge(dut.u_dut.locked)
        locked_at.append(now_us())
    monitor = cocotb.start_soon(watch_lock())
    outcome = await train(dut, loop, Link(front, 14, start_word=start_word))
    monitor.cancel()
    start_us = outcome["released_us"] + start_word * 16 / 3000.0
    case.check("train_done", outcome["train_done"] and not outcome["train_fail"], f"cause {outcome['cause']}")
    case.check("lock only after the far end starts", locked_at and locked_at[0] > start_us,
               f"lock at {locked_at[0] if locked_at else None} us, start at {start_us:.2f} us")
    check_h1(case, front, outcome)
    cases.append(case)


async def silent(dut, loop, cases, title, residual_signs, seed):
    case = Case(title)

    def residual(data):
        if residual_signs is None:
            return
        data["noise_mv_rms"] = 0.3
        for name, sign in zip(SLICERS, residual_signs):
            part = data["slicers"][name]
            part["offset_mv"] = part["cal_offset_mv"] + sign * 2 * part["trim_step_mv"]
    front = front_end("tt_27C_1v80", residual)
    locked = []

    async def watch_lock():
        await RisingEdge(dut.u_dut.locked)
        locked.append(now_us())
    monitor = cocotb.start_soon(watch_lock())
    outcome = await train(dut, loop, Link(front, seed, silent=True))
    monitor.cancel()
    case.check("train_fail", outcome["train_fail"] and not outcome["train_done"])
    case.check("cause is the lock time-out", outcome["cause"] == CAUSE_LOCK_TIMEOUT, f"cause {outcome['cause']}")
    case.check("checker never locked", not locked, f"locked at {locked}")
    words = loop.link.sent
    case.check("line silent throughout", not any(words))
    case.notes = {"training_us": outcome["training_us"]}
    cases.append(case)


async def timeouts(dut, loop, cases):
    case = Case("phase time-outs")
    front = front_end("tt_27C_1v80")
    limits = ((TIMEOUT_CAL, 100, 2, "calibration"), (TIMEOUT_PHASE, 40, CAUSE_PHASE_TIMEOUT, "phase step"),
              (TIMEOUT_SEARCH, 60, 4, "search"))
    for address, limit, cause, title in limits:
        loop.link = Link(front, 23)
        await reset(dut)
        for _ in range(4):
            await RisingEdge(dut.clk_94)
        await apb(dut, address, limit)
        await First(RisingEdge(dut.train_done), RisingEdge(dut.train_fail), Timer(80, "us"))
        await FallingEdge(dut.clk_94)
        status, _ = await apb(dut, STATUS)
        codes = read_codes(dut)
        case.check(f"{title} time-out of {limit} words fails with cause {cause}",
                   int(dut.train_fail.value) == 1 and (status >> 4) & 0xF == cause, f"status {status:08x}")
        case.check(f"cal, force and shift released after the {title} time-out",
                   codes["cal"] == 0 and codes["force_en_e"] == 0 and codes["force_en_o"] == 0
                   and codes["shift"] == 64, codes)
    cases.append(case)


async def tall_eye(dut, loop, cases):
    case = Case("eye taller than the shift range")

    def tall(data):
        for cursors, largest in every_cursors(data):
            others = sum(abs(value) for value in cursors) - abs(cursors[largest])
            cursors[largest] = 63 * data["shift_step_mv"] + 60.0 + others
    front = front_end("tt_27C_1v80", tall)
    outcome = await train(dut, loop, Link(front, 24))
    case.notes["outcome"] = outcome
    case.check("train_fail", outcome["train_fail"] and not outcome["train_done"])
    case.check("cause is an error-free even code at the largest shift", outcome["cause"] == 7,
               f"cause {outcome['cause']}, even shift {outcome['shift_e']}")
    case.check("shift back at 64", outcome["shift"] == 64, outcome["shift"])
    cases.append(case)


async def registers(dut, loop, cases):
    case = Case("register reads, writes and overrides")
    front = front_end("tt_27C_1v80")
    loop.link = Link(front, 15)
    await reset(dut)
    for _ in range(20):
        await RisingEdge(dut.clk_94)

    settle, error = await apb(dut, CONFIG)
    case.check("CONFIG resets to settle 6", settle == 6 and not error, f"{settle}, pslverr {error}")
    values = []
    for address in (TIMEOUT_CAL, TIMEOUT_LOCK, TIMEOUT_SEARCH, TIMEOUT_PHASE, PH_START):
        values.append((await apb(dut, address))[0])
    case.check("time-outs reset to 2000, 1024, 2000, 1024 and the start code to 0",
               values == [2000, 1024, 2000, 1024, 0], values)
    _, error = await apb(dut, TIMEOUT_SEARCH, 2100)
    value, _ = await apb(dut, TIMEOUT_SEARCH)
    case.check("TIMEOUT_SEARCH written and read back", value == 2100 and not error, value)
    await apb(dut, TIMEOUT_SEARCH, 2000)
    status, _ = await apb(dut, STATUS)
    case.check("STATUS busy while training", status & 1 and (status >> 12) & 0xF == 1, f"{status:08x}")
    _, error = await apb(dut, TRIM, 0x01010101)
    codes = read_codes(dut)
    case.check("TRIM write while busy refused with pslverr",
               error == 1 and not all(codes["trim_" + name] == 1 for name in SLICERS), f"pslverr {error}")
    _, error = await apb(dut, PH, 77)
    case.check("PH write while busy refused with pslverr", error == 1 and read_codes(dut)["ph"] != 77,
               f"pslverr {error}")
    _, error = await apb(dut, STATUS, 0)
    case.check("STATUS write refused with pslverr", error == 1)
    _, error = await apb(dut, PH_RESULT, 0)
    case.check("PH_RESULT write refused with pslverr", error == 1)
    read, error = await apb(dut, 0x60)
    case.check("unmapped address gives pslverr and zero", error == 1 and read == 0, f"{read:08x}")
    _, error = await apb(dut, 0x11)
    case.check("unaligned address gives pslverr", error == 1)
    ready = int(dut.pready.value)
    case.check("pready high", ready == 1)

    await First(RisingEdge(dut.train_done), RisingEdge(dut.train_fail), Timer(80, "us"))
    await FallingEdge(dut.clk_94)
    trained = read_codes(dut)
    status, _ = await apb(dut, STATUS)
    case.check("STATUS done, locked, phase 6", status & 0b1111 == 0b1010 and (status >> 12) & 0xF == 6,
               f"{status:08x}")
    result, _ = await apb(dut, RESULT_E)
    internal = (int(dut.u_dut.range_high_e.value) << 16 | int(dut.u_dut.range_low_e.value) << 8
                | int(dut.u_dut.final_shift_e.value))
    case.check("RESULT_E reads the final shift and range", result == internal and (result & 0x7F) > 64,
               f"{result:08x}")
    trims, _ = await apb(dut, TRIM)
    expected = trained["trim_ob"] << 24 | trained["trim_oa"] << 16 | trained["trim_eb"] << 8 | trained["trim_ea"]
    case.check("TRIM reads the trained codes", trims == expected, f"{trims:08x} against {expected:08x}")
    code, _ = await apb(dut, PH)
    case.check("PH reads the trained phase code", code == trained["ph"], f"{code} against {trained['ph']}")
    edges, _ = await apb(dut, PH_RESULT)
    seq = dut.u_dut
    internal = int(seq.edge_width.value) << 16 | int(seq.edge_high.value) << 8 | int(seq.edge_low.value)
    low, high, width = edges & 0x7F, (edges >> 8) & 0x7F, (edges >> 16) & 0x7F
    case.check("PH_RESULT reads both edges and the range, with the trained code at its centre",
               edges == internal and width == (high - low) % PHASE_CODES + 1
               and ph_distance((low + (width - 1) // 2) % PHASE_CODES, trained["ph"]) <= 1,
               f"{edges:08x}, code {trained['ph']}")

    even, odd = await quiet_errors(dut)
    case.check("error counters read zero on the trained codes", even == 0 and odd == 0, f"{even}, {odd}")
    await apb(dut, SHIFT, 127)
    for _ in range(32):
        await RisingEdge(dut.clk_94)
    even, odd = await apb(dut, ERRORS_E), await apb(dut, ERRORS_O)
    case.check("both error counters count with the shift overridden to 127", even[0] > 0 and odd[0] > 0,
               f"{even[0]}, {odd[0]}")
    await apb(dut, H1, 7 << 8 | 31)
    codes = read_codes(dut)
    case.check("H1 override drives h1_e and h1_o", (codes["h1_e"], codes["h1_o"]) == (31, 7), codes)
    await apb(dut, TRIM, 0x1F000A05)
    await apb(dut, SHIFT, 100)
    await apb(dut, CALFORCE, 0b01011)
    codes = read_codes(dut)
    case.check("TRIM, SHIFT and CALFORCE overrides drive the outputs",
               (codes["trim_ea"], codes["trim_eb"], codes["trim_oa"], codes["trim_ob"], codes["shift"],
                codes["cal"], codes["force_en_e"], codes["force_val_e"], codes["force_en_o"]) ==
               (5, 10, 0, 31, 100, 1, 1, 0, 1), codes)
    value, _ = await apb(dut, CALFORCE)
    case.check("CALFORCE reads back", value == 0b01011, value)

    for target in ((trained["ph"] + 21) % PHASE_CODES, (trained["ph"] + 21 + UI_CODES) % PHASE_CODES):
        before = read_codes(dut)["ph"]
        await apb(dut, PH, target)
        for _ in range(UI_CODES // RAMP_STEPS // 2 + 2):
            await RisingEdge(dut.clk_94)
        code, _ = await apb(dut, PH)
        case.check(f"PH override from {before} to {target} reaches the pins through the ramp",
                   read_codes(dut)["ph"] == target and code == target, f"pins {read_codes(dut)['ph']}, PH {code}")
    _, error = await apb(dut, PH_START, 0x55)
    value, _ = await apb(dut, PH_START)
    case.check("PH_START written and read back", value == 0x55 and not error, value)
    await apb(dut, PH_START, 0)

    await apb(dut, CTRL, 1)
    await First(RisingEdge(dut.train_done), RisingEdge(dut.train_fail), Timer(80, "us"))
    await FallingEdge(dut.clk_94)
    again = read_codes(dut)
    case.check("CTRL.START retrains", int(dut.train_done.value) == 1 and again["cal"] == 0
               and again["force_en_e"] == 0 and again["shift"] == 64, again)
    check_trims(case, front, again)
    cases.append(case)


async def wait_state(dut, states, limit_us=80.0, after_us=0.0):
    """Waits, after a delay, for the sequencer to be in one of the states; returns the state."""
    if after_us > 0:
        await Timer(after_us, "us")
    sequencer = dut.u_dut.u_train_seq
    state = None
    for _ in range(int(limit_us * 93.75)):
        await RisingEdge(dut.clk_94)
        await ReadOnly()
        state = int(sequencer.state.value) if sequencer.state.value.is_resolvable else None
        if state in states:
            break
    await Timer(1.3, "ns")
    return state


async def reset_mid_training(dut, loop, cases, title="reset in the middle of training", states=(SEARCH_E, SEARCH_O),
                             seed=16):
    case = Case(title)
    front = front_end("tt_27C_1v80")
    loop.link = Link(front, seed)
    await reset(dut)
    phase = await wait_state(dut, states, after_us=2.0)
    case.check(f"reset lands in state {' or '.join(map(str, states))}", phase in states, f"state {phase}")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    codes = read_codes(dut)
    case.check("codes return to their reset values at once", codes == RESET_CODES, codes)
    case.check("train_done and train_fail low in reset",
               int(dut.train_done.value) == 0 and int(dut.train_fail.value) == 0)
    for _ in range(3):
        await RisingEdge(dut.clk_94)
    await Timer(1, "ns")
    dut.rst_n.value = 1
    released = now_us()
    await First(RisingEdge(dut.train_done), RisingEdge(dut.train_fail), Timer(80, "us"))
    outcome = dict(read_codes(dut), train_done=int(dut.train_done.value))
    case.check("training completes after the reset", outcome["train_done"] == 1,
               f"{now_us() - released:.2f} us after release")
    check_trims(case, front, outcome)
    check_centre(case, front, outcome)
    cases.append(case)


async def phase_start(dut, loop, cases, title, start_codes, change=None, seed=25):
    """Training from given start codes: every coarse trial, the edges and the centre."""
    case = Case(title)
    front = front_end("tt_27C_1v80", change)
    for number, start in enumerate(start_codes):
        outcome = await train(dut, loop, Link(front, seed + number), start_code=start)
        label = f"start {start}"
        case.check(f"{label}: train_done", outcome["train_done"] and not outcome["train_fail"],
                   f"cause {outcome['cause']}")
        coarse = outcome["coarse_codes"]
        case.check(f"{label}: coarse trials 16 codes apart from the start code",
                   coarse and coarse[0] == start
                   and all((b - a) % PHASE_CODES == 16 for a, b in zip(coarse, coarse[1:])), coarse)
        check_centre(case, front, outcome)
        case.notes.setdefault("outcomes", []).append({"start": start, "coarse": coarse, "ph": outcome["ph"],
                                                      "edges": outcome["ph_edges"], "us": outcome["training_us"]})
        case.notes["outcome"] = outcome
    cases.append(case)
    return case


async def quadrant_starts(dut, loop, cases):
    """A start in each quadrant of the code, the one in the crossing's quadrant at the crossing itself."""
    centre = front_end("tt_27C_1v80").centre_code
    crossing = (centre + UI_CODES // 2) % PHASE_CODES
    starts = [crossing if quadrant == crossing // 32 else 32 * quadrant + 8 for quadrant in range(4)]
    case = await phase_start(dut, loop, cases, "start in each quadrant of the phase code, one at the data crossing",
                             starts, seed=30)
    coarse = case.notes["outcomes"][crossing // 32]["coarse"]
    case.check(f"from the crossing at {crossing} the first trial does not lock and the next one does",
               len(coarse) == 2, coarse)


async def wrapped_edges(dut, loop, cases):
    front = front_end("tt_27C_1v80")
    move = (124 - front.centre_code) % PHASE_CODES
    case = await phase_start(dut, loop, cases, "edge search across code 127 to 0", [124], change=turned(move), seed=27)
    outcome = case.notes["outcome"]
    low, high = outcome["ph_edges"]
    case.check("the error-free range runs across code 127 to 0", low > high and outcome["ph_range"] > 1,
               f"edges {low} and {high}, range {outcome['ph_range']}")


async def far_end_stops(dut, loop, cases):
    case = Case("far end stopping during the phase step")
    front = front_end("tt_27C_1v80")
    link = Link(front, 28)

    async def stop_in_phase_step(dut):
        await wait_state(dut, (PHASE,))
        for _ in range(40):
            await RisingEdge(dut.clk_94)
        link.stop(link.words + 1)
        case.notes["stopped_us"] = now_us()
    stopper = cocotb.start_soon(stop_in_phase_step(dut))
    outcome = await train(dut, loop, link)
    stopper.cancel()
    case.check("far end stopped during the phase step", "stopped_us" in case.notes)
    case.check("train_fail with the phase step's time-out as cause",
               outcome["train_fail"] and not outcome["train_done"] and outcome["cause"] == CAUSE_PHASE_TIMEOUT,
               f"cause {outcome['cause']}")
    case.check("cal, force and shift released", outcome["cal"] == 0 and outcome["force_en_e"] == 0
               and outcome["force_en_o"] == 0 and outcome["shift"] == 64, outcome)
    case.check("h1 search never started", SEARCH_E not in outcome["states"], outcome["states"])
    if "stopped_us" in case.notes:
        case.notes["fail_after_stop_us"] = outcome["finished_us"] - case.notes["stopped_us"]
    cases.append(case)


@cocotb.test()
async def logic_bench(dut):
    loop = Loop(dut)
    cases = []
    runs = [("ordinary " + corner, lambda corner=corner: ordinary(dut, loop, corner, cases)) for corner in CORNERS]
    runs += [
        ("quadrants", lambda: quadrant_starts(dut, loop, cases)),
        ("wrap", lambda: wrapped_edges(dut, loop, cases)),
        ("far end stops", lambda: far_end_stops(dut, loop, cases)),
        ("reset phase", lambda: reset_mid_training(dut, loop, cases, "reset in the middle of the phase step",
                                                   (PHASE,), seed=29)),
        ("beyond trim", lambda: beyond_trim(dut, loop, cases)),
        ("known offsets", lambda: known_offsets(dut, loop, cases)),
        ("open eye 30", lambda: open_eye(dut, loop, cases, 30.0, 17)),
        ("open eye 0", lambda: open_eye(dut, loop, cases, 0.5, 18)),
        ("far end late", lambda: far_end_late(dut, loop, cases)),
        ("far end never", lambda: silent(dut, loop, cases, "far end never starting", None, 19)),
        ("silent mixed", lambda: silent(dut, loop, cases,
                                        "silent far end, residual offsets of both signs", (1, -1, -1, 1), 20)),
        ("silent zeros", lambda: silent(dut, loop, cases,
                                        "silent far end, positive residual offsets (all zeros)", (1, 1, 1, 1), 21)),
        ("silent ones", lambda: silent(dut, loop, cases,
                                       "silent far end, negative residual offsets (all ones)", (-1, -1, -1, -1), 22)),
        ("tall eye", lambda: tall_eye(dut, loop, cases)),
        ("time-outs", lambda: timeouts(dut, loop, cases)),
        ("registers", lambda: registers(dut, loop, cases)),
        ("reset", lambda: reset_mid_training(dut, loop, cases)),
    ]
    only = os.environ.get("LOGIC_CASES")
    for title, run in runs:
        if only and not any(word in title for word in only.split(",")):
            continue
        started = time.process_time()
        count = len(cases)
        loop.clear_moves()
        try:
            await run()
        except Exception:
            failed = Case(title)
            failed.check("case ran to its end", False, traceback.format_exc(limit=3).strip().splitlines()[-1])
            cases.append(failed)
        for case in cases[count:]:
            case.notes["cpu_s"] = time.process_time() - started
        if len(cases) > count:
            cases[count].check(f"no phase move over {RAMP_STEPS} steps in a clk_187 cycle",
                               loop.cycles > 0 and loop.largest_move <= RAMP_STEPS,
                               f"largest {loop.largest_move} over {loop.cycles} cycles, {loop.long_moves}")
        loop.link = None
        loop.watchers = []

    summary = [{"case": case.name, "checks": case.checks, "listed_miss": LISTED_MISSES.get(case.name),
                "notes": {key: value for key, value in case.notes.items() if key != "outcome"},
                "outcome": case.notes.get("outcome")} for case in cases]
    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(summary, indent=1) + "\n")
