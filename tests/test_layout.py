import klayout.db as db
import pytest

from ambledeck import geometry as geo

DRAWN = ["amb_tap", "amb_throttle_1"]


def read(built, name):
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    return layout, layout.cell(name)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*geo.LAYERS[name]))).merged()


def dbox(layout, box):
    return box.to_dtype(layout.dbu)


@pytest.mark.parametrize("name", DRAWN)
def test_outline(built, name):
    layout, cell = read(built, name)
    outline = dbox(layout, region(layout, cell, "prBoundary").bbox())
    assert (outline.left, outline.bottom) == (0, 0)
    assert outline.height() == pytest.approx(geo.HEIGHT)
    assert geo.on_pitch(outline.width())
    assert region(layout, cell, "prBoundary").count() == 1


@pytest.mark.parametrize("name", DRAWN)
def test_rails_and_wells(built, name):
    layout, cell = read(built, name)
    width = dbox(layout, region(layout, cell, "prBoundary").bbox()).width()
    metal = region(layout, cell, "Metal1")
    half = geo.RAIL_WIDTH / 2
    for y in (geo.VSS_Y, geo.VDD_Y):
        assert (db.Region(db.DBox(0, y - half, width, y + half).to_itype(layout.dbu)) - metal).is_empty()
    nwell = dbox(layout, region(layout, cell, "NWell").bbox())
    assert (nwell.bottom, nwell.top) == pytest.approx(geo.NWELL_Y)
    assert (nwell.left, nwell.right) == pytest.approx((-geo.NWELL_OVERHANG, width + geo.NWELL_OVERHANG))


def test_throttle_is_tapless(built):
    layout, cell = read(built, "amb_throttle_1")
    activ = region(layout, cell, "Activ")
    half = geo.RAIL_WIDTH / 2
    for y in (geo.VSS_Y, geo.VDD_Y):
        under_rail = db.Region(db.DBox(-1, y - half, 10, y + half).to_itype(layout.dbu))
        assert (activ & under_rail).is_empty()


def test_bias_tracks_run_edge_to_edge(built):
    layout, cell = read(built, "amb_throttle_1")
    width = dbox(layout, region(layout, cell, "prBoundary").bbox()).width()
    pins = region(layout, cell, "Metal2.pin")
    half = geo.BIAS_TRACK_WIDTH / 2
    boxes = sorted((dbox(layout, polygon.bbox()) for polygon in pins.each()), key=lambda box: box.bottom)
    found = [value for box in boxes for value in (box.left, box.bottom, box.right, box.top)]
    assert found == pytest.approx([0, geo.NBIAS_Y - half, width, geo.NBIAS_Y + half,
                                   0, geo.PBIAS_Y - half, width, geo.PBIAS_Y + half])


def test_tap_carries_no_metal2(built):
    layout, cell = read(built, "amb_tap")
    assert region(layout, cell, "Metal2").is_empty()
    assert region(layout, cell, "GatPoly").is_empty()
