import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from ambledeck import geometry as geo  # noqa: E402
from ambledeck.decks import common  # noqa: E402

RULES = [
    ("boundary", "exactly one prBoundary (189/4) rectangle, equal to the cell outline", False),
    ("height", f"slice height {geo.HEIGHT} um", False),
    ("width", f"slice width a multiple of {geo.PITCH} um", False),
    ("origin", "prBoundary starts at (0, 0)", False),
    ("vss_rail", f"Metal1 VSS rail, {geo.RAIL_WIDTH} um, centred on the bottom edge, full width", False),
    ("vdd_rail", f"Metal1 VDD rail, {geo.RAIL_WIDTH} um, centred on the top edge, full width", False),
    ("placement", f"placed slice unrotated, on the {geo.SITE} um sites and the {geo.HEIGHT} um rows from (0, 0)", False),
]


def um(layout, value):
    return f"{value * layout.dbu:.3f}"


def rail(layout, metal, frame, centre, rule, net):
    half = common.to_dbu(layout, geo.RAIL_WIDTH / 2)
    expected = db.Box(frame.left, centre - half, frame.right, centre + half)
    problems = []
    shapes = []

    missing = db.Region(expected) - metal
    if not missing.is_empty():
        problems.append(f"Metal1 missing from the {geo.RAIL_WIDTH} um rail at y = {um(layout, centre)}")
        shapes.extend(polygon.to_dtype(layout.dbu) for polygon in missing.each())

    # metal over the full width just past an edge makes the rail too wide
    for edge, step in ((centre + half, 1), (centre - half, -1)):
        band = db.Box(frame.left, edge, frame.right, edge + step)
        if (db.Region(band) - metal).is_empty():
            problems.append(f"rail wider than {geo.RAIL_WIDTH} um past y = {um(layout, edge)}")
            shapes.append(band.to_dtype(layout.dbu))
    if problems:
        return [(rule, f"{net} " + ", ".join(problems), shapes)]
    return []


def slice_findings(layout, cell, schematic):
    """every finding of one slice in its own frame, markers in um"""
    common.require_layers(layout, cell, schematic)
    findings = []
    boundary = common.region(layout, cell, "prBoundary")
    metal = common.region(layout, cell, "Metal1").merged()
    height = common.to_dbu(layout, geo.HEIGHT)
    pitch = common.to_dbu(layout, geo.PITCH)
    half = common.to_dbu(layout, geo.RAIL_WIDTH / 2)

    # boundary
    shapes = list(boundary.each())
    frame = boundary.bbox()
    if len(shapes) != 1:
        findings.append(("boundary", f"{len(shapes)} prBoundary shapes, needs exactly one",
                         [shape.to_dtype(layout.dbu) for shape in shapes]))
    elif not shapes[0].is_box():
        findings.append(("boundary", "prBoundary is not a rectangle", [shapes[0].to_dtype(layout.dbu)]))
    extent = metal.bbox()
    outline = db.Box(extent.left, extent.bottom + half, extent.right, extent.top - half)
    if len(shapes) == 1 and outline != frame:
        findings.append(("boundary", f"prBoundary {frame.to_dtype(layout.dbu)} differs from the outline "
                         f"{outline.to_dtype(layout.dbu)} of the rails",
                         [frame.to_dtype(layout.dbu), outline.to_dtype(layout.dbu)]))

    # frame
    if frame.height() != height:
        findings.append(("height", f"height {um(layout, frame.height())} um, needs {geo.HEIGHT} um",
                         [frame.to_dtype(layout.dbu)]))
    if frame.width() <= 0 or frame.width() % pitch:
        sites = frame.width() / common.to_dbu(layout, geo.SITE)
        findings.append(("width", f"width {um(layout, frame.width())} um ({sites:g} sites) is not a multiple "
                         f"of {geo.PITCH} um", [frame.to_dtype(layout.dbu)]))
    if frame.left != 0 or frame.bottom != 0:
        findings.append(("origin", f"prBoundary starts at ({um(layout, frame.left)}, {um(layout, frame.bottom)}), "
                         "needs (0, 0)", [db.DBox(frame.left * layout.dbu, frame.bottom * layout.dbu,
                                                          frame.left * layout.dbu, frame.bottom * layout.dbu)]))

    # rails on the frame's edges
    findings.extend(rail(layout, metal, frame, frame.bottom, "vss_rail", "VSS"))
    findings.extend(rail(layout, metal, frame, frame.top, "vdd_rail", "VDD"))
    return findings, frame


def placement_findings(layout, frame, placement):
    findings = []
    placed = frame.to_dtype(layout.dbu).transformed(placement)
    if abs(placement.mag - 1) > 1e-9 or round(placement.angle) % 180:
        findings.append(("placement", f"placed with magnification {placement.mag:g} and rotation "
                         f"{placement.angle:g} deg", [placed]))
    left = common.to_dbu(layout, placed.left)
    bottom = common.to_dbu(layout, placed.bottom)
    if left % common.to_dbu(layout, geo.SITE) or bottom % common.to_dbu(layout, geo.HEIGHT):
        findings.append(("placement", f"placed frame at ({placed.left:.3f}, {placed.bottom:.3f}) is off the "
                         f"{geo.SITE} um sites or the {geo.HEIGHT} um rows", [placed]))
    return findings


def check(layout, top, report, settings):
    common.check_rectilinear(layout, top, ("prBoundary", "Metal1"))
    cache = {}
    slices = common.placed_slices(layout, top, settings["schematic"])
    for name, cell, placement in slices:
        if cell.cell_index() not in cache:
            cache[cell.cell_index()] = slice_findings(layout, cell, settings["schematic"])
        findings, frame = cache[cell.cell_index()]
        if cell is not top:
            findings = findings + placement_findings(layout, frame, placement)
        for rule, message, shapes in findings:
            report.add(rule, name, message, common.transformed(shapes, placement), kit=common.is_kit(cell))
        placed = frame.to_dtype(layout.dbu).transformed(placement)
        report.note(f"slice {name}: {placed.width():.3f} x {placed.height():.3f} um at "
                    f"({placed.left:.3f}, {placed.bottom:.3f})")


if __name__ == "__main__":
    sys.exit(common.main("pitch", RULES, check, globals(), sys.argv[1:]))
