#----------------------------------------------------------------------
# test_writer.py   schematic drawing, its wiring and the symbol
#----------------------------------------------------------------------

import re
import shutil

import pytest

import decks
from zinlatch import runs, sizes, writer

ROOT = decks.ROOT
TOPOLOGIES = {
    "drawn":          ROOT / "sizes" / "strongarm_sa.toml",
    "no_pq":          ROOT / "sizes" / "strongarm_sa.attempt1_nopq.toml",
    "two_step":       ROOT / "sizes" / "strongarm_sa.attempt2_two_step.toml",
    "two_step_no_pq": ROOT / "sizes" / "strongarm_sa.study_q01.toml",
    "isolation":      ROOT / "sizes" / "strongarm_sa.attempt3_isolation.toml",
}
KIT_SYMBOLS = decks.LIBRARY / "libs.tech" / "xschem" / "sky130_fd_pr"
INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]*)\} (?P<x>\S+) (?P<y>\S+) (?P<rot>\d) (?P<flip>\d) \{(?P<attributes>[^}]*)\}",
                      re.MULTILINE)
WIRE = re.compile(r"^N (\S+) (\S+) (\S+) (\S+) \{lab=(\S+)\}$", re.MULTILINE)


def placed(offset, x, y, rotation, flip):
    """A symbol's pin as xschem places it: mirrored first, then turned in steps of 90 degrees."""
    dx, dy = offset
    if flip:
        dx = -dx
    dx, dy = {0: (dx, dy), 1: (-dy, dx), 2: (-dx, -dy), 3: (dy, -dx)}[rotation]
    return (x + dx, y + dy)


def parse(text, table):
    """Pins as (point, net, owner) and wires as (net, start, end) of a written schematic."""
    rows = {row[0]: row for row in sizes.devices(table)}
    pins, wires = [], []
    for match in INSTANCE.finditer(text):
        x, y = float(match["x"]), float(match["y"])
        rotation, flip = int(match["rot"]), int(match["flip"])
        attributes = match["attributes"]
        name = re.search(r"\bname=(\S+)", attributes)[1]
        if match["symbol"].startswith("sky130_fd_pr/"):
            model = match["symbol"].removeprefix("sky130_fd_pr/").removesuffix(".sym")
            for pin, net in zip("dgsb", rows[name][2:]):
                pins.append((placed(writer.PIN_OFFSETS[model][pin], x, y, rotation, flip), net, f"{name} {pin}"))
        else:
            net = re.search(r"\blab=(\S+)", attributes)[1]
            pins.append((placed((0, 0), x, y, rotation, flip), net, f"{match['symbol']} {net}"))
    for x1, y1, x2, y2, net in WIRE.findall(text):
        wires.append((net, (float(x1), float(y1)), (float(x2), float(y2))))
    return pins, wires


def inside(point, start, end):
    (x, y), (x1, y1), (x2, y2) = point, start, end
    if point in (start, end) or (x - x1) * (y2 - y1) != (y - y1) * (x2 - x1):
        return False
    return min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)


def drawn(key):
    table = sizes.load(TOPOLOGIES[key])
    return table, writer.schematic(table, str(TOPOLOGIES[key].relative_to(ROOT)))


def connections(pins, wires):
    """{device pin owner: the set of names on its joined piece}"""
    parent = {}

    def root(point):
        parent.setdefault(point, point)
        while parent[point] != point:
            point = parent[point]
        return point

    for _, start, end in wires:
        parent[root(start)] = root(end)
    names = {}
    for point, net, owner in pins:
        if not owner.startswith("M"):
            names.setdefault(root(point), set()).add(net)
    return {owner: names.get(root(point), set()) for point, _, owner in pins if owner.startswith("M")}


#----------------------------------------------------------------------
# Kit symbols
#----------------------------------------------------------------------

@pytest.mark.parametrize("model", sorted(writer.PIN_OFFSETS))
def test_pin_offsets_are_those_of_the_kit_symbols(model):
    text = decks.need(KIT_SYMBOLS / f"{model}.sym").read_text()
    boxes = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w)", text, re.MULTILINE)
    offsets = {name.lower(): ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2) for x1, y1, x2, y2, name in boxes}
    assert offsets == writer.PIN_OFFSETS[model]


#----------------------------------------------------------------------
# Wiring of every topology
#----------------------------------------------------------------------

@pytest.mark.parametrize("key", sorted(TOPOLOGIES))
def test_every_wire_end_lands_on_a_pin_or_another_end(key):
    table, text = drawn(key)
    pins, wires = parse(text, table)
    ends = [point for _, start, end in wires for point in (start, end)]
    pin_points = {point for point, _, _ in pins}
    for point in ends:
        assert point in pin_points or ends.count(point) > 1, point


@pytest.mark.parametrize("key", sorted(TOPOLOGIES))
def test_no_pin_or_wire_end_lies_along_a_wire(key):
    table, text = drawn(key)
    pins, wires = parse(text, table)
    points = {point for point, _, _ in pins} | {point for _, start, end in wires for point in (start, end)}
    for net, start, end in wires:
        assert not [point for point in points if inside(point, start, end)], (net, start, end)


@pytest.mark.parametrize("key", sorted(TOPOLOGIES))
def test_no_point_holds_two_nets(key):
    table, text = drawn(key)
    pins, wires = parse(text, table)
    nets = {}
    for point, net, _ in pins:
        nets.setdefault(point, set()).add(net)
    for net, start, end in wires:
        for point in (start, end):
            nets.setdefault(point, set()).add(net)
    assert {point: found for point, found in nets.items() if len(found) > 1} == {}


@pytest.mark.parametrize("key", sorted(TOPOLOGIES))
def test_every_device_pin_is_reached_and_named_by_its_own_net(key):
    table, text = drawn(key)
    pins, wires = parse(text, table)
    named = connections(pins, wires)
    expected = {f"{name} {pin}": net for name, _, *nets in sizes.devices(table) for pin, net in zip("dgsb", nets)}
    assert {owner: sorted(found) for owner, found in named.items()} == {owner: [net] for owner, net in expected.items()}


@pytest.mark.parametrize("key", sorted(TOPOLOGIES))
def test_every_port_is_drawn_once(key):
    _, text = drawn(key)
    ports = re.findall(r"^C \{(ipin|opin|iopin)\.sym\} .* \{name=p\d+ lab=(\w+)\}$", text, re.MULTILINE)
    assert [port for _, port in ports] == [port for port, _ in sizes.PORTS]
    assert [symbol for symbol, _ in ports] == [writer.PIN_SYMBOLS[direction].removesuffix(".sym")
                                               for _, direction in sizes.PORTS]


def test_latch_stacks_up_from_the_tail():
    table, text = drawn("drawn")
    places = {re.search(r"name=(\w+)", match["attributes"])[1]: (float(match["x"]), float(match["y"]))
              for match in INSTANCE.finditer(text) if match["symbol"].startswith("sky130_fd_pr/")}
    assert places["Mtail"][1] > places["Minp"][1] > places["Mnlp"][1] > places["Mplp"][1]
    assert places["Minp"][1] == places["Minn"][1] and places["Minp"][0] < 0 < places["Minn"][0]
    assert places["Mbpp"][0] < places["Mpclp"][0] < places["Mplp"][0] < places["Mpln"][0] < places["Mpcln"][0] < places["Mbpn"][0]


def test_a_wire_through_a_foreign_pin_is_refused():
    drawing = writer.Drawing(sizes.load(TOPOLOGIES["drawn"]))
    tail = drawing.device("Mtail", 0, 0, -1)
    drawing.wire(writer.Pin(0, -60, "tail"), (0, 10))
    drawing.label(tail["d"])
    with pytest.raises(writer.DrawingError, match="runs through Mtail b"):
        drawing.close()


def test_an_unnamed_net_is_refused():
    drawing = writer.Drawing(sizes.load(TOPOLOGIES["drawn"]))
    lower = drawing.device("Minp", 0, 0, -1)
    upper = drawing.device("Mnlp", 0, -100, -1)
    drawing.wire(upper["s"], lower["d"])
    for pin in (lower["g"], lower["s"], lower["b"], upper["d"], upper["g"], upper["b"]):
        drawing.label(pin)
    with pytest.raises(writer.DrawingError, match="net p .* carries no label"):
        drawing.close()


#----------------------------------------------------------------------
# Netlist by xschem
#----------------------------------------------------------------------

@pytest.mark.parametrize("key", sorted(TOPOLOGIES))
def test_xschem_netlists_the_device_rows(tmp_path, key):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on the PATH")
    table = sizes.load(TOPOLOGIES[key])
    try:
        subckt = runs.netlist(TOPOLOGIES[key], tmp_path)
    except runs.RunError as error:
        pytest.fail(str(error))
    lines = [line for line in runs.joined(subckt) if line.startswith("XM")]
    netlisted = {runs.instance_fields(line)[0][1:]: tuple(runs.instance_fields(line)[1]) for line in lines}
    assert netlisted == {name: tuple(nets) for name, _, *nets in sizes.devices(table)}
    assert subckt.splitlines()[0] == ".subckt strongarm_sa " + " ".join(port for port, _ in sizes.PORTS)


#----------------------------------------------------------------------
# Symbol
#----------------------------------------------------------------------

def symbol_pins():
    text = writer.symbol("sizes/strongarm_sa.toml")
    return [(name, direction, (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
            for x1, y1, x2, y2, name, direction in
            re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)\}$", text, re.MULTILINE)]


def test_symbol_reads_inputs_left_outputs_right_supplies_top_and_bottom():
    pins = {name: (x, y) for name, _, x, y in symbol_pins()}
    for side, direction in ((-1, "in"), (1, "out")):
        ports = [port for port, kind in sizes.PORTS if kind == direction]
        assert all(pins[port][0] * side > 0 for port in ports)
        assert [pins[port][1] for port in ports] == sorted(pins[port][1] for port in ports)
    assert pins["vdd"][1] < min(y for _, y in pins.values() if y != pins["vdd"][1])
    assert pins["vss"][1] > max(y for _, y in pins.values() if y != pins["vss"][1])


def test_symbol_pins_stay_where_the_testbenches_wire_them():
    for bench in ("decision", "offset"):
        text = (ROOT / "xschem" / "tb" / f"{bench}.sch").read_text()
        labels = {(float(x), float(y)) for x, y in re.findall(r"^C \{lab_pin\.sym\} (\S+) (\S+) ", text, re.MULTILINE)}
        assert {(x, y) for _, _, x, y in symbol_pins()} <= labels, bench
