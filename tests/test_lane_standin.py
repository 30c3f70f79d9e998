import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import lane  # noqa: E402
import prbs  # noqa: E402
from measure import MeasureError  # noqa: E402

CHANNEL = ROOT / "build/channel/channel.spice"
CASES = Path(__file__).parent / "cases"
PLAN = CASES / "lane_stand_in.json"
SHORT_BITS = 200


@pytest.fixture(scope="module", autouse=True)
def channel():
    if not CHANNEL.is_file():
        subprocess.run([sys.executable, "tools/make_channel.py"], cwd=ROOT, check=True)


def run_lane(folder, *options, root=ROOT, plan=PLAN):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"))
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        environment.pop(name, None)
    run = subprocess.run([sys.executable, str(root / "bench/lane.py"), "lane", "--stand-in", "--plan", str(plan),
                          "--bits", str(SHORT_BITS), *options], cwd=root, env=environment, capture_output=True,
                         text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE)}
    return run, figures


# STAND-IN LANE
def test_stand_in_lane_has_no_errors(tmp_path):
    run, figures = run_lane(tmp_path, "--eye", str(tmp_path / "eye.png"))
    assert run.returncode == 0, run.stderr
    assert figures["errors"] == 0
    assert figures["bits_compared"] >= 127
    assert abs(figures["pad_mean_mv"]) < 1
    assert figures["energy_pj_per_bit"] == pytest.approx(70.89e-3 / 3e9 * 1e12, rel=0.01)
    assert figures["pad_delay_ps"] == pytest.approx(4150, abs=20)
    assert abs(figures["sampling_error_ps"]) < 2
    assert figures["ph"] == 103 and figures["ph_offset_ui"] == 0
    assert 150 < figures["margin_mv"] < 175
    assert figures["margin_error_pct"] == pytest.approx(
        100 * abs(figures["model_margin_mv"] - figures["margin_mv"]) / figures["margin_mv"], rel=1e-3)
    assert figures["margin_error_pct"] < 10
    assert 1000 < (tmp_path / "eye.png").stat().st_size < 100_000
    # five neighbour steps fit 200 bits, each 30 mA into the package's 2.2 ohm resonance
    assert figures["droop_steps"] == 5
    assert 50 < figures["droop_mv"] <= figures["droop_max_mv"] < 80
    # each half's data change at most once a clock period about the stand-in's dck and dckb rises
    assert 0 < figures["deser_setup_ps"] < 667 and 0 < figures["deser_hold_ps"] < 667
    assert figures["deser_setup_ps"] + figures["deser_hold_ps"] < 667


def test_stand_in_power_by_block(tmp_path):
    # the stand-in loads: 270 ohm in the phase interpolator, 324 ohm on vddl in each half, 85.26 ohm at the top
    run, figures = run_lane(tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["power_pi_mw"] == pytest.approx(12.0, rel=0.01)
    assert figures["power_even_vddl_mw"] == pytest.approx(10.0, rel=0.01)
    assert figures["power_odd_mw"] == pytest.approx(10.0, rel=0.01)
    assert abs(figures["power_even_vdd_mw"]) < 0.01 and abs(figures["power_deser_mw"]) < 0.01
    assert figures["power_rest_mw"] == pytest.approx(38.0 + 0.89, rel=0.01)
    blocks = sum(value for name, value in figures.items()
                 if re.fullmatch(r"power_(pi|even|odd|deser)_mw", name))
    assert blocks + figures["power_rest_mw"] == pytest.approx(figures["power_total_mw"], rel=1e-6)
    assert figures["power_total_mw"] == pytest.approx(figures["energy_pj_per_bit"] * 3, rel=1e-6)


def test_stand_in_lane_with_the_odd_bits_on_the_even_half(tmp_path):
    # code 39 samples half a period before code 103, so the even half takes the bit before, one UI
    # earlier; its cursors are those of code 103 one place later
    plan = json.loads(PLAN.read_text())
    plan["codes"]["ph"] = 39
    for half in ("even", "odd"):
        plan["frontend"]["cursors_mv"][half] = [0.0] + plan["frontend"]["cursors_mv"][half][:-1]
        plan["sample_ps"][half] -= 1e12 * prbs.UI
    moved = tmp_path / "moved.json"
    moved.write_text(json.dumps(plan))
    run, figures = run_lane(tmp_path, plan=moved)
    assert run.returncode == 0, run.stderr
    assert figures["errors"] == 0 and figures["bits_compared"] >= 127
    assert figures["ph_offset_ui"] == -1
    assert abs(figures["sampling_error_ps"]) < 2
    assert figures["margin_error_pct"] < 10


def test_charged_coupling_fails_the_lane(tmp_path):
    run, figures = run_lane(tmp_path, "--charged-start")
    assert run.returncode != 0
    assert abs(figures["pad_mean_mv"]) > 5


def test_missing_channel_fails(tmp_path):
    root = tmp_path / "project"
    for folder in ["bench", "tests/stand_ins", "model", "signoff"]:
        shutil.copytree(ROOT / folder, root / folder)
    run, figures = run_lane(tmp_path, root=root)
    assert run.returncode != 0
    assert "channel.spice" in run.stderr
    assert not figures


def test_failed_training_stops_the_lane(tmp_path):
    plan = json.loads(PLAN.read_text())
    plan["codes"].update(train_fail=1, train_done=0, cause=3)
    failed = tmp_path / "failed.json"
    failed.write_text(json.dumps(plan))
    run, figures = run_lane(tmp_path, plan=failed)
    assert run.returncode != 0
    assert "training failed (cause 3)" in run.stderr
    assert "errors" not in figures


# CODES
def test_code_sources_drive_each_bit():
    ports = lane.lane_ports(ROOT / lane.STAND_IN)
    codes = {"trim_ea": 22, "trim_eb": 16, "trim_oa": 1, "trim_ob": 31, "h1_e": 5, "h1_o": 0, "shift": 64, "ph": 100}
    lines = {line.split()[1]: line.split()[3] for line in lane.code_sources(ports, codes)}
    assert [lines[f"trim_ea{bit}"] for bit in range(4, -1, -1)] == ["{vdd}", "0", "{vdd}", "{vdd}", "0"]
    assert [lines[f"h1_e{bit}"] for bit in range(4, -1, -1)] == ["0", "0", "{vdd}", "0", "{vdd}"]
    assert [lines[f"shift{bit}"] for bit in range(6, -1, -1)] == ["{vdd}"] + ["0"] * 6
    assert [lines[f"ph{bit}"] for bit in range(6, -1, -1)] == ["{vdd}", "{vdd}", "0", "0", "{vdd}", "0", "0"]
    assert lines["cal"] == lines["force_en_e"] == lines["force_val_o"] == "0"
    assert len(lines) == 6 * 5 + 7 + 7 + 5


@pytest.mark.parametrize("changes", [{"trim_ea": 32}, {"ph": 128}])
def test_code_wider_than_its_port_fails(changes):
    ports = lane.lane_ports(ROOT / lane.STAND_IN)
    codes = {"trim_ea": 16, "trim_eb": 16, "trim_oa": 16, "trim_ob": 16, "h1_e": 0, "h1_o": 0, "shift": 64, "ph": 3}
    with pytest.raises(lane.BenchError):
        lane.code_sources(ports, dict(codes, **changes))


def codes_file(folder, **changes):
    record = {"train_done": 1, "train_fail": 0, "cause": 0, "training_us": 24.5, "trim_ea": 15, "trim_eb": 17,
              "trim_oa": 16, "trim_ob": 16, "h1_e": 6, "h1_o": 5, "shift_e": 101, "shift_o": 99,
              "range_e": [4, 8], "range_o": [3, 7], "ph": 42}
    record.update(changes)
    path = folder / "codes.json"
    path.write_text(json.dumps(record))
    return path


def test_trained_codes_are_read(tmp_path):
    codes = lane.read_codes(codes_file(tmp_path))
    assert codes["trim_eb"] == 17 and codes["h1_o"] == 5 and codes["shift"] == 64
    assert codes["training_us"] == 24.5 and codes["train_fail"] == 0
    assert codes["ph"] == 42
    assert lane.read_codes(codes_file(tmp_path, ph=127))["ph"] == 127


@pytest.mark.parametrize("changes", [{"trim_ea": 32}, {"h1_e": -1}, {"h1_o": 4.5}, {"train_fail": 2},
                                     {"training_us": "long"}, {"training_us": 0}, {"shift_e": None},
                                     {"ph": 128}, {"ph": -1}, {"ph": 6.0}, {"ph": True}, {"ph": None}])
def test_garbled_codes_fail(tmp_path, changes):
    with pytest.raises(MeasureError):
        lane.read_codes(codes_file(tmp_path, **changes))


def test_missing_codes_fail(tmp_path):
    with pytest.raises(MeasureError):
        lane.read_codes(tmp_path / "codes.json")
    (tmp_path / "codes.json").write_text("{\"trim_ea\": 16")
    with pytest.raises(MeasureError):
        lane.read_codes(tmp_path / "codes.json")


# PHASE CODE
def test_symbol_offset_finds_the_main_cursor():
    assert lane.symbol_offset([6.2, 190.6, 16.2, -12.1], 1) == 0
    assert lane.symbol_offset([190.6, 16.2, -12.1, -4.1], 1) == 1
    assert lane.symbol_offset([0.0, 6.2, 190.6, 16.2], 1) == -1


@pytest.mark.parametrize("offset, moved", [(0, [1.0, 2.0, 3.0, 4.0]), (1, [0.0, 1.0, 2.0, 3.0]),
                                           (-1, [2.0, 3.0, 4.0, 0.0]), (2, [0.0, 0.0, 1.0, 2.0])])
def test_moved_cursors(offset, moved):
    assert lane.moved_cursors([1.0, 2.0, 3.0, 4.0], offset) == moved


def test_code_plan_moves_to_the_symbol_decided():
    plan = lane.stand_in_plan(PLAN)
    timing = lane.code_plan(plan)
    assert timing["offset"] == 0 and timing["even_first"]
    assert timing["centre"] == pytest.approx(4319.86e-12)
    assert timing["skew"] == pytest.approx(-0.01e-12)
    early = dict(plan, cursors={half: [190.6, 16.2, -12.1, -4.1, 0.0] for half in ("even", "odd")},
                 instants=(4319.86e-12 + prbs.UI, 4319.85e-12 + prbs.UI))
    timing = lane.code_plan(early)
    assert timing["offset"] == 1 and not timing["even_first"]
    assert timing["centre"] == pytest.approx(4319.86e-12)
    assert timing["front"].cursors_mv["even"] == [0.0, 190.6, 16.2, -12.1, -4.1]


def test_model_margin_of_known_cursors():
    plan = lane.stand_in_plan(PLAN)
    front, codes = plan["front"], plan["codes"]
    levels = prbs.symbols(prbs.prbs7(127))
    index = np.arange(10, 120)
    margin = lane.model_margin_mv(front, codes, levels, index)
    cursors = np.array(front.cursors_mv["even"])
    worst = cursors[1] - np.sum(np.abs(np.delete(cursors, [1, 2]))) - abs(cursors[2] - 16) - 1.0
    assert worst - 0.5 < margin < cursors[1]
    assert lane.model_margin_mv(front, codes, -levels, index) == pytest.approx(margin, abs=2)


# SUPPLY METERS
METERED = """.subckt top a b
.ends top
.subckt rx_lane in out vdd vddl vss
xone in mid vdd vss vbn blocka
xtwo mid out
+ vdd vddl vss vbn blockb
xthree mid vss vdd blockc gain=2
XMcal mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
rload vdd vss 1k
.ends rx_lane
"""


def test_metered_lane_gives_each_block_its_supplies():
    text, meters = lane.metered(METERED)
    assert meters == [("one", "vdd", "vdd_one"), ("two", "vdd", "vdd_two"), ("two", "vddl", "vddl_two"),
                      ("three", "vdd", "vdd_three")]
    assert ".subckt top a b" in text
    assert "xone in mid vdd_one vss vbn blocka" in text
    assert "xtwo mid out vdd_two vddl_two vss vbn blockb" in text
    assert "xthree mid vss vdd_three blockc gain=2" in text
    assert "XMcal mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15" in text
    assert "rload vdd vss 1k" in text
    assert lane.lane_ports_text(text) == ["in", "out", "vdd", "vddl", "vss", "vdd_one", "vdd_two", "vddl_two",
                                          "vdd_three"]


def test_metered_lane_needs_rx_lane_and_a_block():
    with pytest.raises(lane.BenchError):
        lane.metered(".subckt other a\n.ends other\n")
    with pytest.raises(lane.BenchError):
        lane.metered(".subckt rx_lane a vdd\nr1 a vdd 1k\n.ends rx_lane\n")


def test_power_figures_add_up():
    power = {("pi", "vdd"): 4.0, ("even", "vdd"): 2.0, ("even", "vddl"): 8.0, ("deser", "vdd"): 1.5}
    figures = lane.power_figures(power, 6.0)
    assert figures["power_total_mw"] == pytest.approx(18.0)
    assert figures["power_even_mw"] == pytest.approx(10.0)
    assert figures["power_even_vddl_mw"] == pytest.approx(8.0)
    assert "power_pi_vdd_mw" not in figures
    assert figures["power_rest_mw"] == pytest.approx(18.0 - 15.5)


# BLOCK DECKS
def test_block_deck_takes_the_corner_header_and_netlist(tmp_path, monkeypatch):
    bench = tmp_path / "bench"
    bench.mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/latch.spice").write_text(".subckt latch a b\n.ends latch\n")
    (tmp_path / "spice/dfe_half.spice").write_text(".subckt dfe_half a b\nx1 a b latch\n.ends dfe_half\n")
    (bench / "probe.sp").write_text("probe deck\n.include spice/dfe_half.spice\n.include spice/latch.spice\n"
                                    "V1 a 0 {vdd}\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt latch a b\n.ends latch\n")
    monkeypatch.setattr(lane, "ROOT", tmp_path)
    name, text = lane.block_deck({"header": header, "netlist": netlist}, "probe")
    lines = text.splitlines()
    assert name == "probe"
    assert lines[:3] == ["probe deck", f".include {header}", f".include {netlist}"]
    assert f".include {tmp_path / 'spice/dfe_half.spice'}" in lines
    assert not any("latch.spice" in line for line in lines)

    (bench / "bad.sp").write_text("bad deck\n.lib /somewhere/sky130.lib.spice tt\n.end\n")
    with pytest.raises(lane.BenchError):
        lane.block_deck({"header": header, "netlist": netlist}, "bad")
    (bench / "lost.sp").write_text("lost deck\n.include bench/parts/nothing.spice\n.end\n")
    with pytest.raises(lane.BenchError):
        lane.block_deck({"header": header, "netlist": netlist}, "lost")
    with pytest.raises(lane.BenchError):
        lane.block_deck({"header": header, "netlist": netlist}, "absent")
