import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import results_table  # noqa: E402
from results_table import TableError  # noqa: E402

CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff/lane.limits.toml"
DRAWN_LIMITS = ROOT / "signoff/dfe_half.limits.toml"


def cells(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_table_of_a_small_run():
    text = results_table.markdown(CASES / "values_small.csv", LIMITS, commit="abc123", date="2026-01-02")
    header = cells(text, "Row")
    assert header == ["Row", "From", "Unit", "tt_27C_1v80", "ss_100C_1v71", "ss_m40C_1v71", "ff_m40C_1v89", "Limit"]
    assert cells(text, "prbs_bits") == ["prbs_bits", "extracted", "bits", "208", "192", "", "", "at least 127"]
    assert cells(text, "eye_width")[1:] == ["model", "UI", "", "0.52", "0.487", "", "at least 0.3"]
    assert "abc123" in text and "2026-01-02" in text


def test_worst_sample_against_the_limit():
    text = results_table.markdown(CASES / "values_small.csv", LIMITS, commit="abc123", date="2026-01-02")
    assert cells(text, "offset_residual")[3] == "2.35"
    assert results_table.worst({"min": 127}, [208, 192]) == 192
    assert results_table.worst({"min": 127}, [192, 208]) == 192
    assert results_table.worst({"max": 8}, [2.35, 0.8]) == 2.35
    assert results_table.worst({"max": 8}, [0.8, 2.35]) == 2.35


def test_rows_follow_the_limits_file():
    text = results_table.markdown(CASES / "values_small.csv", LIMITS, commit="abc123", date="2026-01-02")
    names = [line.split("|")[1].strip() for line in text.splitlines()[2:] if line.startswith("| ")]
    assert names == ["prbs_errors", "prbs_bits", "offset_residual", "eye_width"]


def test_own_row_of_the_configuration_follows_the_limits_rows(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values_small.csv").read_text().rstrip("\n")
                      + "\nlane_droop,tt_27C_1v80,63.4,mV,schematic\nlane_droop,ss_m40C_1v71,62.8,mV,schematic\n")
    text = results_table.markdown(values, LIMITS, commit="abc123", date="2026-01-02",
                                  config_path=ROOT / "signoff/lane.toml")
    assert cells(text, "lane_droop (own row)") == ["lane_droop (own row)", "extracted", "mV", "63.4", "", "62.8", "",
                                                   "at least 50"]
    assert "- own row:" in text
    with pytest.raises(TableError, match="not in the limits file"):
        results_table.markdown(values, LIMITS, commit="abc123", date="2026-01-02")


def test_missing_column_fails(tmp_path):
    with pytest.raises(TableError, match="value"):
        results_table.read_values(CASES / "values_no_value.csv")
    run = subprocess.run([sys.executable, str(ROOT / "tools/results_table.py"), str(CASES / "values_no_value.csv"),
                          "--commit", "abc123", "--date", "2026-01-02"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing column" in run.stderr


def test_garbled_or_unknown_values_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nprbs_bits,tt_27C_1v80,many,bits,schematic\n")
    with pytest.raises(TableError):
        results_table.read_values(garbled)
    unknown = tmp_path / "unknown.csv"
    unknown.write_text("row,where,value,unit,netlist\nno_such_row,tt_27C_1v80,1,bits,schematic\n")
    with pytest.raises(TableError):
        results_table.markdown(unknown, LIMITS, commit="abc123", date="2026-01-02")
    with pytest.raises(TableError):
        results_table.read_values(tmp_path / "absent.csv")


def test_readme_section_is_replaced(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# lane\n\n{results_table.BEGIN}\nold table\n{results_table.END}\n\nmore text\n")
    results_table.replace_section(readme, "| new |\n")
    assert readme.read_text() == f"# lane\n\n{results_table.BEGIN}\n| new |\n{results_table.END}\n\nmore text\n"
    plain = tmp_path / "plain.md"
    plain.write_text("# lane\n")
    with pytest.raises(TableError):
        results_table.replace_section(plain, "| new |\n")


def test_flow_rows():
    text = results_table.markdown(CASES / "values_flow.csv", LIMITS, commit="abc123", date="2026-01-02")
    assert cells(text, "flow_setup_slow") == ["flow_setup_slow", "flow", "ns", "0.412", "", "", "", "at least 0"]
    assert cells(text, "flow_hold_slow")[3] == "-0.031"
    assert cells(text, "flow_route")[1:4] == ["flow", "markers", "0"]
    assert cells(text, "flow_antenna")[1:] == ["flow", "nets", "3", "", "", "", "at most 0"]
    assert cells(text, "logic_bench")[1] == "RTL"
    assert "- flow: " in text and "- RTL: " in text and "- model: " not in text


def test_every_row_has_a_source():
    for path in [LIMITS, DRAWN_LIMITS]:
        rows, _ = results_table.read_rows(path)
        for name in rows:
            assert results_table.source_of(name) in results_table.SOURCE_NOTES


def test_row_missing_from_the_sources_fails():
    sources = dict(results_table.SOURCES)
    del sources["eye_width"]
    with pytest.raises(TableError, match="eye_width"):
        results_table.markdown(CASES / "values_small.csv", LIMITS, commit="abc123", date="2026-01-02",
                               sources=sources)
    sources = dict(results_table.SOURCES, eye_width="guess")
    with pytest.raises(TableError, match="guess"):
        results_table.markdown(CASES / "values_small.csv", LIMITS, commit="abc123", date="2026-01-02",
                               sources=sources)
