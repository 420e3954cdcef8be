import os
import platform
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
from lclayout import tech_util

ROOT = Path(__file__).resolve().parents[1]
TECH_FILE = ROOT / "tech" / "sg13g2_lclayout.py"
TAP_FAILURE = "Well-taps could not be routed"
LOG_ERROR = re.compile(r"^\S+ \S+\s+\S+\s+ERROR: ", re.MULTILINE)


def fail(message):
    sys.exit(f"lclayout_cell: {message}")


def write_lclayout_netlist(tech, cell, source, target):
    # read and check
    netlist = db.Netlist()
    try:
        netlist.read(str(source), db.NetlistSpiceReader())
    except RuntimeError as error:
        fail(f"cannot read {source}: {error}")
    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        fail(f"{source} has no subckt {cell}")
    if list(circuit.each_subcircuit()):
        fail(f"{cell}: lclayout lays out transistors only, not subckt calls")

    # rename devices
    # lclayout takes the channel type from the model's first letter
    models = {tech.nmos_device: "nmos", tech.pmos_device: "pmos"}
    for device in circuit.each_device():
        model = device.device_class().name.lower()
        if model not in models:
            fail(f"{cell}: device {device.expanded_name()} is {model}, not {' or '.join(models)}")
    pattern = re.compile(r"\b(" + "|".join(models) + r")\b", re.IGNORECASE)
    target.write_text(pattern.sub(lambda match: models[match.group(1).lower()], source.read_text()))


def run_lclayout(cell, netlist, workdir):
    command = [str(Path(sys.executable).with_name("lclayout")), "--cell", cell, "--netlist", str(netlist),
               "--tech", str(TECH_FILE), "--output-dir", str(workdir)]
    # lclayout's placement follows set order, and python 3.11 hashes None by address: fix both
    environment = dict(os.environ, PYTHONHASHSEED="0")
    if shutil.which("setarch"):
        command = ["setarch", platform.machine(), "--addr-no-randomize"] + command
    result = subprocess.run(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    # check the log
    log = result.stdout
    tail = "\n".join(log.splitlines()[-20:])
    if result.returncode != 0:
        fail(f"lclayout failed on {cell} (exit {result.returncode}):\n{tail}")
    # lclayout 0.0.18 exits 0 after both of these
    if TAP_FAILURE in log:
        fail(f"lclayout on {cell}: {TAP_FAILURE}")
    if LOG_ERROR.search(log):
        fail(f"lclayout reported errors on {cell}:\n{tail}")


def finish_layout(tech, cell_name, source, target):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(cell_name)
    if cell is None:
        fail(f"lclayout wrote no cell {cell_name}")
    layer = {name: layout.layer(*numbers) for name, numbers in tech.layers.items()}

    # layer access
    def region(name):
        return db.Region(cell.shapes(layer[name]))

    def replace(name, shapes):
        cell.shapes(layer[name]).clear()
        cell.shapes(layer[name]).insert(shapes)

    # outline and rails
    metal = region("Metal1")
    outline = region("prBoundary").bbox()
    if outline.empty():
        outline = db.Box(0, 0, metal.bbox().right, tech.unit_cell_height)
        cell.shapes(layer["prBoundary"]).insert(outline)
    width, height = outline.width(), outline.height()
    rails = db.Region()
    for y in (0, height):
        rails.insert(db.Box(0, y - tech.power_rail_width // 2, width, y + tech.power_rail_width // 2))

    # find taps
    # a tap is Activ that no GatPoly crosses; its Cont and the Metal1 serving only it go too
    activ = region("Activ").merged()
    taps = activ.not_interacting(region("GatPoly"))
    contacts = region("Cont")
    tap_contacts = contacts.interacting(taps)
    device_contacts = contacts - tap_contacts
    tap_metal = db.Region()
    for piece in (metal - rails).each_merged():
        piece = db.Region(piece)
        if (piece.interacting(tap_contacts).is_empty() or not piece.interacting(device_contacts).is_empty()
                or not piece.interacting(region("Via1")).is_empty()):
            continue
        tap_metal += piece
    devices = activ - taps

    # rows inside the bands
    for box in (polygon.bbox() for polygon in devices.each()):
        if box.bottom < tech.pmos_bottom_min and box.top > tech.nmos_top_max:
            fail(f"{cell_name}: Activ {box} reaches across the well edge; the transistor is too wide")

    # strip taps, redraw bands
    replace("Activ", devices)
    replace("Cont", contacts - tap_contacts)
    replace("Metal1", metal - tap_metal)
    replace("NWell", db.Box(-tech.nwell_overhang, tech.nwell_band[0], width + tech.nwell_overhang,
                            tech.nwell_band[1]))
    replace("pSD", db.Box(-tech.psd_overhang, tech.psd_band[0], width + tech.psd_overhang, tech.psd_band[1]))

    # drop texts off text layers
    for name, index in layer.items():
        if not name.endswith(".text"):
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)

    layout.write(str(target))
    if taps.count():
        print(f"lclayout_cell: {cell_name}: removed well taps: {taps.count()}")


def main():
    if len(sys.argv) != 4:
        sys.exit(f"usage: {sys.argv[0]} CELL NETLIST OUTDIR")
    cell, netlist, outdir = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    if not netlist.is_file():
        fail(f"no netlist {netlist}")
    # clear old results
    outdir.mkdir(parents=True, exist_ok=True)
    for suffix in (".gds", ".lef"):
        (outdir / f"{cell}{suffix}").unlink(missing_ok=True)

    # lay out and finish
    tech = tech_util.load_tech_file(str(TECH_FILE))
    with tempfile.TemporaryDirectory(prefix="lclayout_") as workdir:
        workdir = Path(workdir)
        write_lclayout_netlist(tech, cell, netlist, workdir / netlist.name)
        run_lclayout(cell, workdir / netlist.name, workdir)
        finish_layout(tech, cell, workdir / f"{cell}.gds", outdir / f"{cell}.gds")
        lef = workdir / f"{cell}.lef"
        if lef.exists():
            # lclayout upper-cases the macro name
            name = re.compile(rf"^(\s*(?:MACRO|FOREIGN|END) ){re.escape(cell.upper())}\b", re.MULTILINE)
            (outdir / lef.name).write_text(name.sub(lambda match: match.group(1) + cell, lef.read_text()))


if __name__ == "__main__":
    main()
