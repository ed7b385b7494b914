#----------------------------------------------------------------------
# test_tables.py   gm/ID tables against ngspice and their bounds
#----------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from zinlatch import spice, tables

ROOT = Path(__file__).resolve().parents[1]
SMALL_GRID = ROOT / "tests" / "cases" / "tables_small.toml"
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0}
KT = 1.380649e-23 * 300.15


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The small table of the tt corner, built once for the module."""
    out = tmp_path_factory.mktemp("tables")
    path = tables.build_corner(TT, tables.load_grid(SMALL_GRID), out)
    return out, tables.Table(path)


@pytest.fixture(scope="module")
def table(built):
    return built[1]


def device_line(device, name, drain, gate, source, body, width, length):
    subcircuit, _ = tables.DEVICES[device]
    return f"{name} {drain} {gate} {source} {body} {subcircuit} w={width} l={length} {tables.GEOMETRY}"


def printed(folder, lines, names):
    """Run a deck that prints the named values and return them in order."""
    library = spice.kit_library("sky130A")
    deck = "\n".join(["* table check", f".lib {library} tt", ".temp 27", *lines, ".end"]) + "\n"
    text = spice.run(folder, deck)
    values = []
    for name in names:
        found = re.search(rf"^{re.escape(name)} = ([-+0-9.e]+)", text, re.MULTILINE)
        assert found, f"{name} not printed"
        values.append(float(found.group(1)))
    return values


def operating_point(folder, device, width, length, vgs, vds):
    """Drain current and terminal gm of one device from ngspice, as magnitudes."""
    _, sign = tables.DEVICES[device]
    lines = [f"vg g 0 dc {sign * vgs} ac {sign}",
             f"vd d 0 {sign * vds}",
             device_line(device, "x1", "d", "g", "0", "0", width, length),
             ".control", "op", "print i(vd)", "ac lin 1 1e3 1e3", "print real(i(vd))", ".endc"]
    current, gm = printed(folder, lines, ["i(vd)", "real(i(vd))"])
    return abs(current), abs(gm)


#----------------------------------------------------------------------
# Against ngspice
#----------------------------------------------------------------------

MID_GRID = [
    pytest.param("nfet_01v8", 0.4, 0.91, id="nfet-L0.4-VGS0.91"),
    pytest.param("pfet_01v8", 0.4, 0.91, id="pfet-L0.4-VGS0.91",
                 marks=pytest.mark.xfail(strict=True, reason="listed miss: the kit's pfet threshold bends between "
                                                            "the table lengths 0.3 and 0.5 um, 2.6 % in ID")),
    pytest.param("nfet_01v8", 0.4, 0.61, id="nfet-L0.4-VGS0.61",
                 marks=pytest.mark.xfail(strict=True, reason="listed miss: near threshold the nfet's threshold bend "
                                                            "between 0.3 and 0.5 um costs about 12 % in ID")),
]


@pytest.mark.parametrize("device, length, vgs", MID_GRID)
def test_mid_grid_point(table, tmp_path, device, length, vgs):
    current, gm = operating_point(tmp_path, device, 1.0, length, vgs, 0.9)
    assert table.at(device, "id", length, vgs, 0.9) == pytest.approx(current, rel=0.02, abs=0)
    assert table.at(device, "gm", length, vgs, 0.9) == pytest.approx(gm, rel=0.02, abs=0)


@pytest.mark.parametrize("device, length, vgs", [("nfet_01v8", 0.3, 0.62), ("pfet_01v8", 0.3, 0.62),
                                                  ("pfet_01v8", 0.18, 1.6), ("nfet_01v8", 1.0, 0.4)])
def test_grid_point_reproduces(table, tmp_path, device, length, vgs):
    current, gm = operating_point(tmp_path, device, 1.0, length, vgs, 0.9)
    assert table.at(device, "id", length, vgs, 0.9) == pytest.approx(current, rel=1e-4, abs=0)
    assert table.at(device, "gm", length, vgs, 0.9) == pytest.approx(gm, rel=1e-4, abs=0)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_gm_id_against_finite_difference(table, tmp_path, device):
    vgs = table.vgs_for(device, 0.4, 10.0, 0.9)
    below, _ = operating_point(tmp_path / "below", device, 1.0, 0.4, vgs - 0.001, 0.9)
    above, _ = operating_point(tmp_path / "above", device, 1.0, 0.4, vgs + 0.001, 0.9)
    gm_id = (above - below) / 0.002 / math.sqrt(above * below)
    assert gm_id == pytest.approx(10.0, rel=0.05, abs=0)
    assert table.lookup(device, "gm", 0.4, 10.0, 0.9) / table.lookup(device, "id", 0.4, 10.0, 0.9) == pytest.approx(10.0, rel=1e-3)


def test_accuracy_report(table, tmp_path):
    points = (("nfet_01v8", None, 0.4, 0.91), ("pfet_01v8", None, 0.4, 0.91), ("nfet_01v8", 3.0, 0.5, 0.9))
    rows = tables.accuracy(table, TT, tmp_path / "accuracy", points=points)
    for row, (device, width, length, vgs) in zip(rows, points):
        width = width or 1.0
        current, gm = operating_point(tmp_path / f"{device}_{width}", device, width, length, vgs, 0.9)
        assert row["width"] == width
        assert row["id"] == pytest.approx(table.at(device, "id", length, vgs, 0.9, width=width) / current - 1, abs=1e-4)
        assert row["gm"] == pytest.approx(table.at(device, "gm", length, vgs, 0.9, width=width) / gm - 1, abs=1e-4)


def test_accuracy_without_output_fails(table, tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", lambda folder, deck: "accuracy done")
    with pytest.raises(tables.TablesError, match="no such file"):
        tables.accuracy(table, TT, tmp_path, points=(("nfet_01v8", None, 0.4, 0.91),))


def test_small_signal_against_ac(table, tmp_path):
    """Conductances and capacitances of one grid point against an AC run with each terminal driven in turn."""
    frequency = 1e6
    omega = 2 * math.pi * frequency
    lines = ["vg g 0 dc 0.9 ac 0", "vd d 0 dc 0.9 ac 0", "vs s 0 dc 0 ac 0", "vb b 0 dc 0 ac 0",
             device_line("nfet_01v8", "x1", "d", "g", "s", "b", 1.0, 0.5), ".control"]
    names = []
    for source in ("vg", "vd", "vs", "vb"):
        lines += [f"alter {source} ac = 1", f"ac lin 1 {frequency} {frequency}",
                  f"let {source}_gate = i(vg)", f"let {source}_drain = i(vd)",
                  f"print real({source}_gate) imag({source}_gate) real({source}_drain) imag({source}_drain)",
                  f"alter {source} ac = 0"]
        names += [f"real({source}_gate)", f"imag({source}_gate)", f"real({source}_drain)", f"imag({source}_drain)"]
    lines.append(".endc")
    values = dict(zip(names, printed(tmp_path, lines, names)))

    # A source's current runs into its positive node, so the current into a terminal is minus it.
    measured = {
        "gm": -values["real(vg_drain)"],
        "gds": -values["real(vd_drain)"],
        "gmb": -values["real(vb_drain)"],
        "cgg": -values["imag(vg_gate)"] / omega,
        "cgd": values["imag(vd_gate)"] / omega,
        "cgs": values["imag(vs_gate)"] / omega,
        "cdd": -values["imag(vd_drain)"] / omega,
    }
    for quantity, value in measured.items():
        assert value > 0, quantity
        assert table.at("nfet_01v8", quantity, 0.5, 0.9, 0.9) == pytest.approx(value, rel=0.05, abs=0), quantity


def test_noise_against_second_deck(table, tmp_path):
    """The drain thermal noise of one grid point from a deck that reads it through a gain of 1000."""
    lines = ["vg g 0 dc 0.9 ac 1", "vd d 0 0.9", "vm d dm 0",
             device_line("nfet_01v8", "x1", "dm", "g", "0", "0", 1.0, 0.5),
             "hout out 0 vm 1000",
             ".control", "noise v(out) vg lin 1 1e6 1e6 1"]
    names = []
    for source in tables.THERMAL:
        name = f"onoise.m.x1.msky130_fd_pr__nfet_01v8.{source}"
        lines.append(f'let n_{source} = "{name}"')
        lines.append(f"print n_{source}")
        names.append(f"n_{source}")
    lines.append(".endc")
    density = sum(value ** 2 for value in printed(tmp_path, lines, names)) / 1000 ** 2
    assert table.at("nfet_01v8", "sid", 0.5, 0.9, 0.9) == pytest.approx(density, rel=0.01, abs=0)

    # The excess noise factor in saturation, against 4kT gamma gm.
    gamma = density / (4 * KT * table.at("nfet_01v8", "gm", 0.5, 0.9, 0.9))
    assert 0.5 < gamma < 3


def test_width_scales(table):
    for quantity in ("id", "gm", "cgg", "sid"):
        assert table.at("nfet_01v8", quantity, 0.5, 0.9, 0.9, width=2.0) == pytest.approx(
            2 * table.at("nfet_01v8", quantity, 0.5, 0.9, 0.9), rel=1e-9)
    assert table.at("nfet_01v8", "vth", 0.5, 0.9, 0.9, width=2.0) == table.at("nfet_01v8", "vth", 0.5, 0.9, 0.9)


@pytest.mark.parametrize("device, width", [
    pytest.param("nfet_01v8", 3.0, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: scaling the 1 um table to 3 um leaves out the kit's width "
                            "dependence and reads the nfet 9.5 % low in ID")),
    pytest.param("pfet_01v8", 2.0, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: near its threshold the pfet's width dependence puts the scaled "
                            "1 um table 82 % high at 2 um")),
])
def test_width_against_ngspice(table, tmp_path, device, width):
    """Scaling the 1 um table to another width against a device of that width, within 5 %."""
    current, _ = operating_point(tmp_path, device, width, 0.5, 0.9, 0.9)
    assert table.at(device, "id", 0.5, 0.9, 0.9, width=width) == pytest.approx(current, rel=0.05, abs=0)


def test_table_holds_every_quantity(table):
    for device in tables.DEVICES:
        for quantity in tables.QUANTITIES:
            assert table.data[f"{device}.{quantity}"].shape == (6, 1, 3, 100)
    assert table.corner == "tt"


#----------------------------------------------------------------------
# Bounds
#----------------------------------------------------------------------

INSIDE = dict(device="nfet_01v8", quantity="id", length=0.5, vgs=0.9, vds=0.9, vsb=0.0)

PAST = [
    ("length", 0.1499), ("length", 1.0001),
    ("vgs", -0.0001), ("vgs", 1.9801),
    ("vds", -0.0001), ("vds", 0.9001),
    ("vsb", -0.0001), ("vsb", 0.0001),
]


@pytest.mark.parametrize("key, value", PAST)
def test_past_each_bound_fails(table, key, value):
    with pytest.raises(tables.TablesError, match="outside the table"):
        table.at(**(INSIDE | {key: value}))


@pytest.mark.parametrize("key, value", [("length", 0.15), ("length", 1.0), ("vgs", 0.0), ("vgs", 1.98),
                                        ("vds", 0.0), ("vds", 0.9)])
def test_on_each_bound_holds(table, key, value):
    assert math.isfinite(table.at(**(INSIDE | {key: value})))


def test_gm_id_just_past_its_range_fails(table):
    low, high = table.gm_id_range("nfet_01v8", 0.4, 0.9)
    assert 0 < low < 5 < 15 < high
    table.lookup("nfet_01v8", "id", 0.4, high - 0.01, 0.9)
    table.lookup("nfet_01v8", "id", 0.4, low + 0.01, 0.9)
    for value in (high + 0.01, low - 0.01):
        with pytest.raises(tables.TablesError, match="outside the table"):
            table.lookup("nfet_01v8", "id", 0.4, value, 0.9)


def test_gm_id_at_zero_drain_bias_fails(table):
    with pytest.raises(tables.TablesError, match="no current"):
        table.lookup("nfet_01v8", "id", 0.4, 10.0, 0.0)


def test_lookup_length_past_bound_fails(table):
    for length in (0.1499, 1.0001):
        with pytest.raises(tables.TablesError, match="outside the table"):
            table.lookup("nfet_01v8", "id", length, 10.0, 0.9)


def test_narrow_width_fails(table):
    with pytest.raises(tables.TablesError, match="0.42"):
        table.at(**INSIDE, width=0.419)
    table.at(**INSIDE, width=0.42)


def test_unknown_device_or_quantity_fails(table):
    with pytest.raises(tables.TablesError, match="no device"):
        table.at(**(INSIDE | {"device": "nokit_nfet"}))
    with pytest.raises(tables.TablesError, match="no quantity"):
        table.at(**(INSIDE | {"quantity": "ft"}))


#----------------------------------------------------------------------
# Worst and best picks, on synthetic tables
#----------------------------------------------------------------------

def synthetic(path, ratios):
    """A one-bias table whose gm/ID at each length follows the given curve against VGS."""
    vgs = np.linspace(0, 1.98, 100)
    count = len(ratios)
    arrays = {"length": np.array([0.15, 0.3, 1.0][:count]), "vgs": vgs, "vds": np.array([0.9]),
              "vsb": np.array([0.0]), "width": np.array(1.0), "corner": np.array("synthetic")}
    for device in tables.DEVICES:
        for quantity in tables.QUANTITIES:
            arrays[f"{device}.{quantity}"] = np.ones((count, 1, 1, len(vgs)))
        current = np.exp(np.linspace(-20, 0, len(vgs)))[None, :].repeat(count, axis=0)
        arrays[f"{device}.id"] = current[:, None, None, :]
        arrays[f"{device}.gm"] = (current * np.array(ratios))[:, None, None, :]
    np.savez(path, **arrays)
    return tables.Table(path)


def falling(top, bottom):
    return np.linspace(top, bottom, 100)


@pytest.mark.parametrize("order", [0, 1])
def test_range_takes_the_narrower_ends_in_either_order(tmp_path, order):
    curves = [falling(20, 2), falling(18, 3)]
    if order:
        curves.reverse()
    table = synthetic(tmp_path / "table.npz", curves)
    low, high = table.gm_id_range("nfet_01v8", 0.2, 0.9)
    assert (low, high) == pytest.approx((3, 18))


@pytest.mark.parametrize("leakage_peak", [25.0, 12.0])
def test_branch_starts_at_the_peak_nearest_the_top(tmp_path, leakage_peak):
    """A leakage-made rise towards VGS = 0, higher or lower than the true peak, is never part of the branch."""
    curve = np.concatenate([np.linspace(leakage_peak, 10, 20), np.linspace(10, 15, 20), np.linspace(15, 1, 60)])
    table = synthetic(tmp_path / "table.npz", [curve, curve])
    low, high = table.gm_id_range("nfet_01v8", 0.2, 0.9)
    assert high == pytest.approx(15)
    with pytest.raises(tables.TablesError, match="outside the table"):
        table.lookup("nfet_01v8", "id", 0.2, 16.0, 0.9)


def test_log_interpolation_keeps_to_the_positive_run(tmp_path):
    """An exponential gm is read exactly between grid points, and a leakage-made negative value near
    VGS = 0 is read linearly instead of failing."""
    table = synthetic(tmp_path / "table.npz", [falling(20, 2), falling(20, 2)])
    gm = np.exp(np.linspace(-20, 0, 100))
    gm[:3] = [-2e-11, -1e-11, 1e-12]
    table.data["nfet_01v8.gm"] = np.stack([gm, gm])[:, None, None, :]
    vgs = table.vgs
    between = (vgs[50] + vgs[51]) / 2
    assert table.at("nfet_01v8", "gm", 0.2, between, 0.9) == pytest.approx(math.sqrt(gm[50] * gm[51]), rel=1e-9)
    near_zero = (vgs[0] + vgs[1]) / 2
    assert table.at("nfet_01v8", "gm", 0.2, near_zero, 0.9) == pytest.approx(-1.5e-11, rel=0.1)


#----------------------------------------------------------------------
# ngspice output and stored tables that must fail
#----------------------------------------------------------------------

@pytest.fixture
def run_copy(built, tmp_path):
    out, _ = built
    folder = tmp_path / "tt"
    shutil.copytree(out / "run" / "tt", folder)
    return folder


def collect(folder):
    return tables.collect(folder, tables.load_grid(SMALL_GRID), TT)


def test_run_folder_collects(run_copy):
    assert collect(run_copy)["nfet_01v8.id"].shape == (6, 1, 3, 100)


def test_missing_output_fails(run_copy):
    (run_copy / "dc0.dat").unlink()
    with pytest.raises(tables.TablesError, match="no such file"):
        collect(run_copy)


@pytest.mark.parametrize("name", ["noise.dat", "gm.dat", "dc0.dat"])
def test_empty_output_fails(run_copy, name):
    (run_copy / name).write_text("")
    with pytest.raises(tables.TablesError, match="empty"):
        collect(run_copy)


def test_garbled_row_fails(run_copy):
    path = run_copy / "gds.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:40] + "nan x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TablesError, match=":6:"):
        collect(run_copy)


def test_short_output_fails(run_copy):
    path = run_copy / "noise.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(tables.TablesError, match="rows"):
        collect(run_copy)


def test_output_in_another_order_fails(run_copy):
    path = run_copy / "dc0.dat"
    lines = path.read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TablesError, match="grid"):
        collect(run_copy)


def test_device_wired_the_wrong_way_round_fails(run_copy):
    path = run_copy / "dc0.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    last = lines[-1].split()
    position = header.index("i(vmn0)")
    last[position] = str(-float(last[position]))
    lines[-1] = " ".join(last)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TablesError, match="wrong way round"):
        collect(run_copy)


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        tables.build_corner(TT, tables.load_grid(SMALL_GRID), tmp_path, kit="nokit")


def test_unknown_process_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        tables.build_corner(TT | {"process": "nokit"}, tables.load_grid(SMALL_GRID), tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TablesError, match="no such file"):
        tables.Table(tmp_path / "tt.npz")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tt.npz"
    path.write_text("not a table")
    with pytest.raises(tables.TablesError, match="not a table"):
        tables.Table(path)


def test_table_without_a_quantity_fails(table, tmp_path):
    path = tmp_path / "tt.npz"
    np.savez(path, **{key: value for key, value in table.data.items() if key != "pfet_01v8.sid"})
    with pytest.raises(tables.TablesError, match="pfet_01v8.sid"):
        tables.Table(path)


#----------------------------------------------------------------------
# Grid files
#----------------------------------------------------------------------

def grid_edited(tmp_path, old, new):
    text = SMALL_GRID.read_text()
    assert old in text
    path = tmp_path / "grid.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_grid_loads():
    grid = tables.load_grid(SMALL_GRID)
    assert len(grid.points("vgs")) == 100 and grid.points("vgs")[-1] == pytest.approx(1.98)


@pytest.mark.parametrize("old, new, message", [
    ("width     = 1.0", "", "missing keys"),
    ("width     = 1.0", "width = 1.0\nheight = 2.0", "unknown keys"),
    ("lengths   = [", "lengths   = [[", "Expected|Invalid|lengths"),
    ("vgs       = [0.0, 1.98, 0.02]", "vgs       = [0.0, 1.98, 0.07]", "whole number of steps"),
    ("vgs       = [0.0, 1.98, 0.02]", "vgs       = [0.0, 1.98, 0.0]", "whole number of steps"),
    ("vds       = [0.0, 0.9, 0.45]", "vds       = [0.0, 0.9]", "start, stop, step"),
    ("lengths   = [0.15, 0.18", "lengths   = [0.18, 0.15", "increasing"),
    ("lengths   = [0.15,", "lengths   = [0.14,", "0.15"),
    ("width     = 1.0", "width     = 0.41", "0.42"),
    ("frequency = 1e6", "frequency = -1e6", "positive"),
])
def test_bad_grid_fails(tmp_path, old, new, message):
    with pytest.raises(tables.TablesError, match=message):
        tables.load_grid(grid_edited(tmp_path, old, new))


def test_missing_grid_fails(tmp_path):
    with pytest.raises(tables.TablesError, match="no such file"):
        tables.load_grid(tmp_path / "grid.toml")
