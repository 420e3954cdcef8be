#!/usr/bin/env python3
"""Sizing sweep of amb_throttle_1 and amb_biasmirror at tt and ss, pre-layout."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"
SPICEINIT = Path(PDK_ROOT) / PDK / "libs.tech/ngspice/.spiceinit"

# corner: model section, vdd, temperature
CORNERS = {"tt": ("mos_tt", 1.20, 25), "ss": ("mos_ss", 1.08, 125)}
VCTRL = [round(0.50 + 0.05 * k, 2) for k in range(11)]
# wiring per routed net, from the extracted slice
WIRE_F = {"amb_throttle_1": {"n1": 2.5e-15, "X": 1.5e-15}}
JOBS = 4

# locked limits, ripple reported only
LIMITS = {
    "fall_ratio_min": (">=", 1.01),
    "tuning_range": (">=", 5.0),
    "mismatch_pct": ("<=", 10.0),
    "current_mismatch_pct": ("<=", 10.0),
    "supply_ua": ("<=", 6.7),
    "step_fast_ns": ("<=", 0.40),
    "step_slow_ns": (">=", 2.0),
    "bias_ripple_mv": (None, None),
}
TT_ONLY = ("step_fast_ns", "step_slow_ns")
MEAS = ("tplh", "tphl", "tgr", "tgf", "in_thr", "ip_thr", "i_mir",
        "nb0", "pb0", "nbmax", "nbmin", "pbmax", "pbmin")
NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"


def cdl_lines(path):
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def cdl_to_spice(path):
    """kit cdl to ngspice: devices become subcircuit calls, routed nets get wire load"""
    out, devices = [], {}
    wires, ports, cell = {}, [], None
    for number, line in cdl_lines(path):
        word = line.split()
        where = f"{path}:{number}"
        if not word or line.startswith("*"):
            out.append(line)
            continue
        if word[0].upper() == ".SUBCKT":
            if cell:
                raise ValueError(f"{where}: .SUBCKT inside {cell}")
            if len(word) < 3:
                raise ValueError(f"{where}: .SUBCKT without name or ports")
            cell, ports = word[1], word[2:]
            wires = WIRE_F.get(cell, {})
            out.append(line)
        elif word[0][0] in "Mm":
            if not cell:
                raise ValueError(f"{where}: device outside .SUBCKT")
            fields = sum("=" not in field for field in word[1:6])
            if fields < 5:
                raise ValueError(f"{where}: device with {fields} fields, needs 5")
            params = {}
            for parameter in word[6:]:
                key, equal, value = parameter.partition("=")
                if not key or not equal or not value or "=" in value:
                    raise ValueError(f"{where}: bad parameter {parameter!r}")
                params[key] = value
            devices[word[0]] = (word[5], params)
            out.append("X" + line)
        elif word[0].upper() == ".ENDS":
            if not cell:
                raise ValueError(f"{where}: .ENDS without .SUBCKT")
            for net, cap in wires.items():
                out.append(f"cwire_{net} {net} {ports[-1]} {cap:g}")
            out.append(line)
            cell = None
        else:
            out.append(line)
    if cell:
        raise ValueError(f"{path}: no .ENDS for {cell}")
    if not devices:
        raise ValueError(f"{path}: no .SUBCKT with devices")
    return "\n".join(out) + "\n", devices


def preamble(title, corner, throttle, mirror):
    """title, models, cells and supply shared by every sizing deck"""
    lib, vdd, temp = CORNERS[corner]
    return f"""* {title}
.lib cornerMOSlv.lib {lib}
{throttle}
{mirror}
.options num_threads=1
.temp {temp}
vdd vdd 0 {vdd}
"""


def deck(corner, vctrl, throttle, mirror, devices, half, step):
    vdd = CORNERS[corner][1]
    mid = vdd / 2
    end = 1 + 2 * half
    mnt, mns = devices["MNT"][1], devices["MNS"][1]
    mpt, mps = devices["MPT"][1], devices["MPS"][1]
    chain = "\n".join(f"xs{k} a{k} a{k + 1} nbias pbias vdd 0 amb_throttle_1" for k in range(1, 6))
    meas = [
        f".meas tran tplh trig v(a3) val={mid} rise=1 targ v(a4) val={mid} rise=1",
        f".meas tran tphl trig v(a3) val={mid} fall=1 targ v(a4) val={mid} fall=1",
        f".meas tran tgr trig v(a2) val={mid} rise=1 targ v(a5) val={mid} rise=1",
        f".meas tran tgf trig v(a2) val={mid} fall=1 targ v(a5) val={mid} fall=1",
        ".meas tran in_thr find i(vrn) at=0.5n",
        ".meas tran ip_thr find i(vrp) at=0.5n",
        ".meas tran i_mir find i(vddm) at=0.5n",
        ".meas tran nb0 find v(nbias) at=0.9n",
        ".meas tran pb0 find v(pbias) at=0.9n",
        f".meas tran nbmax max v(nbias) from=1n to={end}n",
        f".meas tran nbmin min v(nbias) from=1n to={end}n",
        f".meas tran pbmax max v(pbias) from=1n to={end}n",
        f".meas tran pbmin min v(pbias) from=1n to={end}n",
    ]
    head = preamble(f"amb_throttle_1 sizing {corner} vctrl {vctrl:.2f}", corner, throttle, mirror)
    return head + f"""vddm vddm 0 {vdd}
vctrl vctrl 0 {vctrl}
vin a1 0 pulse(0 {vdd} 1n 20p 20p {half}n {2 * half}n)
xm vctrl nbias pbias vddm 0 amb_biasmirror
* driver, group of three, load
{chain}
* replica throttles behind closed switches, drain at vdd/2
vrn rn 0 {mid}
xrn rn nbias rn2 0 sg13_lv_nmos w={mnt['w']} l={mnt['l']} ng=1
xrns rn2 vdd 0 0 sg13_lv_nmos w={mns['w']} l={mns['l']} ng=1
vrp rp 0 {mid}
xrp rp pbias rp1 vdd sg13_lv_pmos w={mpt['w']} l={mpt['l']} ng=1
xrps rp1 0 vdd vdd sg13_lv_pmos w={mps['w']} l={mps['l']} ng=1
.tran {step}p {end}n
{chr(10).join(meas)}
.end
"""


def simulate(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    (folder / "deck.log").write_text(proc.stdout + proc.stderr)
    return proc


def parse(stdout, names=MEAS):
    """measurements printed by ngspice, every one of names or ValueError"""
    values = {}
    for line in stdout.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if m and m.group(1).lower() in names:
            if not re.fullmatch(NUMBER, m.group(2)):
                raise ValueError(f"{m.group(1)}: not a number: {m.group(2)}")
            values[m.group(1).lower()] = float(m.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"missing {' '.join(missing)}")
    return values


def run(job):
    corner, vctrl, text, work = job
    folder = work / f"{corner}_{vctrl:.2f}"
    proc = simulate(text, folder)
    try:
        values = parse(proc.stdout)
    except ValueError as error:
        return corner, vctrl, None, f"{folder}: rc {proc.returncode}, {error}"
    if proc.returncode != 0:
        return corner, vctrl, None, f"{folder}: rc {proc.returncode}"
    return corner, vctrl, values, None


def row(m):
    tplh, tphl = m["tplh"], m["tphl"]
    i_n, i_p = abs(m["in_thr"]), abs(m["ip_thr"])
    return {
        "tplh": tplh, "tphl": tphl, "delay": (tplh + tphl) / 2,
        "mism": 200 * abs(tplh - tphl) / (tplh + tphl),
        "in": i_n, "ip": i_p, "bias": 200 * abs(i_n - i_p) / (i_n + i_p),
        "imir": abs(m["i_mir"]) * 1e6, "tgr": m["tgr"], "tgf": m["tgf"],
        "dn": 1e3 * max(m["nbmax"] - m["nb0"], m["nb0"] - m["nbmin"]),
        "dp": 1e3 * max(m["pbmax"] - m["pb0"], m["pb0"] - m["pbmin"]),
    }


def figures(rows, corner):
    r = [rows[(corner, v)] for v in VCTRL]
    delay = [x["delay"] for x in r]
    fast, slow = r[-1], r[0]
    return {
        "fall_ratio_min": min(a / b for a, b in zip(delay, delay[1:])),
        "tuning_range": delay[0] / delay[-1],
        "mismatch_pct": max(x["mism"] for x in r),
        "current_mismatch_pct": max(x["bias"] for x in r),
        "supply_ua": fast["imir"],
        "step_fast_ns": max(fast["tgr"], fast["tgf"]) * 1e9,
        "step_slow_ns": min(slow["tgr"], slow["tgf"]) * 1e9,
        "bias_ripple_mv": max(max(x["dn"], x["dp"]) for x in r),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cells", type=Path, default=ROOT / "cells")
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "sizing2")
    ap.add_argument("--half-period", type=float, default=120.0, help="input half period, ns")
    ap.add_argument("--step", type=float, default=20.0, help="largest time step, ps")
    args = ap.parse_args(argv)

    try:
        throttle, devices = cdl_to_spice(args.cells / "amb_throttle_1.cdl")
        mirror, _ = cdl_to_spice(args.cells / "amb_biasmirror.cdl")
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    jobs = [(c, v, deck(c, v, throttle, mirror, devices, args.half_period, args.step), args.work) for c in CORNERS for v in VCTRL]
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(run, jobs))
    errors = [e for *_, e in results if e]
    if errors:
        print("\n".join(errors), file=sys.stderr)
        return 1

    rows = {(corner, vctrl): row(m) for corner, vctrl, m, _ in results}

    rule = "====== ===== ====== ====== ====== ===== ===== ===== ===== ===== ====== ===== ====="
    print(rule)
    print("corner VCTRL tplh   tphl   delay  mism  In    Ip    match Imir  step   dN    dP")
    print("\\      V     ns     ns     ns     %     uA    uA    %     uA    ns     mV    mV")
    print(rule)
    for (corner, vctrl), x in rows.items():
        print(f"{corner:6} {vctrl:5.2f} {x['tplh'] * 1e9:6.2f} {x['tphl'] * 1e9:6.2f} "
              f"{x['delay'] * 1e9:6.2f} {x['mism']:5.1f} {x['in'] * 1e6:5.3f} {x['ip'] * 1e6:5.3f} "
              f"{x['bias']:5.1f} {x['imir']:5.2f} {(x['tgr'] + x['tgf']) * 0.5e9:6.2f} {x['dn']:5.1f} {x['dp']:5.1f}")
    print(rule)
    print()

    fig = {c: figures(rows, c) for c in CORNERS}
    rule = "==================== ====== ====== ========"
    print(rule)
    print("figure               tt     ss     limit")
    print(rule)
    for name, (sense, limit) in LIMITS.items():
        cells = [f"{fig[c][name]:6.3f}" if c == "tt" or name not in TT_ONLY else "      " for c in CORNERS]
        print(f"{name:20} {' '.join(cells)} {f'{sense} {limit:g}' if sense else 'none'}")
    print(rule)
    return 0


if __name__ == "__main__":
    sys.exit(main())
