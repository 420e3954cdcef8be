import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
import size_throttle as sizing

CELLS = ROOT / "cells"
CDL = """.SUBCKT amb_throttle_1 A X NBIAS PBIAS VDD VSS
MNT n1 NBIAS n2 VSS sg13_lv_nmos m=1 w=300.00n l=700.00n ng=1
MNS n2 A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
"""
GOOD = {"tplh": 1.6e-9, "tphl": 1.5e-9, "tgr": 4.8e-9, "tgf": 4.6e-9, "in_thr": -2.1e-6,
        "ip_thr": 2.2e-6, "i_mir": -5.0e-6, "nb0": 0.438, "pb0": 0.510, "nbmax": 0.458,
        "nbmin": 0.418, "pbmax": 0.514, "pbmin": 0.506}


def stdout(values=GOOD):
    return "".join(f"{name:20}=  {value:e}\n" for name, value in values.items())


def sweep(**columns):
    """rows of one corner, delay falling 10 % a step"""
    count = len(sizing.VCTRL)
    table = {name: [value] * count for name, value in
             {"mism": 1.0, "bias": 1.0, "imir": 5.0, "tgr": 3e-9, "tgf": 3e-9, "dn": 1.0, "dp": 1.0}.items()}
    table["delay"] = falling([1.1] * (count - 1))
    table.update(columns)
    return {("tt", vctrl): {name: table[name][index] for name in table}
            for index, vctrl in enumerate(sizing.VCTRL)}


def ends(first, last, middle, count=len(sizing.VCTRL)):
    return [first] + [middle] * (count - 2) + [last]


def falling(ratios):
    delay = [10e-9]
    for ratio in ratios:
        delay.append(delay[-1] / ratio)
    return delay


# figures

@pytest.mark.parametrize("first, last", [(1.02, 1.05), (1.05, 1.02)])
def test_least_neighbour_ratio(first, last):
    delay = falling(ends(first, last, 1.1, len(sizing.VCTRL) - 1))
    assert sizing.figures(sweep(delay=delay), "tt")["fall_ratio_min"] == pytest.approx(1.02)


def test_delay_rising_gives_ratio_below_one():
    delay = falling([1.1] * 5 + [0.97] + [1.1] * 4)
    assert sizing.figures(sweep(delay=delay), "tt")["fall_ratio_min"] == pytest.approx(0.97)


@pytest.mark.parametrize("column, figure", [("mism", "mismatch_pct"), ("bias", "current_mismatch_pct")])
@pytest.mark.parametrize("first, last", [(7.0, 4.0), (4.0, 7.0)])
def test_greatest_mismatch(column, figure, first, last):
    assert sizing.figures(sweep(**{column: ends(first, last, 1.0)}), "tt")[figure] == 7.0


@pytest.mark.parametrize("dn, dp", [((9, 3), (2, 6)), ((2, 6), (9, 3)), ((3, 9), (6, 2)), ((6, 2), (3, 9))])
def test_greater_ripple(dn, dp):
    assert sizing.figures(sweep(dn=ends(*dn, 1.0), dp=ends(*dp, 1.0)), "tt")["bias_ripple_mv"] == 9


@pytest.mark.parametrize("rise, fall", [(0.5e-9, 0.4e-9), (0.4e-9, 0.5e-9)])
def test_fast_step_takes_greater_edge(rise, fall):
    figure = sizing.figures(sweep(tgr=ends(9e-9, rise, 9e-9), tgf=ends(9e-9, fall, 9e-9)), "tt")
    assert figure["step_fast_ns"] == pytest.approx(0.5)


@pytest.mark.parametrize("rise, fall", [(3e-9, 2.5e-9), (2.5e-9, 3e-9)])
def test_slow_step_takes_smaller_edge(rise, fall):
    figure = sizing.figures(sweep(tgr=ends(rise, 0.1e-9, 0.1e-9), tgf=ends(fall, 0.1e-9, 0.1e-9)), "tt")
    assert figure["step_slow_ns"] == pytest.approx(2.5)


def test_missing_point_fails():
    rows = sweep()
    del rows[("tt", 0.75)]
    with pytest.raises(KeyError):
        sizing.figures(rows, "tt")


# rows

@pytest.mark.parametrize("top, bottom", [(0.458, 0.428), (0.448, 0.418)])
def test_row_takes_greater_deviation(top, bottom):
    values = sizing.row(dict(GOOD, nbmax=top, nbmin=bottom, pbmax=top + 0.072, pbmin=bottom + 0.072))
    assert values["dn"] == pytest.approx(20)
    assert values["dp"] == pytest.approx(20)


@pytest.mark.parametrize("rise, fall", [(1.1e-9, 0.9e-9), (0.9e-9, 1.1e-9)])
def test_row_delay_mismatch_either_order(rise, fall):
    assert sizing.row(dict(GOOD, tplh=rise, tphl=fall))["mism"] == pytest.approx(20)


@pytest.mark.parametrize("nmos, pmos", [(-2.2e-6, 1.8e-6), (-1.8e-6, 2.2e-6)])
def test_row_current_mismatch_either_order(nmos, pmos):
    assert sizing.row(dict(GOOD, in_thr=nmos, ip_thr=pmos))["bias"] == pytest.approx(20)


def test_row_missing_measurement_fails():
    values = dict(GOOD)
    del values["pbmin"]
    with pytest.raises(KeyError):
        sizing.row(values)


# ngspice output

def test_parse():
    assert sizing.parse(stdout() + "tplh = 1.6e-09 targ= 5.6e-09 trig= 4.0e-09\n") == GOOD


@pytest.mark.parametrize("name", sizing.MEAS)
def test_parse_missing_measurement_fails(name):
    text = stdout({key: value for key, value in GOOD.items() if key != name})
    text += f" .meas tran {name} find v(x) at=1n failed!\n"
    with pytest.raises(ValueError, match=f"missing {name}"):
        sizing.parse(text)


@pytest.mark.parametrize("number", ["1.6x3e-09", "1.6.3", "failed", "nan", "inf", "e-9"])
def test_parse_garbled_number_fails(number):
    with pytest.raises(ValueError, match="tgr: not a number"):
        sizing.parse(stdout() + f"tgr = {number}\n")


# cdl

def cdl(tmp_path, text):
    path = tmp_path / "cell.cdl"
    path.write_text(text)
    return sizing.cdl_to_spice(path)


def test_cdl_to_spice():
    text, devices = sizing.cdl_to_spice(CELLS / "amb_throttle_1.cdl")
    assert devices["MNT"] == ("sg13_lv_nmos", {"m": "1", "w": "300.00n", "l": "700.00n", "ng": "1"})
    assert "XMNT n1 NBIAS n2 VSS sg13_lv_nmos" in text
    assert "cwire_n1 n1 VSS 2.5e-15" in text
    assert "cwire_X X VSS 1.5e-15" in text


def test_cdl_continuation(tmp_path):
    _, devices = cdl(tmp_path, CDL.replace(" w=300.00n l=700.00n", "\n+ w=300.00n l=700.00n"))
    assert devices["MNT"][1]["l"] == "700.00n"


def test_cdl_device_without_parameters(tmp_path):
    _, devices = cdl(tmp_path, CDL.replace(" m=1 w=300.00n l=700.00n ng=1", ""))
    assert devices["MNT"] == ("sg13_lv_nmos", {})


@pytest.mark.parametrize("old, new, message", [
    ("MNT n1 NBIAS n2 VSS sg13_lv_nmos", "MNT n1 NBIAS n2 sg13_lv_nmos", "device with 4 fields"),
    ("MNT n1 NBIAS n2 VSS sg13_lv_nmos", "MNT n1 NBIAS n2 VSS", "device with 4 fields"),
    ("sg13_lv_nmos m=1 w=300.00n l=700", "sg13_lv_nmos bulk m=1 w=300.00n l=700", "bad parameter 'bulk'"),
    ("w=300.00n l=700", "w300.00n l=700", "bad parameter 'w300.00n'"),
    ("w=300.00n l=700", "w= l=700", "bad parameter 'w='"),
    ("w=300.00n l=700", "w=300.00n l=7=00", "bad parameter 'l=7=00.00n'"),
    (".SUBCKT amb_throttle_1 A X NBIAS PBIAS VDD VSS\n", "", "device outside .SUBCKT"),
    (".ENDS\n", "", "no .ENDS"),
    (".SUBCKT amb_throttle_1 A X NBIAS PBIAS VDD VSS", ".SUBCKT amb_throttle_1", ".SUBCKT without"),
])
def test_garbled_cdl_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        cdl(tmp_path, CDL.replace(old, new))


def test_cdl_without_subckt_fails(tmp_path):
    with pytest.raises(ValueError, match="no .SUBCKT"):
        cdl(tmp_path, "* nothing here\n")


def test_missing_cdl_fails(tmp_path, capsys):
    with pytest.raises(FileNotFoundError):
        sizing.cdl_to_spice(tmp_path / "absent.cdl")
    assert sizing.main(["--cells", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert "amb_throttle_1.cdl" in capsys.readouterr().err


# main without ngspice

@pytest.mark.parametrize("text, code, message", [
    (stdout(), 0, None),
    (stdout({key: value for key, value in GOOD.items() if key != "nbmin"}), 0, "missing nbmin"),
    (stdout(), 1, "rc 1"),
], ids=["good", "missing", "failed"])
def test_main(tmp_path, monkeypatch, capsys, text, code, message):
    monkeypatch.setattr(sizing, "simulate", lambda deck, folder: SimpleNamespace(stdout=text, returncode=code))
    result = sizing.main(["--work", str(tmp_path)])
    out, err = capsys.readouterr()
    if message:
        assert result == 1
        assert message in err
    else:
        assert result == 0
        assert "bias_ripple_mv" in out


# bias ripple by hand

def square_um(parameters):
    scale = {"u": 1.0, "n": 1e-3}
    width, length = (float(parameters[key][:-1]) * scale[parameters[key][-1]] for key in ("w", "l"))
    return width * length


def test_bias_ripple_by_hand(tmp_path):
    vdd = sizing.CORNERS["tt"][1]
    throttle, stage = sizing.cdl_to_spice(CELLS / "amb_throttle_1.cdl")
    mirror, bias = sizing.cdl_to_spice(CELLS / "amb_biasmirror.cdl")
    text = sizing.preamble("one stage on the mirror", "tt", throttle, mirror) + f"""vctrl vctrl 0 1.00
vin a 0 pulse(0 {vdd} 1n 20p 20p 20n 40n)
xm vctrl nbias pbias vdd 0 amb_biasmirror
xs a x nbias pbias vdd 0 amb_throttle_1
.meas tran nb0 find v(nbias) at=0.9n
.meas tran nbmax max v(nbias) from=1n to=41n
.meas tran nbmin min v(nbias) from=1n to=41n
.control
op
let cgs = @n.xm.xmnd.nsg13_lv_nmos[cgs]
let cgg = @n.xm.xmnd.nsg13_lv_nmos[cgg]
let idle = v(xs.n2)
print cgs cgg idle
tran 20p 41n
.endc
.end
"""
    result = sizing.simulate(text, tmp_path)
    assert result.returncode == 0
    values = sizing.parse(result.stdout, ("cgs", "cgg", "idle", "nb0", "nbmax", "nbmin"))
    area_mnd, area_mnt = square_um(bias["MND"][1]), square_um(stage["MNT"][1])
    # Q = cgs/area * area(MNT) * idle/2: MNS pulls n2 from idle to 0, cgs of MNT ramps from 0
    # C(NBIAS) = cgg/area * (area(MND) + area(MNT)), per area from MND at the vgs of MNT; dV = Q / C
    charge = 0.5 * values["cgs"] / area_mnd * area_mnt * values["idle"]
    estimate = 1e3 * charge / (values["cgg"] / area_mnd * (area_mnd + area_mnt))
    dip = 1e3 * (values["nb0"] - values["nbmin"])
    ripple = 1e3 * max(values["nbmax"] - values["nb0"], values["nb0"] - values["nbmin"])
    print(f"Q {charge * 1e15:.3f} fC, estimate {estimate:.2f} mV, dip {dip:.2f} mV, dN {ripple:.2f} mV")
    # 1.5: junction and overlap caps, drain coupling, linear ramp
    assert 1 / 1.5 < dip / estimate < 1.5
    assert 1 / 1.5 < ripple / estimate < 1.5
