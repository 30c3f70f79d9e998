import copy

import pytest

from model.frontend import FrontEnd, FrontEndError
from model.words import Link, prbs7, window_codes

CODES = {"trim_ea": 16, "trim_eb": 16, "trim_oa": 16, "trim_ob": 16, "h1_e": 0, "h1_o": 0, "shift": 64,
         "cal": 0, "force_en_e": 0, "force_val_e": 0, "force_en_o": 0, "force_val_o": 0}


def record(cursors=(200.0,), main_index=0, noise=0.0, h1_step=4.0, shift_step=6.0):
    slicer = {"offset_mv": 0.0, "cal_offset_mv": 0.0, "trim_step_mv": 2.5, "h1_step_mv": h1_step}
    return {"corner": "test", "cursors_mv": {"even": list(cursors), "odd": list(cursors)},
            "main_index": main_index, "slicers": {name: dict(slicer) for name in ("ea", "eb", "oa", "ob")},
            "shift_step_mv": shift_step, "noise_mv_rms": noise, "latency_words": 2}


def front(**kwargs):
    return FrontEnd.from_dict(record(**kwargs))


def words(link, count, **changes):
    return [link.next_word(dict(CODES, **changes)) for _ in range(count)]


def bits_of(values):
    return [(word >> k) & 1 for word in values for k in range(16)]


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
