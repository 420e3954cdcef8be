import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from ambledeck import geometry as geo  # noqa: E402
from ambledeck.decks import common  # noqa: E402
from ambledeck.decks.common import DeckError  # noqa: E402

# drawn layers the two kit rules read, beyond geometry.LAYERS
EXTRA_LAYERS = {
    "nSD.block": (7, 21),
    "SalBlock": (28, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
}

# the kit takes these devices out of LU.a (devExclud). Only the diode marker is modelled, the others stop the deck.
DIODE = (99, 31)
TEXT = (63, 0)
UNMODELLED_DEVICES = {
    "TRANS": (26, 0),
    "nBuLay": (32, 0),
    "Recog.esd": (99, 30),
}

RULES = [
    ("LU.a", f"P+Activ inside NWell more than {geo.TAP_DISTANCE} um from a contacted ntap of the same well "
             "(the kit's grow inside NWell in 0.1 um steps)", False),
    ("LU.b", f"N+Activ inside PWell with no contacted ptap within {geo.TAP_DISTANCE} um "
             "(the kit's octagon in 0.5 um steps, whole N+ polygons)", False),
]

NWELL_STEP = 0.1
PTAP_STEP = 0.5
ACUTE_LIMIT = 3
OCTAGON_LIMIT = 1


def used_layers(layout, top):
    used = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if not top.bbox_per_layer(index).empty():
            used[(info.layer, info.datatype)] = index
    return used


def regions(layout, top):
    used = used_layers(layout, top)
    if not used:
        raise DeckError(f"{top.name} holds no shapes")
    for name, key in UNMODELLED_DEVICES.items():
        if key in used:
            raise DeckError(f"{top.name}: {name} ({key[0]}/{key[1]}) marks a device the deck does not model")
    if TEXT in used:
        # a pSD hole labelled npn* is a substrate tie hole, also taken out of LU.a by the kit
        texts = db.Texts(top.begin_shapes_rec(used[TEXT]))
        if any(text.string.lower().startswith("npn") for text in texts.each()):
            raise DeckError(f"{top.name}: an npn label marks a device the deck does not model")

    layers = {}
    for name, key in list(geo.LAYERS.items()) + list(EXTRA_LAYERS.items()) + [("Recog.diode", DIODE)]:
        region = db.Region()
        if key in used:
            region = db.Region(top.begin_shapes_rec(used[key]))
        region.merged_semantics = True
        layers[name] = region
    return layers


def coherent(region):
    region.min_coherence = True
    return region


# LU.a, from the kit's sg13g2_maximal.drc
def nwell_ties(layers):
    activ = layers["Activ"]
    nwell = layers["NWell"]
    cont = layers["Cont"]
    implant = coherent(layers["nSD.block"] + layers["pSD"])
    n_drive = coherent(layers["nSD"] + (activ - implant))
    n_activ = coherent(activ & n_drive)
    p_activ = coherent(activ - n_activ)
    p_in_well = coherent(p_activ & coherent(nwell + layers["PWell.block"]))

    # the kit also counts an N+ tie without Cont inside a pSD notch (soft_n_tie). A tie needs Cont here.
    tie_area = coherent(coherent(n_activ - layers["SalBlock"]) & nwell)
    ntap = coherent(tie_area.covering(coherent(cont & tie_area).inside(tie_area)))
    return ntap, p_in_well


def grow_inside(layout, seed, well, distance, step):
    grown = seed.dup()
    steps = int(distance / step + 0.5)
    sizes = [common.to_dbu(layout, step)] * steps
    rest = common.to_dbu(layout, distance - steps * step)
    if rest > 1:
        sizes.append(rest)
    for size in sizes:
        grown = coherent(grown.sized(size, size, ACUTE_LIMIT) & well)
    return grown


def lu_a(layout, layers):
    ntap, p_in_well = nwell_ties(layers)
    reach = grow_inside(layout, ntap, layers["NWell"], geo.TAP_DISTANCE, NWELL_STEP)
    return coherent(p_in_well - reach).outside(layers["Recog.diode"])


# LU.b, from the kit's ihp-sg13g2.drc and rule_decks/feol/7_2_latchup.drc
def lu_b(layout, layers, chip):
    activ = layers["Activ"]
    digisub = layers["DigiSub"]
    gap = digisub - digisub.sized(-common.to_dbu(layout, 0.001))
    pwell = db.Region(chip) - layers["PWell.block"] - layers["NWell"] - gap
    n_activ = activ - (layers["pSD"] + layers["nSD.block"])
    p_activ = activ & layers["pSD"]

    # the kit's table deck counts pactiv in PWell without Cont as a ptap. A tap needs Cont here.
    ptap_area = p_activ & pwell
    ptap = ptap_area.covering((layers["Cont"] & ptap_area).inside(ptap_area))
    n_fet = n_activ & pwell

    reach = ptap
    grown = 0.0
    while grown < geo.TAP_DISTANCE:
        reach = reach.sized(common.to_dbu(layout, PTAP_STEP), OCTAGON_LIMIT)
        grown += PTAP_STEP
    return n_fet.not_interacting(reach)


def check(layout, top, report, settings):
    """the row rules on the whole layout, after each placed cell is checked against its schematic"""
    slices = common.placed_slices(layout, top, settings["schematic"])
    for cell in {cell.cell_index(): cell for _, cell, _ in slices}.values():
        common.require_layers(layout, cell, settings["schematic"], base=())
    layers = regions(layout, top)
    findings = {"LU.a": lu_a(layout, layers), "LU.b": lu_b(layout, layers, top.bbox())}
    kit = all(common.is_kit(cell) for _, cell, _ in slices)
    for rule, _, _ in RULES:
        for polygon in sorted(findings[rule].each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
            shape = polygon.to_dtype(layout.dbu)
            report.add(rule, top.name, f"at {shape.bbox()}", [shape], kit=kit)
    report.note(f"{len(slices)} placed cells judged")


if __name__ == "__main__":
    sys.exit(common.main("taps", RULES, check, globals(), sys.argv[1:]))
