import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ambledeck import geometry

VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
CASES = ROOT / "tests" / "cases"


def dbu(um):
    return int(round(um / geometry.DBU))


@pytest.fixture
def tapped_root(tmp_path):
    """a copy of the wrapper whose technology lets lclayout draw and route well taps"""
    root = tmp_path / "root"
    (root / "layout").mkdir(parents=True)
    (root / "tech").mkdir()
    (root / "ambledeck").symlink_to(ROOT / "ambledeck")
    shutil.copy(ROOT / "layout" / "lclayout_cell.py", root / "layout")
    technology = (ROOT / "tech" / "sg13g2_lclayout.py").read_text() + (CASES / "lclayout_taps_tech.py").read_text()
    (root / "tech" / "sg13g2_lclayout.py").write_text(technology)
    return root


def lay_out(cell, netlist, outdir, root=ROOT):
    if not VENV_PYTHON.exists():
        pytest.fail(f"{VENV_PYTHON} is missing: build the lclayout venv first")
    command = [str(VENV_PYTHON), str(root / "layout" / "lclayout_cell.py"), cell, str(netlist), str(outdir)]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def read_layers(path, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    assert cell is not None, f"{path} has no cell {cell_name}"
    layers = {}
    for name, numbers in geometry.LAYERS.items():
        shapes = cell.shapes(layout.layer(*numbers))
        layers[name] = db.Region(shapes)
        layers[name + " labels"] = {shape.text_string for shape in shapes.each() if shape.is_text()}
    return layers


def rails(width):
    half = dbu(geometry.RAIL_WIDTH) // 2
    region = db.Region()
    for y in (geometry.VSS_Y, geometry.VDD_Y):
        region.insert(db.Box(0, dbu(y) - half, width, dbu(y) + half))
    return region


def assert_tapless(layers, width):
    activ = layers["Activ"]
    assert (activ & rails(width)).is_empty(), "Activ under a rail"
    assert activ.not_interacting(layers["GatPoly"]).is_empty(), "Activ without a gate"
    assert (layers["Cont"] - activ - layers["GatPoly"]).is_empty(), "Cont off Activ and GatPoly"


def test_inverter_is_laid_out_tapless_on_the_slice_frame(tmp_path):
    result = lay_out("lclayout_inv", CASES / "lclayout_inv.sp", tmp_path)
    assert result.returncode == 0, result.stderr
    layers = read_layers(tmp_path / "lclayout_inv.gds", "lclayout_inv")

    outline = layers["prBoundary"].bbox()
    assert (outline.left, outline.bottom, outline.top) == (0, 0, dbu(geometry.HEIGHT))
    assert geometry.on_pitch(outline.width() * geometry.DBU), f"width {outline.width()} off the pitch"
    width = outline.width()

    assert (rails(width) - layers["Metal1"]).is_empty(), "rails missing"
    assert (rails(width) ^ layers["Metal1.pin"].interacting(rails(width))).is_empty(), "rail pins off the rails"
    assert_tapless(layers, width)

    nwell = db.Box(-dbu(geometry.NWELL_OVERHANG), dbu(geometry.NWELL_Y[0]),
                   width + dbu(geometry.NWELL_OVERHANG), dbu(geometry.NWELL_Y[1]))
    psd = db.Box(-dbu(geometry.PSD_OVERHANG), dbu(geometry.PSD_Y[0]),
                 width + dbu(geometry.PSD_OVERHANG), dbu(geometry.PSD_Y[1]))
    assert (layers["NWell"] ^ db.Region(nwell)).is_empty()
    assert (layers["pSD"] ^ db.Region(psd)).is_empty()
    assert layers["Metal1.text labels"] == {"A", "Y", "VDD", "VSS"}
    assert "MACRO lclayout_inv\n" in (tmp_path / "lclayout_inv.lef").read_text()


def test_taps_that_lclayout_draws_are_removed(tapped_root, tmp_path):
    result = lay_out("lclayout_tapped", CASES / "lclayout_tapped.sp", tmp_path, tapped_root)
    assert result.returncode == 0, result.stderr
    assert "removed well taps" in result.stdout, "the case no longer makes lclayout draw a tap"
    layers = read_layers(tmp_path / "lclayout_tapped.gds", "lclayout_tapped")
    width = layers["prBoundary"].bbox().width()
    assert_tapless(layers, width)
    stubs = layers["Metal1"] - rails(width)
    assert stubs.not_interacting(layers["Cont"]).is_empty(), "Metal1 left from a tap"


def test_unroutable_taps_fail(tapped_root, tmp_path):
    result = lay_out("lclayout_taps_unroutable", CASES / "lclayout_taps_unroutable.sp", tmp_path,
                     tapped_root)
    assert result.returncode != 0
    assert "Well-taps could not be routed" in result.stderr
    assert not (tmp_path / "lclayout_taps_unroutable.gds").exists()


def test_missing_netlist_fails(tmp_path):
    result = lay_out("lclayout_inv", tmp_path / "absent.sp", tmp_path)
    assert result.returncode != 0
    assert "no netlist" in result.stderr


@pytest.mark.parametrize("text", [
    ".subckt lclayout_inv A Y VDD VSS\nMN Y A VSS sg13_lv_nmos W=0.74u L=\n.ends\n",
    "\x00\x17garbage(((\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    netlist = tmp_path / "garbled.sp"
    netlist.write_text(text)
    result = lay_out("lclayout_inv", netlist, tmp_path)
    assert result.returncode != 0
    assert "lclayout_cell:" in result.stderr
    assert not (tmp_path / "lclayout_inv.gds").exists()
