import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.frontend import FrontEnd, FrontEndError  # noqa: E402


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
