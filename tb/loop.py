import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

CODE_FIELDS = (("trim_ea", 5), ("trim_eb", 5), ("trim_oa", 5), ("trim_ob", 5), ("h1_e", 5), ("h1_o", 5),
               ("shift", 7), ("cal", 1), ("force_en_e", 1), ("force_val_e", 1), ("force_en_o", 1),
               ("force_val_o", 1))
CODES_WIDTH = sum(width for _, width in CODE_FIELDS)
RESET_CODES = {"trim_ea": 16, "trim_eb": 16, "trim_oa": 16, "trim_ob": 16, "h1_e": 0, "h1_o": 0, "shift": 64,
               "cal": 0, "force_en_e": 0, "force_val_e": 0, "force_en_o": 0, "force_val_o": 0}

CTRL, STATUS, TRAIN_TIME, CONFIG = 0x00, 0x04, 0x08, 0x0C
TRIM, H1, SHIFT, CALFORCE = 0x10, 0x14, 0x18, 0x1C
RESULT_E, RESULT_O, ERRORS_E, ERRORS_O = 0x20, 0x24, 0x28, 0x2C
TIMEOUT_CAL, TIMEOUT_LOCK, TIMEOUT_SEARCH = 0x30, 0x34, 0x38


def unpack_codes(value):
    codes = {}
    position = CODES_WIDTH
    for name, width in CODE_FIELDS:
        position -= width
        codes[name] = (value >> position) & ((1 << width) - 1)
    return codes


def now_us():
    return cocotb.utils.get_sim_time("ns") / 1000.0


class Loop:
    """Closes the loop: every clk_187 edge drives din from the words generator for the present codes."""

    def __init__(self, dut):
        self.dut = dut
        self.link = None
        self.trace = []
        self.tracing = False
        self.watchers = []
        self.last_codes = None
        cocotb.start_soon(self.drive())

    async def drive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_187)
            value = dut.codes.value
            codes = unpack_codes(int(value)) if value.is_resolvable else dict(RESET_CODES)
            if self.tracing and codes != self.last_codes:
                self.trace.append((now_us(), codes))
            self.last_codes = codes
            word = self.link.next_word(codes) if self.link is not None else 0
            dut.din.value = word
            for watcher in self.watchers:
                watcher(codes, word)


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


async def train(dut, loop, link, limit_us=80.0):
    """Reset, run training on one link, and return what the registers and outputs say."""
    loop.link = link
    loop.trace = []
    loop.tracing = True
    released = await reset(dut)
    await First(RisingEdge(dut.train_done), RisingEdge(dut.train_fail), Timer(limit_us, "us"))
    finished = now_us()
    await FallingEdge(dut.clk_94)
    loop.tracing = False
    status, _ = await apb(dut, STATUS)
    result_e, _ = await apb(dut, RESULT_E)
    result_o, _ = await apb(dut, RESULT_O)
    cycles, _ = await apb(dut, TRAIN_TIME)
    outcome = dict(read_codes(dut))
    outcome.update({
        "train_done": int(dut.train_done.value), "train_fail": int(dut.train_fail.value),
        "cause": (status >> 4) & 0xF, "flags": (status >> 8) & 0xF, "locked": (status >> 3) & 1,
        "training_us": finished - released, "train_cycles": cycles,
        "shift_e": result_e & 0x7F, "range_e": [(result_e >> 8) & 0x1F, (result_e >> 16) & 0x1F],
        "shift_o": result_o & 0x7F, "range_o": [(result_o >> 8) & 0x1F, (result_o >> 16) & 0x1F],
        "released_us": released, "finished_us": finished,
    })
    return outcome
