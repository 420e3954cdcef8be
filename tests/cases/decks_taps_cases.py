import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from ambledeck import geometry as geo  # noqa: E402

CONT = 0.16
CONT_IN_ACTIV = 0.07
TAP = CONT + 2 * CONT_IN_ACTIV
PSD_OVER_ACTIV = 0.03
NWELL_OVER_ACTIV = 0.31
DEVICE = 0.5

# corner of the ptap octagon after 40 steps of 0.5 um: x + y = 28.319 um from the tap corner
OCTAGON_CHAMFER = 28.319


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = geo.DBU
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in geo.LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3))
        self.cell.shapes(self.layers[layer]).insert(box)
        return box

    def contact(self, x, y):
        half = CONT / 2
        self.box("Cont", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - half - 0.05, y - half, x + half + 0.05, y + half)

    def tap(self, x, y, p_type, cont=True):
        """tap active with its lower left corner at (x, y), returns its upper right corner"""
        self.box("Activ", x, y, x + TAP, y + TAP)
        if p_type:
            self.box("pSD", x - PSD_OVER_ACTIV, y - PSD_OVER_ACTIV, x + TAP + PSD_OVER_ACTIV, y + TAP + PSD_OVER_ACTIV)
        if cont:
            self.contact(x + TAP / 2, y + TAP / 2)
        return x + TAP, y + TAP

    def device(self, x1, y1, x2, y2, p_type):
        self.box("Activ", x1, y1, x2, y2)
        if p_type:
            self.box("pSD", x1 - PSD_OVER_ACTIV, y1 - PSD_OVER_ACTIV, x2 + PSD_OVER_ACTIV, y2 + PSD_OVER_ACTIV)
        self.contact(x1 + TAP / 2, y1 + TAP / 2)

    def well(self, x1, y1, x2, y2):
        margin = NWELL_OVER_ACTIV
        self.box("NWell", x1 - margin, y1 - margin, x2 + margin, y2 + margin)

    def write(self, path):
        self.layout.write(path)


# LU.a: P+ whose far corner is (dx, dy) from the ntap's far corner
def pplus_from_ntap(name, dx, dy, cont=True):
    case = Case(name)
    right, top = case.tap(0, 0, False, cont)
    x2, y2 = right + dx, top + dy
    x1, y1 = x2 - DEVICE, y2 - DEVICE
    if dy < DEVICE:
        y1, y2 = 0, DEVICE
    case.device(x1, y1, x2, y2, True)
    case.well(0, 0, x2, max(y2, top))
    return case


def untapped_pplus(name):
    case = Case(name)
    case.tap(0, 0, False, False)
    case.device(2, 0, 2 + DEVICE, DEVICE, True)
    case.device(10, 0, 10 + DEVICE, DEVICE, True)
    case.well(0, 0, 10 + DEVICE, DEVICE)
    return case


def notched_tie(name):
    """an ntap without Cont in a hole of a pSD ring, the P+ in the ring and 10 um away"""
    case = Case(name)
    ring = db.DPolygon(db.DBox(-1.0, -1.0, 1.5, 1.3))
    ring.insert_hole(db.DBox(-0.2, -0.2, 0.5, 0.5))
    case.cell.shapes(case.layers["pSD"]).insert(ring)
    case.tap(0, 0, False, False)
    case.box("Activ", 0.7, 0, 0.7 + DEVICE, DEVICE)
    case.contact(0.7 + TAP / 2, TAP / 2)
    case.device(10, 0, 10 + DEVICE, DEVICE, True)
    case.box("NWell", -1.4, -1.4, 10 + DEVICE + NWELL_OVER_ACTIV, 1.7)
    return case


def foreign_well(name):
    """two wells 1.24 um apart, the ntap in the lower one only"""
    case = Case(name)
    case.tap(0, 0, False)
    case.device(3, 0, 3 + DEVICE, DEVICE, True)
    case.well(0, 0, 3 + DEVICE, DEVICE)
    lift = DEVICE + 2 * NWELL_OVER_ACTIV + 1.24
    case.device(3, lift, 3 + DEVICE, lift + DEVICE, True)
    case.well(3, lift, 3 + DEVICE, lift + DEVICE)
    return case


# LU.b: N+ whose near corner is (dx, dy) from the ptap's far corner
def nplus_from_ptap(name, dx, dy, length=DEVICE, cont=True):
    case = Case(name)
    right, top = case.tap(-TAP, -TAP, True, cont)
    x1, y1 = right + dx, top + dy
    case.device(x1, y1, x1 + length, y1 + DEVICE, False)
    return case


CASES = {
    "lua_x_19p9": (lambda name: pplus_from_ntap(name, 19.9, 0), ()),
    "lua_x_20p1": (lambda name: pplus_from_ntap(name, 20.1, 0), ("LU.a",)),
    "lua_diag_15": (lambda name: pplus_from_ntap(name, 15.0, 15.0), ()),
    "lua_diag_19p9": (lambda name: pplus_from_ntap(name, 19.9, 19.9), ()),
    "lua_diag_20p1": (lambda name: pplus_from_ntap(name, 20.1, 20.1), ("LU.a",)),
    "lua_no_cont": (untapped_pplus, ("LU.a",)),
    "lua_foreign_well": (foreign_well, ("LU.a",)),
    "lua_notched_tie": (notched_tie, ("LU.a",)),
    "lub_x_19p9": (lambda name: nplus_from_ptap(name, 19.9, -DEVICE), ()),
    "lub_x_20p1": (lambda name: nplus_from_ptap(name, 20.1, -DEVICE), ("LU.b",)),
    "lub_diag_r4": (lambda name: nplus_from_ptap(name, 19.0, 7.87), ()),
    "lub_diag_9p3": (lambda name: nplus_from_ptap(name, 19.0, OCTAGON_CHAMFER - 19.0 - 0.02), ()),
    "lub_diag_9p4": (lambda name: nplus_from_ptap(name, 19.0, OCTAGON_CHAMFER - 19.0 + 0.08), ("LU.b",)),
    "lub_strip": (lambda name: nplus_from_ptap(name, 19.5, -DEVICE, 5.5), ()),
    "lub_strip_20p1": (lambda name: nplus_from_ptap(name, 20.1, -DEVICE, 4.9), ("LU.b",)),
    "lub_no_cont": (lambda name: nplus_from_ptap(name, 5.0, -DEVICE, cont=False), ("LU.b",)),
}


def write_schematic(folder):
    """the cases are tap and diffusion structures without gates, so their subcircuits list no device"""
    path = os.path.join(folder, "decks_taps_cases.cdl")
    lines = ["* schematic of the taps deck cases"]
    for name in CASES:
        lines += [f".SUBCKT {name} VDD VSS", ".ENDS"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def write(name, folder):
    build, _ = CASES[name]
    path = os.path.join(folder, f"decks_taps_{name}.gds")
    build(name).write(path)
    return path


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: decks_taps_cases.py OUTDIR")
    os.makedirs(sys.argv[1], exist_ok=True)
    print(write_schematic(sys.argv[1]))
    for case_name in CASES:
        print(write(case_name, sys.argv[1]))
