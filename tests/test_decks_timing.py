import subprocess
import sys

import klayout.db as db
import pytest

from ambledeck.decks import timing
from conftest import KIT_GDS, ROOT


def test_array_places_each_cell_once(tmp_path):
    path = str(tmp_path / "array.gds")
    cells, rows = timing.array(KIT_GDS, path)
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(timing.TOP)
    placed = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert len(placed) == cells == len(set(placed)) and rows > 1
    assert [cell.name for cell in layout.top_cells()] == [timing.TOP]
    # rows abut: the array is rows times the slice height tall
    frame = top.dbbox_per_layer(layout.layer(189, 4))
    assert frame.height() == pytest.approx(rows * 3.78)


def test_array_needs_boundaries(tmp_path):
    layout = db.Layout()
    layout.create_cell("bare").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    source = str(tmp_path / "bare.gds")
    layout.write(source)
    with pytest.raises(timing.common.DeckError, match="bare has no prBoundary"):
        timing.array(source, str(tmp_path / "out.gds"))


def test_cpu_time_of_a_child():
    # half a second of busy work is counted once, not twice and not zero
    busy = "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end: pass"
    done, wall, cpu = timing.timed([sys.executable, "-c", busy], ROOT)
    assert done.returncode == 0
    assert 0.4 < cpu < 0.8 and wall >= cpu * 0.9


def test_ratio_sense():
    decks = {"pitch": (1.0, 1.0), "pins": (2.0, 1.5), "taps": (1.0, 0.5)}
    assert timing.ratio(decks, 30.0) == pytest.approx(0.1)
    text = timing.render("lib.gds", 3, 1, decks, (40.0, 30.0))
    assert "decks    wall     4.00  cpu     3.00" in text
    assert "run_drc  wall    40.00  cpu    30.00" in text
    assert text.strip().endswith("ratio (decks over run_drc, cpu) 0.1000")
    with pytest.raises(timing.common.DeckError):
        timing.ratio(decks, 0.0)


def test_kit_failure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing, "RUN_DRC", str(tmp_path / "no_run_drc.py"))
    with pytest.raises(timing.common.DeckError, match="run_drc.py failed"):
        timing.run_kit(str(tmp_path / "any.gds"), str(tmp_path))


def test_kit_parts(tmp_path):
    ended = "2026 : KLayout DRC run for tables 'main' completed in 16.57 seconds\n"
    for part in timing.KIT_PARTS:
        (tmp_path / f"a_{part}.log").write_text(ended)
    assert timing.kit_finished(str(tmp_path)) == ["full report"]
    (tmp_path / "a_full.lyrdb").write_text("")
    assert timing.kit_finished(str(tmp_path)) == []
    (tmp_path / "a_density.log").write_text("Running density checks\n")
    assert timing.kit_finished(str(tmp_path)) == ["density"]


@pytest.mark.parametrize("garble", ["library", "schematic"])
def test_missing_input_fails(tmp_path, garble):
    paths = {"library": KIT_GDS, "schematic": str(tmp_path / "none.cdl")}
    if garble == "library":
        paths = {"library": str(tmp_path / "none.gds"), "schematic": __file__}
    command = [sys.executable, "-m", "ambledeck.decks.timing", paths["library"], paths["schematic"], __file__,
               str(tmp_path / "run"), str(tmp_path / "out.txt")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "timing: error" in done.stderr
    assert not (tmp_path / "out.txt").exists()
