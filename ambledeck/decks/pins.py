import math
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from ambledeck import geometry as geo  # noqa: E402
from ambledeck import lef as lef_view  # noqa: E402
from ambledeck.decks import common  # noqa: E402

GOAL = 2

RULES = [
    ("access", "every signal pin has at least one access point: a track crossing inside the pin where Via1 "
     "with its Metal1 enclosure fits in the pin and its Metal2 pad keeps M2.b and meets M2.d", False),
    ("access_points", f"access points per signal pin, {GOAL} as the goal", True),
    ("lef_missing", "every LEF pin is in the layout", False),
    ("lef_extra", "every layout pin is in the LEF", False),
    ("lef_shape", "every pin has the LEF's layers and shapes, to the nm", False),
]


class Rules:
    def __init__(self, layout):
        self.values = common.kit_rules()
        self.layout = layout
        self.via1_half = self.size("V1_a") // 2
        self.via1_m1 = (self.size("V1_c"), self.size("V1_c1"))
        self.via2_half = self.size("Vn_a") // 2
        self.via2_m2 = (self.size("Vn_c"), self.size("Vn_c1"))
        self.pad_half = self.via1_half + self.size("Mn_c")
        self.space = self.size("Mn_b")

        # the pad is stretched along one axis until it holds M2.d on its own
        step = 2 * self.size("grid")
        length = self.value("Mn_d") / (2 * self.pad_half * layout.dbu)
        self.pad_long = max(math.ceil(length / (step * layout.dbu) - 1e-9) * step // 2, self.pad_half)

    def value(self, key):
        if key not in self.values:
            raise common.DeckError(f"the kit's rule values have no {key}")
        return self.values[key]

    def size(self, key):
        return common.to_dbu(self.layout, self.value(key))


# lef
LEF_CACHE = {}


def read_lefs(paths):
    """the macros of every LEF, each file parsed once while it is unchanged"""
    macros = {}
    for path in paths:
        try:
            state = os.stat(path)
        except OSError as error:
            raise common.DeckError(f"{path}: cannot read LEF ({error})")
        key = (os.path.abspath(path), state.st_mtime_ns, state.st_size)
        if key not in LEF_CACHE:
            LEF_CACHE[key] = read_lef(path)
        macros.update(LEF_CACHE[key])
    return macros


def read_lef(path):
    """pins of every macro: {macro: {pin: {layer: [polygons in um]}}}"""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise common.DeckError(f"{path}: cannot read LEF ({error})")
    tokens = re.sub(r"#[^\n]*", "", text).replace(";", " ; ").split()
    macros = {}
    macro = pin = layer = None
    in_port = False
    index = 0
    while index < len(tokens):
        token = tokens[index]
        following = tokens[index + 1] if index + 1 < len(tokens) else None
        if in_port and token != "END":
            if ";" not in tokens[index:]:
                raise common.DeckError(f"{path}: {macro} pin {pin}: statement without ';'")
            end = tokens.index(";", index)
            statement = tokens[index:end]
            index = end + 1
            if statement[0] == "LAYER":
                layer = statement[1]
            elif statement[0] in ("RECT", "POLYGON"):
                if layer is None:
                    raise common.DeckError(f"{path}: {macro} pin {pin}: geometry before LAYER")
                numbers = statement[3:] if statement[1:2] == ["MASK"] else statement[1:]
                try:
                    values = [float(value) for value in numbers]
                except ValueError:
                    raise common.DeckError(f"{path}: {macro} pin {pin}: bad {statement[0]}")
                if statement[0] == "RECT" and len(values) == 4:
                    shape = db.DPolygon(db.DBox(*values))
                elif statement[0] == "POLYGON" and len(values) >= 6 and len(values) % 2 == 0:
                    shape = db.DPolygon([db.DPoint(values[k], values[k + 1]) for k in range(0, len(values), 2)])
                else:
                    raise common.DeckError(f"{path}: {macro} pin {pin}: bad {statement[0]}")
                macros[macro][pin].setdefault(layer, []).append(shape)
            elif statement[0] != "CLASS":
                raise common.DeckError(f"{path}: {macro} pin {pin}: cannot judge {statement[0]} in a PORT")
            continue
        if token == "PROPERTYDEFINITIONS" and macro is None:
            ends = [k for k in range(index, len(tokens) - 1) if tokens[k:k + 2] == ["END", "PROPERTYDEFINITIONS"]]
            if not ends:
                raise common.DeckError(f"{path}: PROPERTYDEFINITIONS without its END")
            index = ends[0] + 2
        elif token == "MACRO" and macro is None:
            macro = following
            macros[macro] = {}
            index += 2
        elif token == "PIN" and macro is not None and pin is None:
            pin = following
            macros[macro][pin] = {}
            index += 2
        elif token == "PORT" and pin is not None:
            in_port = True
            layer = None
            index += 1
        elif token == "END" and in_port:
            in_port = False
            index += 1
        elif token == "END" and pin is not None and following == pin:
            pin = None
            index += 2
        elif token == "END" and macro is not None and following == macro:
            macro = None
            index += 2
        else:
            index += 1
    if macro is not None or pin is not None:
        raise common.DeckError(f"{path}: LEF ends inside {macro or ''} {pin or ''}")
    return macros


def lef_region(layout, shapes):
    region = db.Region()
    for shape in shapes:
        region.insert(shape.to_itype(layout.dbu))
    return region.merged()


# access points
def crossings(layout, bbox, width):
    xs = [common.to_dbu(layout, x) for x in geo.vertical_tracks(width * layout.dbu)]
    ys = [common.to_dbu(layout, y) for y in geo.horizontal_tracks()]
    return [(x, y) for y in ys for x in xs if bbox.left <= x <= bbox.right and bbox.bottom <= y <= bbox.top]


def fits(metal, x, y, half, enclosures):
    for ex, ey in (enclosures, enclosures[::-1]):
        box = db.Box(x - half - ex, y - half - ey, x + half + ex, y + half + ey)
        if (db.Region(box) - metal).is_empty():
            return True
    return False


def pad_clear(rules, others, x, y):
    for hx, hy in ((rules.pad_half, rules.pad_long), (rules.pad_long, rules.pad_half)):
        pad = db.Region(db.Box(x - hx, y - hy, x + hx, y + hy))
        if others.interacting(pad).is_empty() and pad.separation_check(others, rules.space).is_empty():
            return True
    return False


def access_points(layout, cell, rules, metal_by_layer, width):
    """track crossings where the pin can be reached, in dbu"""
    points = []
    metal2 = common.region(layout, cell, "Metal2").merged()
    via1 = common.region(layout, cell, "Via1")
    for layer, metal in metal_by_layer.items():
        metal = metal.merged()
        for x, y in crossings(layout, metal.bbox(), width):
            if layer == "Metal2":
                if fits(metal, x, y, rules.via2_half, rules.via2_m2):
                    points.append((x, y))
                continue
            if not fits(metal, x, y, rules.via1_half, rules.via1_m1):
                continue
            own = metal2.interacting(via1.interacting(metal))
            if pad_clear(rules, metal2 - own, x, y):
                points.append((x, y))
    return points


def slice_findings(layout, cell, rules, macros, schematic):
    common.require_layers(layout, cell, schematic)
    common.check_rectilinear(layout, cell, lef_view.PIN_LAYERS)
    try:
        pins, _ = lef_view.pin_shapes(layout, cell)
    except lef_view.ViewError as error:
        raise common.DeckError(str(error))
    width = common.region(layout, cell, "prBoundary").bbox().width()
    findings = []
    counts = {}

    # access
    for name in sorted(pins):
        if name in lef_view.POWER:
            continue
        points = access_points(layout, cell, rules, pins[name], width)
        counts[name] = len(points)
        half = rules.via1_half
        markers = [db.Box(x - half, y - half, x + half, y + half).to_dtype(layout.dbu) for x, y in points]
        findings.append(("access_points", f"pin {name}: {len(points)} access points, goal {GOAL}", markers))
        if not points:
            shapes = [polygon.to_dtype(layout.dbu) for metal in pins[name].values() for polygon in metal.each()]
            findings.append(("access", f"pin {name} has no access point", shapes))

    # lef
    if macros is not None:
        if cell.name not in macros:
            if common.is_kit(cell):
                return findings, counts
            raise common.DeckError(f"the LEF has no MACRO {cell.name}")
        abstract = macros[cell.name]
        for name in sorted(set(abstract) - set(pins)):
            shapes = [shape for layer in abstract[name].values() for shape in layer]
            findings.append(("lef_missing", f"LEF pin {name} is not in the layout", shapes))
        for name in sorted(set(pins) - set(abstract)):
            shapes = [polygon.to_dtype(layout.dbu) for metal in pins[name].values() for polygon in metal.each()]
            findings.append(("lef_extra", f"layout pin {name} is not in the LEF", shapes))
        for name in sorted(set(pins) & set(abstract)):
            for layer in sorted(set(pins[name]) | set(abstract[name])):
                drawn = pins[name].get(layer, db.Region()).merged()
                written = lef_region(layout, abstract[name].get(layer, []))
                difference = drawn ^ written
                if difference.is_empty():
                    continue
                if drawn.is_empty() or written.is_empty():
                    where = "LEF" if drawn.is_empty() else "layout"
                    message = f"pin {name} is on {layer} in the {where} only"
                else:
                    message = f"pin {name} on {layer} differs from the LEF by {difference.area() * layout.dbu ** 2 * 1e6:.0f} nm2"
                findings.append(("lef_shape", message, [polygon.to_dtype(layout.dbu) for polygon in difference.each()]))
    return findings, counts


def check(layout, top, report, settings):
    rules = Rules(layout)
    macros = read_lefs(settings["lef"]) if settings.get("lef") else None
    cache = {}
    for name, cell, placement in common.placed_slices(layout, top, settings["schematic"]):
        if cell.cell_index() not in cache:
            cache[cell.cell_index()] = slice_findings(layout, cell, rules, macros, settings["schematic"])
        findings, counts = cache[cell.cell_index()]
        for rule, message, shapes in findings:
            report.add(rule, name, message, common.transformed(shapes, placement), kit=common.is_kit(cell))
        listed = ", ".join(f"{pin} {count}" for pin, count in counts.items()) or "no signal pins"
        report.note(f"access points {name}: {listed}")


if __name__ == "__main__":
    sys.exit(common.main("pins", RULES, check, globals(), sys.argv[1:]))
