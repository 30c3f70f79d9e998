import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.frontend import PERIOD_PS, PHASE_CODES, FrontEnd, FrontEndError  # noqa: E402

STEP_PS = PERIOD_PS / PHASE_CODES


def record():
    slicer = {"offset_mv": 1.0, "cal_offset_mv": 1.5, "trim_step_mv": 2.5, "h1_step_mv": 4.0}
    return {
        "corner": "tt_27C_1v80",
        "cursors_mv": {"even": [5.0, 300.0, 40.0], "odd": [4.0, 290.0, 38.0]},
        "main_index": 1,
        "slicers": {name: dict(slicer) for name in ("ea", "eb", "oa", "ob")},
        "shift_step_mv": 6.0,
        "noise_mv_rms": 1.0,
    }


def test_threshold_signs():
    front = FrontEnd.from_dict(record())
    # trim 18 raises by two steps, h1 3 raises A and lowers B, shift 66 raises both by two steps
    assert front.threshold_mv("ea", 18, 3, 66) == pytest.approx(1.0 + 5.0 + 12.0 + 12.0)
    assert front.threshold_mv("eb", 18, 3, 66) == pytest.approx(1.0 + 5.0 - 12.0 + 12.0)
    assert front.threshold_mv("oa", 16, 0, 64, cal=True) == pytest.approx(1.5)
    assert front.threshold_mv("ob", 14, 0, 62) == pytest.approx(1.0 - 5.0 - 12.0)


def test_round_trip(tmp_path):
    front = FrontEnd.from_dict(record())
    front.to_json(tmp_path / "front.json")
    again = FrontEnd.from_json(tmp_path / "front.json")
    assert again == front


@pytest.mark.parametrize("damage", [
    lambda r: r.pop("shift_step_mv"),
    lambda r: r["slicers"].pop("ob"),
    lambda r: r["cursors_mv"]["odd"].__setitem__(1, "n/a"),
    lambda r: r.__setitem__("main_index", 5),
    lambda r: r["cursors_mv"]["even"].__setitem__(1, -300.0),
    lambda r: r["slicers"]["ea"].__setitem__("trim_step_mv", -2.5),
    lambda r: r.__setitem__("noise_mv_rms", float("nan")),
])
def test_garbled_record_fails(damage):
    broken = record()
    damage(broken)
    with pytest.raises(FrontEndError):
        FrontEnd.from_dict(broken)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "front.json"
    path.write_text(json.dumps(record())[:-20])
    with pytest.raises(FrontEndError):
        FrontEnd.from_json(path)
    with pytest.raises(FrontEndError):
        FrontEnd.from_json(tmp_path / "missing.json")


# PHASE FIELDS
def phase_record():
    """A record whose even instant at code c is 4000 ps + c steps, the odd one 2 ps later, and whose
    cursors at code c are (c, 300 - c, -c)."""
    data = record()
    data["code_cursors_mv"] = {half: [[float(code), 300.0 - code, -float(code)] for code in range(PHASE_CODES)]
                               for half in ("even", "odd")}
    data["code_sample_ps"] = {"even": [4000.0 + code * STEP_PS for code in range(PHASE_CODES)],
                              "odd": [4002.0 + code * STEP_PS for code in range(PHASE_CODES)]}
    data["centre_code"] = 37
    return data


def test_phase_fields_round_trip(tmp_path):
    front = FrontEnd.from_dict(phase_record())
    assert front.centre_code == 37
    assert front.cursors_at(5) == {"even": [5.0, 295.0, -5.0], "odd": [5.0, 295.0, -5.0]}
    assert front.code_sample_ps["odd"][127] == pytest.approx(4002.0 + 127 * STEP_PS)
    front.to_json(tmp_path / "front.json")
    text = (tmp_path / "front.json").read_text()
    assert "[126.0, 174.0, -126.0]" in text
    assert FrontEnd.from_json(tmp_path / "front.json") == front


def test_record_without_phase_fields_has_no_codes(tmp_path):
    front = FrontEnd.from_dict(record())
    assert front.centre_code is None and front.code_cursors_mv is None
    with pytest.raises(FrontEndError):
        front.cursors_at(0)
    front.to_json(tmp_path / "front.json")
    assert "centre_code" not in json.loads((tmp_path / "front.json").read_text())


@pytest.mark.parametrize("code", [-1, 128, True, 2.0, "3"])
def test_code_outside_the_turn_fails(code):
    with pytest.raises(FrontEndError):
        FrontEnd.from_dict(phase_record()).cursors_at(code)


def swap(values, first, second):
    values[first], values[second] = values[second], values[first]


@pytest.mark.parametrize("damage", [
    lambda r: r.pop("centre_code"),
    lambda r: r.pop("code_sample_ps"),
    lambda r: r.__setitem__("centre_code", 128),
    lambda r: r.__setitem__("centre_code", -1),
    lambda r: r.__setitem__("centre_code", True),
    lambda r: r.__setitem__("centre_code", 37.0),
    lambda r: r["code_cursors_mv"]["odd"].pop(),
    lambda r: r["code_sample_ps"]["even"].pop(),
    lambda r: r["code_cursors_mv"]["even"][9].append(1.0),
    lambda r: r["code_cursors_mv"]["even"][9].__setitem__(1, float("nan")),
    lambda r: r["code_sample_ps"]["odd"].__setitem__(3, "late"),
    lambda r: swap(r["code_sample_ps"]["even"], 40, 42),
    lambda r: swap(r["code_sample_ps"]["odd"], 100, 102),
    lambda r: r["code_sample_ps"]["even"].__setitem__(9, 4000.0 + 11 * STEP_PS + 0.01),
    lambda r: r["code_sample_ps"]["even"].__setitem__(127, 4000.0 + PERIOD_PS),
    lambda r: r["code_sample_ps"]["odd"].__setitem__(0, 4002.0 - PERIOD_PS / 4 - 1),
    lambda r: r["code_sample_ps"].pop("odd"),
])
def test_garbled_phase_fields_fail(damage):
    broken = phase_record()
    damage(broken)
    with pytest.raises(FrontEndError):
        FrontEnd.from_dict(broken)


def test_instant_falling_under_a_step_passes():
    data = phase_record()
    data["code_sample_ps"]["even"][9] = 4000.0 + 10 * STEP_PS - 0.01
    assert FrontEnd.from_dict(data).code_sample_ps["even"][9] == pytest.approx(4000.0 + 10 * STEP_PS - 0.01)


def test_instants_just_inside_a_period_pass():
    data = phase_record()
    data["code_sample_ps"]["even"][127] = 4000.0 + PERIOD_PS - 0.01
    data["code_sample_ps"]["odd"][127] = 4000.0 + PERIOD_PS + 1.0
    assert FrontEnd.from_dict(data).code_sample_ps["even"][127] == pytest.approx(4000.0 + PERIOD_PS - 0.01)
