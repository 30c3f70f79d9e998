import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

CODE_FIELDS = (("trim_ea", 5), ("trim_eb", 5), ("trim_oa", 5), ("trim_ob", 5), ("h1_e", 5), ("h1_o", 5),
               ("shift", 7), ("cal", 1), ("force_en_e", 1), ("force_val_e", 1), ("force_en_o", 1),
               ("force_val_o", 1), ("ph", 7))
CODES_WIDTH = sum(width for _, width in CODE_FIELDS)
RESET_CODES = {"trim_ea": 16, "trim_eb": 16, "trim_oa": 16, "trim_ob": 16, "h1_e": 0, "h1_o": 0, "shift": 64,
               "cal": 0, "force_en_e": 0, "force_val_e": 0, "force_en_o": 0, "force_val_o": 0, "ph": 0}
RAMP_STEPS = 2               # largest phase move a clk_187 cycle

CTRL, STATUS, TRAIN_TIME, CONFIG = 0x00, 0x04, 0x08, 0x0C
TRIM, H1, SHIFT, CALFORCE = 0x10, 0x14, 0x18, 0x1C
RESULT_E, RESULT_O, ERRORS_E, ERRORS_O = 0x20, 0x24, 0x28, 0x2C
TIMEOUT_CAL, TIMEOUT_LOCK, TIMEOUT_SEARCH, TIMEOUT_PHASE = 0x30, 0x34, 0x38, 0x3C
PH, PH_START, PH_RESULT = 0x40, 0x44, 0x48
EYE = (0x50, 0x54, 0x58, 0x5C)

# train_seq states
LOCK, SEARCH_E, SEARCH_O, PHASE = 3, 4, 5, 7


def unpack_codes(value):
    codes = {}
    position = CODES_WIDTH
    for name, width in CODE_FIELDS:
        position -= width
        codes[name] = (value >> position) & ((1 << width) - 1)
    return codes


def now_us():
    return cocotb.utils.get_sim_time("ns") / 1000.0


def ph_distance(old, new):
    """Phase steps between two codes the short way round."""
    step = (new - old) % 128
    return min(step, 128 - step)


class Loop:
    """Closes the loop: every clk_187 edge drives din from the words generator for the present codes."""

    def __init__(self, dut):
        self.dut = dut
        self.link = None
        self.trace = []
        self.tracing = False
        self.watchers = []
        self.last_codes = None
        self.clear_moves()
        cocotb.start_soon(self.drive())

    def clear_moves(self):
        self.cycles = 0
        self.largest_move = 0
        self.long_moves = []
        self.last_ph = None

    async def drive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_187)
            value = dut.codes.value
            codes = unpack_codes(int(value)) if value.is_resolvable else dict(RESET_CODES)
            self.count_move(codes["ph"])
            if self.tracing and codes != self.last_codes:
                self.trace.append((now_us(), codes))
            self.last_codes = codes
            word = self.link.next_word(codes) if self.link is not None else 0
            dut.din.value = word
            for watcher in self.watchers:
                watcher(codes, word)

    def count_move(self, ph):
        """Phase moves seen on clk_187 edges while rst_n is high; a reset sets the code at once."""
        if not int(self.dut.rst_n.value):
            self.last_ph = None
            return
        if self.last_ph is not None:
            move = ph_distance(self.last_ph, ph)
            self.largest_move = max(self.largest_move, move)
            if move > RAMP_STEPS and len(self.long_moves) < 5:
                self.long_moves.append((round(now_us(), 4), self.last_ph, ph))
        self.cycles += 1
        self.last_ph = ph


async def apb(dut, address, data=None):
    """One APB transfer; returns (prdata, pslverr)."""
    await FallingEdge(dut.clk_94)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.paddr.value = address
    dut.pwrite.value = 0 if data is None else 1
    dut.pwdata.value = 0 if data is None else data
    await FallingEdge(dut.clk_94)
    dut.penable.value = 1
    await ReadOnly()
    read, error = int(dut.prdata.value), int(dut.pslverr.value)
    await RisingEdge(dut.clk_94)
    await FallingEdge(dut.clk_94)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    return read, error


async def reset(dut, cycles=4):
    """Assert rst_n between clock edges and release it just after a clk_94 edge."""
    await Timer(1.3, "ns")
    dut.rst_n.value = 0
    for _ in range(cycles):
        await RisingEdge(dut.clk_94)
    await Timer(1, "ns")
    dut.rst_n.value = 1
    return now_us()


def read_codes(dut):
    return unpack_codes(int(dut.codes.value))


async def follow_states(dut, steps):
    """(time, state, phase target) at every change of the sequencer's state."""
    sequencer = dut.u_dut.u_train_seq
    last = None
    while True:
        await RisingEdge(dut.clk_94)
        await ReadOnly()
        if not sequencer.state.value.is_resolvable:
            continue
        now = (int(sequencer.state.value), int(sequencer.ph_target.value))
        if last is None or now[0] != last[0] or (now[0] == LOCK and now[1] != last[1]):
            steps.append((now_us(), *now))
        last = now


async def train(dut, loop, link, limit_us=80.0, start_code=None, before=None):
    """Reset, run training on one link, and return what the registers and outputs say.

    start_code is written to PH_START while the first calibration runs, and training is started
    again from it; before(dut) runs just after the reset is released.
    """
    loop.link = link
    loop.trace = []
    loop.tracing = True
    steps = []
    follower = cocotb.start_soon(follow_states(dut, steps))
    released = await reset(dut)
    if before is not None:
        await before(dut)
    if start_code is not None:
        for _ in range(4):
            await RisingEdge(dut.clk_94)
        await apb(dut, PH_START, start_code)
        await apb(dut, CTRL, 1)
        released = now_us()
        steps.clear()
    await First(RisingEdge(dut.train_done), RisingEdge(dut.train_fail), Timer(limit_us, "us"))
    finished = now_us()
    follower.cancel()
    await FallingEdge(dut.clk_94)
    loop.tracing = False
    status, _ = await apb(dut, STATUS)
    result_e, _ = await apb(dut, RESULT_E)
    result_o, _ = await apb(dut, RESULT_O)
    cycles, _ = await apb(dut, TRAIN_TIME)
    edges, _ = await apb(dut, PH_RESULT)
    target, _ = await apb(dut, PH)
    outcome = dict(read_codes(dut))
    outcome.update({
        "train_done": int(dut.train_done.value), "train_fail": int(dut.train_fail.value),
        "cause": (status >> 4) & 0xF, "flags": (status >> 8) & 0xF, "locked": (status >> 3) & 1,
        "training_us": finished - released, "train_cycles": cycles,
        "shift_e": result_e & 0x7F, "range_e": [(result_e >> 8) & 0x1F, (result_e >> 16) & 0x1F],
        "shift_o": result_o & 0x7F, "range_o": [(result_o >> 8) & 0x1F, (result_o >> 16) & 0x1F],
        "released_us": released, "finished_us": finished,
        "ph_target": target, "ph_edges": [edges & 0x7F, (edges >> 8) & 0x7F], "ph_range": (edges >> 16) & 0x7F,
        "coarse_codes": [code for _, state, code in steps if state == LOCK],
        "search_ph": next((code for _, state, code in steps if state == SEARCH_E), None),
        "states": [state for _, state, _ in steps],
        "state_us": state_times(steps, finished),
    })
    return outcome


def state_times(steps, finished):
    """Microseconds spent in each sequencer state, by state number."""
    times = {}
    for (began, state, _), (ended, _, _) in zip(steps, steps[1:] + [(finished, None, None)]):
        times[state] = times.get(state, 0.0) + ended - began
    return {str(state): round(value, 3) for state, value in sorted(times.items())}

