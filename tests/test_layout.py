import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import dfe_half  # noqa: E402

METAL_LABELS = {(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "dfe_half.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "dfe_half.py"), "--out", str(out)], check=True)
    return gdstk.read_gds(str(out))


def test_one_top_cell_named_as_the_subcircuit(built):
    assert [cell.name for cell in built.top_level()] == ["dfe_half"]


def test_every_port_and_probed_net_labelled_on_metal_in_the_top_cell(built):
    top = built.top_level()[0]
    labels = {label.text for label in top.labels if (label.layer, label.texttype) in METAL_LABELS}
    ports = (ROOT / "spice" / "dfe_half.spice").read_text().split(".subckt dfe_half")[1].split("\n\n")[0]
    ports = ports.replace("+", " ").split()
    probed = ["ap", "an", "bp", "bn", "yp", "yn", "ckp", "ckn"]
    assert set(ports + probed) <= labels


def test_m4_of_two_nets_too_close_is_refused():
    jumpers = dfe_half.Jumpers(gdstk.Cell("scratch"))
    jumpers.add("ap", 0.0, 0.0, 5.0)
    with pytest.raises(ValueError, match="meets m4 of ap"):
        jumpers.add("an", 0.7, 2.0, 8.0)
    jumpers.add("an", 0.8, 2.0, 8.0)
    jumpers.add("bp", 0.0, 5.9, 9.0)


def test_one_net_may_share_a_column_but_not_crowd_it():
    jumpers = dfe_half.Jumpers(gdstk.Cell("scratch"))
    jumpers.add("vss", 0.0, 0.0, 5.0)
    jumpers.add("vss", 0.0, 3.0, 8.0)
    with pytest.raises(ValueError):
        jumpers.add("vss", 0.6, 3.0, 8.0)
