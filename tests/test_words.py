import copy

import pytest

from model.frontend import FrontEnd, FrontEndError
from model.words import Link, largest_shift, margins_mv, prbs7, window_codes

CODES = {"trim_ea": 16, "trim_eb": 16, "trim_oa": 16, "trim_ob": 16, "h1_e": 0, "h1_o": 0, "shift": 64,
         "cal": 0, "force_en_e": 0, "force_val_e": 0, "force_en_o": 0, "force_val_o": 0, "ph": 64}

# A table whose first half-turn samples the symbol at the main index and whose second half-turn, one
# UI later, samples the next symbol.
EARLY, LATE = [0.0, 200.0, 0.0], [200.0, 0.0, 0.0]
STEP_TABLE = [EARLY] * 64 + [LATE] * 64


def record(cursors=(200.0,), main_index=0, noise=0.0, h1_step=4.0, shift_step=6.0, table=None, odd_table=None):
    slicer = {"offset_mv": 0.0, "cal_offset_mv": 0.0, "trim_step_mv": 2.5, "h1_step_mv": h1_step}
    table = table or [list(cursors)] * 128
    return {"corner": "test", "cursors_mv": {"even": list(cursors), "odd": list(cursors)},
            "main_index": main_index, "slicers": {name: dict(slicer) for name in ("ea", "eb", "oa", "ob")},
            "shift_step_mv": shift_step, "noise_mv_rms": noise, "latency_words": 2,
            "code_cursors_mv": {"even": [list(row) for row in table],
                                "odd": [list(row) for row in (odd_table or table)]},
            "code_sample_ps": {"even": [5.208 * code for code in range(128)],
                               "odd": [0.4 + 5.208 * code for code in range(128)]},
            "centre_code": 64}


def front(**kwargs):
    return FrontEnd.from_dict(record(**kwargs))


def stepped(**kwargs):
    return front(cursors=(0.0, 200.0, 0.0), main_index=1, table=STEP_TABLE, **kwargs)


def words(link, count, **changes):
    return [link.next_word(dict(CODES, **changes)) for _ in range(count)]


def bits_of(values):
    return [(word >> k) & 1 for word in values for k in range(16)]


def lead_of(link, received, first_word):
    """Bits by which the received words from first_word run ahead of the symbols sent, or None."""
    got = bits_of(received[first_word:])
    start = 16 * first_word
    for lead in range(-4, 5):
        sent = [int(link.symbols[start + n + lead] > 0) for n in range(len(got))]
        if got == sent:
            return lead
    return None


def moved(link, codes):
    """One word at each phase code in turn, then eight more at the last."""
    received = [link.next_word(dict(CODES, ph=code)) for code in codes]
    return received + [link.next_word(dict(CODES, ph=codes[-1])) for _ in range(8)]


def test_one_cursor_without_noise_gives_the_sent_bits():
    link = Link(front(), seed=3)
    received = words(link, 20)
    assert received == link.sent
    assert any(received)


def test_bit_order_is_oldest_first():
    link = Link(front(), seed=4)
    stream = bits_of(words(link, 20))
    assert all(stream[n] == stream[n - 6] ^ stream[n - 7] for n in range(7, len(stream)))
    state = sum(bit << (6 - k) for k, bit in enumerate(stream[:7]))
    assert stream[7:40] == list(prbs7(state, 33))


def test_even_half_lands_on_even_positions():
    link = Link(front(), seed=5, extra_offset_mv={"ea": 500.0, "eb": 500.0})
    received = words(link, 20)
    for got, sent in zip(received, link.sent):
        assert got & 0x5555 == 0
        assert got & 0xAAAA == sent & 0xAAAA


@pytest.mark.parametrize("offset, expected", [(500.0, 0x0000), (-500.0, 0xFFFF)])
def test_large_offset_gives_constant_words(offset, expected):
    extra = {name: offset for name in ("ea", "eb", "oa", "ob")}
    link = Link(front(noise=1.0), seed=6, extra_offset_mv=extra)
    assert set(words(link, 20)) == {expected}


@pytest.mark.parametrize("offset, expected", [(5.0, 0x0000), (-5.0, 0xFFFF)])
def test_cal_shorts_the_input(offset, expected):
    extra = {name: offset for name in ("ea", "eb", "oa", "ob")}
    link = Link(front(noise=1.0), seed=7, extra_offset_mv=extra)
    assert set(words(link, 40, cal=1)[2:]) == {expected}


def test_force_pins_one_half_only():
    link = Link(front(), seed=8)
    received = words(link, 20, force_en_o=1, force_val_o=1)
    for got, sent in zip(received[2:], link.sent[2:]):
        assert got & 0xAAAA == 0xAAAA
        assert got & 0x5555 == sent & 0x5555
    link = Link(front(), seed=8)
    received = words(link, 20, force_en_e=1, force_val_e=0)
    for got, sent in zip(received[2:], link.sent[2:]):
        assert got & 0x5555 == 0
        assert got & 0xAAAA == sent & 0xAAAA


def test_codes_take_effect_after_the_latency():
    link = Link(front(), seed=9)
    words(link, 4)
    changed = words(link, 4, force_en_e=1, force_val_e=1, force_en_o=1, force_val_o=1)
    assert changed[0] == link.sent[4] and changed[1] == link.sent[5]
    assert changed[2:] == [0xFFFF, 0xFFFF]


def test_select_loop_removes_h1():
    # h1 larger than the main cursor: only the slicer chosen by the previous decision gets every bit right
    tall = front(cursors=(150.0, 200.0), h1_step=8.0)
    link = Link(tall, seed=10)
    assert words(link, 30, h1_e=25, h1_o=25)[2:] == link.sent[2:]
    link = Link(tall, seed=10)
    assert words(link, 30)[2:] != link.sent[2:]


def test_noise_is_seeded():
    first = words(Link(front(cursors=(1.0,), noise=3.0), seed=11), 10)
    again = words(Link(front(cursors=(1.0,), noise=3.0), seed=11), 10)
    other = words(Link(front(cursors=(1.0,), noise=3.0), seed=12), 10)
    assert first == again
    assert first != other


def test_late_and_silent_far_ends():
    late = Link(front(), seed=13, start_word=5)
    words(late, 12)
    assert late.sent[:5] == [0] * 5 and all(late.sent[6:])
    silent = Link(front(), seed=13, silent=True, extra_offset_mv={"ea": 1.0, "eb": 1.0, "oa": 1.0, "ob": 1.0})
    assert set(words(silent, 12)) == {0} and not any(silent.sent)


def test_window_codes_known_answer():
    # main 100 mV and h1 20 mV with the thresholds 82 mV up: A errs from code 10 (4k + 82 > 120), B
    # below code 1 (82 - 4k > 80), so codes 1 to 9 are error-free and centred on h1 / step = 5.
    eye = front(cursors=(100.0, 20.0), h1_step=4.0, shift_step=2.0)
    assert window_codes(eye, "even", dict(CODES, shift=64 + 41)) == list(range(1, 10))
    doubled = front(cursors=(100.0, 40.0), h1_step=4.0, shift_step=2.0)
    found = window_codes(doubled, "odd", dict(CODES, shift=64 + 41))
    assert (found[0] + found[-1]) / 2 == 10


def test_phase_code_picks_the_sampled_symbol():
    early = Link(stepped(), seed=31)
    assert lead_of(early, [early.next_word(dict(CODES, ph=10)) for _ in range(12)], 3) == 0
    late = Link(stepped(), seed=31)
    assert lead_of(late, [late.next_word(dict(CODES, ph=70)) for _ in range(12)], 3) == 1


@pytest.mark.parametrize("path, lead", [
    ([120, 122, 124, 126, 0, 2], 2),          # up across 127 to 0: one UI by the table, one by the turn
    ([10, 8, 6, 4, 2, 0, 126, 124], -1),      # down across 0 to 127 into the late half of the turn before
    (list(range(0, 128, 2)) + [0], 2),        # a whole turn up
    (list(range(0, -128, -2)) + [0], -2),     # a whole turn down
])
def test_turns_move_the_symbols_by_two_bits(path, lead):
    link = Link(stepped(), seed=32)
    received = moved(link, [code % 128 for code in path])
    assert lead_of(link, received, len(path) + 3) == lead


def test_moves_take_the_short_way_and_half_a_turn_is_refused():
    link = Link(front(), seed=33)
    assert [link.follow(code) for code in (0, 100, 0, 120, 10, 70)] == [0, -28, 0, -8, 10, 70]
    with pytest.raises(ValueError):
        link.follow(6)


def test_phase_takes_effect_after_the_latency():
    link = Link(stepped(), seed=34)
    received = [link.next_word(dict(CODES, ph=10)) for _ in range(6)]
    received += [link.next_word(dict(CODES, ph=70)) for _ in range(6)]
    assert lead_of(link, received[:8], 3) == 0
    assert lead_of(link, received, 8) == 1


def test_each_half_samples_at_its_own_code_table():
    link = Link(front(cursors=(0.0, 200.0, 0.0), main_index=1, table=[EARLY] * 128, odd_table=[LATE] * 128),
                seed=35)
    stream = bits_of([link.next_word(dict(CODES, ph=5)) for _ in range(12)])[48:]
    symbols = [int(link.symbols[48 + n] > 0) for n in range(len(stream) + 2)]
    assert stream[0::2] == symbols[0:len(stream):2]
    assert stream[1::2] == symbols[2:len(stream) + 1:2]


def test_window_codes_at_the_phase_code():
    # as the known answer above, but only code 10 holds the eye; code 11 holds a closed one
    table = [[0.0, 0.0]] * 128
    table[10] = [100.0, 20.0]
    table[11] = [20.0, 100.0]
    eye = front(cursors=(100.0, 20.0), h1_step=4.0, shift_step=2.0, table=table)
    assert window_codes(eye, "even", dict(CODES, shift=64 + 41, ph=10)) == list(range(1, 10))
    assert window_codes(eye, "even", dict(CODES, shift=64 + 41, ph=11)) == []


def test_margins_and_largest_shift_known_answers():
    # one cursor of 100 mV: 6 mV shift steps keep every one above the threshold up to 16 steps (96 mV)
    flat = front(cursors=(100.0,))
    assert margins_mv(flat, CODES) == pytest.approx((100.0, 100.0))
    assert largest_shift(flat, CODES) == 80
    # 10 mV more on every threshold: ones 90 mV above, zeros 110 mV below, 14 steps
    offset = {name: 10.0 for name in ("ea", "eb", "oa", "ob")}
    assert margins_mv(flat, CODES, offset) == pytest.approx((90.0, 110.0))
    assert largest_shift(flat, CODES, offset) == 78
    # h1 of 30 mV at h1 code 3 (12 mV), slicers A 10 mV higher: a one after a zero is 70 + 12 mV above
    # B, a zero after a one 22 + 70 mV below A
    post = front(cursors=(100.0, 30.0), h1_step=4.0)
    assert margins_mv(post, dict(CODES, h1_e=3, h1_o=3), {"ea": 10.0, "oa": 10.0}) == pytest.approx((82.0, 92.0))
    assert margins_mv(post, dict(CODES, h1_e=3, h1_o=3), {"eb": -10.0, "ob": -10.0}) == pytest.approx((92.0, 82.0))
    # a decision stands for the symbol of the largest cursor: 150 - 100 mV is open for 8 steps, and
    # 120 - 100 - 30 mV is closed at zero shift
    assert largest_shift(front(cursors=(100.0, 150.0)), CODES) == 72
    assert largest_shift(front(cursors=(100.0, 120.0, 30.0)), CODES) == 0
    # an eye taller than the shift range stops at the top code
    assert largest_shift(front(cursors=(1000.0,)), CODES) == 127


def test_alignment_follows_the_code_given():
    late = stepped()
    assert margins_mv(late, dict(CODES, ph=70)) == pytest.approx((200.0, 200.0))
    assert margins_mv(late, dict(CODES, ph=70), aligned=10)[0] < 0
    assert largest_shift(late, dict(CODES, ph=70), aligned=10) == 0
    assert margins_mv(late, dict(CODES, ph=120), aligned=70) == pytest.approx((200.0, 200.0))
    assert margins_mv(late, dict(CODES, ph=120), aligned=10)[0] < 0
    # a UI from code 96 to code 31 of the next turn samples one symbol: codes 0 to 31 sample the
    # symbol before in their own turn, and two bits later after the wrap
    before = [0.0, 0.0, 200.0]
    wrapped = front(cursors=(0.0, 200.0, 0.0), main_index=1, table=[before] * 32 + [EARLY] * 64 + [LATE] * 32)
    assert margins_mv(wrapped, dict(CODES, ph=10), aligned=120) == pytest.approx((200.0, 200.0))
    assert margins_mv(wrapped, dict(CODES, ph=120), aligned=10) == pytest.approx((200.0, 200.0))
    assert margins_mv(wrapped, dict(CODES, ph=50), aligned=10)[0] < 0


def test_far_end_stops():
    link = Link(front(), seed=36)
    words(link, 4)
    link.stop(6)
    received = words(link, 12)
    assert all(link.sent[4:6]) and not any(link.sent[6:])
    assert set(received[4:]) == {0}
    with pytest.raises(ValueError):
        link.stop(3)


def test_record_without_phase_codes_fails():
    bare = record()
    for name in ("code_cursors_mv", "code_sample_ps", "centre_code"):
        bare.pop(name)
    with pytest.raises(FrontEndError):
        Link(FrontEnd.from_dict(bare), seed=1)


def test_garbled_inputs_fail():
    broken = record()
    del broken["slicers"]["ob"]
    with pytest.raises(FrontEndError):
        FrontEnd.from_dict(broken)
    text = copy.deepcopy(record())
    text["cursors_mv"]["even"][0] = "many"
    with pytest.raises(FrontEndError):
        FrontEnd.from_dict(text)
    with pytest.raises(TypeError):
        Link(record(), seed=1)
    link = Link(front(), seed=1)
    with pytest.raises(ValueError):
        link.next_word({key: value for key, value in CODES.items() if key != "shift"})
    with pytest.raises(ValueError):
        link.next_word(dict(CODES, trim_ea=32))
    with pytest.raises(ValueError):
        Link(front(), seed=1, extra_offset_mv={"ec": 1.0})
    with pytest.raises(ValueError):
        Link(front(), seed=1, far_end="prbs31")
    with pytest.raises(ValueError):
        link.next_word(dict(CODES, ph=128))
    with pytest.raises(ValueError):
        link.next_word({key: value for key, value in CODES.items() if key != "ph"})
