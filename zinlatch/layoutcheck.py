#----------------------------------------------------------------------
# layoutcheck.py   guard ring, output shield and symmetry rules
#----------------------------------------------------------------------

import argparse
import csv
import io
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import wiring
from .offset_trace import TraceError, read_extracted, regrounded, shorted

ROOT = Path(__file__).resolve().parents[1]
CELL = "strongarm_sa"
GDS = "build/gds/strongarm_sa.gds"
EXTRACTED = "build/extracted/strongarm_sa.spice"
SENSITIVITY = "data/symmetry_sensitivity_strongarm_sa.csv"
VALUES = "build/signoff/strongarm/spec/values.csv"

# layer      GDS
LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li1":   (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "met4":  (71, 20),
}
LABELS = {"li1": ((67, 5), (67, 16)), "met1": ((68, 5), (68, 16)), "met2": ((69, 5), (69, 16)),
          "met3": ((70, 5), (70, 16)), "met4": ((71, 5), (71, 16))}
RING_LAYERS = ("tap", "li1", "met1")
OUTPUTS = ("outp", "outn")
PAIRS = (("p", "q"), ("lp", "ln"))

SHIELD_SPACING_UM = 0.30
SHIELD_COVERAGE = 0.90
SYMMETRY_MV = 3.0

# sensitivity run: tt, nominal devices, 100 aF added to one node at a time
PROBE_AF = 100
PROBES = ("p", "q", "lp", "ln")
FINE = "let resolution = 0.0000105\n"


class CheckError(Exception):
    """An input of a rule is missing or garbled, so the rule cannot be judged."""


#----------------------------------------------------------------------
# Layout database
#----------------------------------------------------------------------

def load_gds(path):
    """The flattened top cell's layers and the nets that its labels name."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    top.flatten(True)

    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: netlist.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
    texts = {}
    for name, numbers in LABELS.items():
        texts[name] = [netlist.make_text_layer(layout.layer(*number), f"{name}_label_{index}")
                       for index, number in enumerate(numbers)]

    # source and drain apart, so that a channel joins no nets
    conductors = dict(regions)
    conductors["diff"] = regions["diff"] - regions["poly"]
    netlist.register(conductors["diff"], "sd")
    stack = (("tap", "licon"), ("sd", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"),
             ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
             ("met3", "via3"), ("via3", "met4"))
    named = {"sd": conductors["diff"]}
    for name in LAYERS:
        if name not in ("diff", "nwell"):
            named[name] = regions[name]
    for name, region in named.items():
        netlist.connect(region)
    for lower, upper in stack:
        netlist.connect(named[lower], named[upper])
    for name, layers in texts.items():
        for text in layers:
            netlist.connect(named[name], text)
    netlist.extract_netlist()

    circuit = netlist.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"{path}: no circuit for top cell {top.name}")

    plain = {name: db.Region(top.begin_shapes_rec(layout.layer(*number))).merged()
             for name, number in LAYERS.items()}
    return {"path": path, "dbu": layout.dbu, "netlist": netlist, "circuit": circuit,
            "regions": named, "plain": plain, "db": db}


def net_shapes(cell, net_name, layer):
    """The merged shapes of a labelled net on one layer."""
    net = cell["circuit"].net_by_name(net_name)
    if net is None:
        raise CheckError(f"{cell['path']}: no net labelled {net_name}")
    return cell["netlist"].shapes_of_net(net, cell["regions"][layer], True).merged()


def microns(cell, value):
    return value * cell["dbu"]


#----------------------------------------------------------------------
# Guard ring
#----------------------------------------------------------------------

def outside(cell, region, diffusion):
    """The part of the plane outside region that reaches the far field."""
    db = cell["db"]
    frame = (region.bbox() + diffusion.bbox()).enlarged(1000, 1000)
    free = (db.Region(frame) - region).merged()
    border = db.Region(frame) - db.Region(frame.enlarged(-10, -10))
    return free.interacting(border)


def ring_gap(cell, loop, diffusion):
    """Where a loop that lets the far field in is open: (x, y, width) in um, or None."""
    db = cell["db"]
    for half in (150, 300, 500, 1000, 2000, 4000):
        closed = loop.sized(half).sized(-half).merged()
        if diffusion.interacting(outside(cell, closed, diffusion)).is_empty():
            for piece in (closed - loop).merged().each():
                patched = (loop + db.Region(piece)).merged()
                if diffusion.interacting(outside(cell, patched, diffusion)).is_empty():
                    box = piece.bbox()
                    return (microns(cell, box.center().x), microns(cell, box.center().y),
                            microns(cell, max(box.width(), box.height())))
            return None
    return None


def guard_ring(cell):
    """(passed, text) of the closed vss tap ring on tap, li1 and metal 1 around every diffusion."""
    plain = cell["plain"]
    ring_tap = net_shapes(cell, "vss", "tap") - plain["nwell"]
    diffusion = plain["diff"] + (plain["tap"] - ring_tap.interacting(plain["tap"]))
    if diffusion.is_empty():
        raise CheckError(f"{cell['path']}: no diffusion shapes")

    faults = []
    for layer in RING_LAYERS:
        loop = ring_tap if layer == "tap" else net_shapes(cell, "vss", layer)
        if loop.is_empty():
            faults.append(f"{layer}, which holds no vss shape")
            continue
        leaks = diffusion.interacting(outside(cell, loop, diffusion))
        if leaks.is_empty():
            continue
        gap = ring_gap(cell, loop, diffusion)
        if gap:
            faults.append(f"{layer} near ({gap[0]:.2f}, {gap[1]:.2f}) um, a gap of {gap[2]:.2f} um")
        else:
            faults.append(f"{layer}, with no closed vss loop around the {leaks.count()} diffusion shapes it leaves out")
    if faults:
        return False, "guard ring open on " + "; ".join(faults)
    return True, f"closed vss loop on {', '.join(RING_LAYERS)} around all {diffusion.count()} diffusion shapes"


#----------------------------------------------------------------------
# Output shields
#----------------------------------------------------------------------

def covered(intervals, low, high):
    """Length of [low, high] under the union of intervals."""
    total, reach = 0.0, low
    for start, end in sorted(intervals):
        start, end = max(start, reach), min(end, high)
        if end > start:
            total += end - start
            reach = end
    return total


def shield_sides(cell, wire, shield, spacing):
    """Covered fraction of each long side of a straight wire: ((side, fraction), ...)."""
    db = cell["db"]
    box = wire.bbox()
    horizontal = box.width() >= box.height()
    low, high = (box.left, box.right) if horizontal else (box.bottom, box.top)
    reach = round(spacing / cell["dbu"])

    sides = {}
    for polygon in wire.each():
        for edge in polygon.each_edge():
            along = edge.dy() == 0 if horizontal else edge.dx() == 0
            if not along or edge.length() == 0:
                continue
            # hull points run clockwise, so the outside lies to the left of each edge
            if horizontal:
                outward = 1 if edge.dx() > 0 else -1
                x1, x2 = sorted((edge.p1.x, edge.p2.x))
                band = db.Box(x1, edge.p1.y, x2, edge.p1.y + outward * reach)
                name = "above" if outward > 0 else "below"
            else:
                outward = 1 if edge.dy() < 0 else -1
                y1, y2 = sorted((edge.p1.y, edge.p2.y))
                band = db.Box(edge.p1.x, y1, edge.p1.x + outward * reach, y2)
                name = "right" if outward > 0 else "left"
            found = (db.Region(band) - wire) & shield
            for piece in found.each():
                part = piece.bbox()
                sides.setdefault(name, []).append((part.left, part.right) if horizontal else (part.bottom, part.top))
            sides.setdefault(name, [])
    names = ("above", "below") if horizontal else ("left", "right")
    return tuple((name, covered(sides.get(name, []), low, high) / (high - low)) for name in names)


def shields(cell, spacing=SHIELD_SPACING_UM, coverage=SHIELD_COVERAGE):
    """[(output, passed, text)] of the vss shields on metal 2 beside each output."""
    shield = net_shapes(cell, "vss", "met2")
    results = []
    for output in OUTPUTS:
        wire = net_shapes(cell, output, "met2")
        if wire.is_empty():
            results.append((output, False, f"{output} has no metal 2"))
            continue
        if wire.count() != 1:
            results.append((output, False, f"{output} is {wire.count()} separate metal 2 shapes, not one wire"))
            continue
        sides = shield_sides(cell, wire, shield, spacing)
        text = ", ".join(f"{fraction * 100:.1f} % {side}" for side, fraction in sides)
        length = microns(cell, max(wire.bbox().width(), wire.bbox().height()))
        passed = all(fraction >= coverage for _, fraction in sides)
        results.append((output, passed, f"{output} on metal 2, {length:.2f} um long: vss shield within "
                                        f"{spacing:.2f} um over {text} (at least {coverage * 100:.0f} %)"))
    return results


#----------------------------------------------------------------------
# Symmetry
#----------------------------------------------------------------------

def read_text(path):
    try:
        return wiring.read_text(Path(path))
    except wiring.WiringError as error:
        raise CheckError(str(error)) from None


def read_sensitivity(path):
    """{node: trip-point shift in mV per fF added} from the sensitivity data file."""
    path = Path(path)
    text = read_text(path)
    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0].split(",") != ["case", "node", "added_af", "trip_mv"]:
        raise CheckError(f"{path}: the first row must be case,node,added_af,trip_mv")
    trips, base = {}, None
    for row in csv.reader(io.StringIO("\n".join(rows[1:]))):
        if len(row) != 4:
            raise CheckError(f"{path}: row {','.join(row)!r} needs 4 fields")
        case, node, added, trip = row
        try:
            added, trip = float(added), float(trip)
        except ValueError:
            raise CheckError(f"{path}: row {case!r} has a value that is not a number") from None
        if not (math.isfinite(added) and math.isfinite(trip)):
            raise CheckError(f"{path}: row {case!r} has an infinite value")
        if case == "extracted":
            base = trip
        elif case == "probe":
            if node not in PROBES or added <= 0:
                raise CheckError(f"{path}: probe row on {node!r} of {added:g} aF is not a probe of {', '.join(PROBES)}")
            if node in trips:
                raise CheckError(f"{path}: node {node!r} is probed twice")
            trips[node] = (added, trip)
    if base is None:
        raise CheckError(f"{path}: no row for the extracted cell without a probe")
    missing = [node for node in PROBES if node not in trips]
    if missing:
        raise CheckError(f"{path}: no probe row for node {missing[0]!r}")
    return {node: (trip - base) / (added * 1e-3) for node, (added, trip) in trips.items()}


def pair_sensitivity(sensitivity, first, second):
    """mV per fF of C(first) - C(second), from one probe on each node."""
    slope = (sensitivity[first] - sensitivity[second]) / 2.0
    if not math.isfinite(slope) or slope == 0:
        raise CheckError(f"the sensitivity of {first}/{second} is zero")
    if sensitivity[first] * sensitivity[second] >= 0:
        raise CheckError(f"capacitance on {first} and on {second} moves the trip point the same way "
                         f"({sensitivity[first]:+.2f} and {sensitivity[second]:+.2f} mV/fF)")
    return slope


def symmetry(extracted, sensitivity_path, limit_mv=SYMMETRY_MV):
    """[(pair, passed, text)] of the capacitance difference of each matched pair."""
    try:
        capacitance = wiring.measure(extracted)
    except wiring.WiringError as error:
        raise CheckError(str(error)) from None
    sensitivity = read_sensitivity(sensitivity_path)
    results = []
    for first, second in PAIRS:
        slope = pair_sensitivity(sensitivity, first, second)
        difference_af = (capacitance[first][0] - capacitance[second][0]) * 1e18
        limit_af = limit_mv / abs(slope) * 1e3
        passed = abs(difference_af) <= limit_af
        results.append((f"{first}/{second}", passed,
                        f"C({first}) {capacitance[first][0] * 1e15:.3f} fF, C({second}) "
                        f"{capacitance[second][0] * 1e15:.3f} fF, difference {difference_af:+.1f} aF "
                        f"against {limit_af:.1f} aF ({limit_mv:g} mV from capacitance alone at {abs(slope):.2f} mV/fF), "
                        f"{slope * difference_af * 1e-3:+.2f} mV"))
    return results


def predicted_offset(extracted, sensitivity_path):
    """Trip point in mV that the capacitance differences of both pairs predict."""
    capacitance = wiring.measure(extracted)
    sensitivity = read_sensitivity(sensitivity_path)
    total = 0.0
    for first, second in PAIRS:
        slope = pair_sensitivity(sensitivity, first, second)
        total += slope * (capacitance[first][0] - capacitance[second][0]) * 1e15
    return total


def offset_mean(values_path, corner="tt"):
    """(mean, sigma) in mV of the offset row at a corner, from signoff's values table."""
    path = Path(values_path)
    text = read_text(path)
    bounds = []
    for row in csv.DictReader(io.StringIO(text)):
        if row.get("row") == "offset" and (row.get("where") or "").startswith(f"{corner}, 3sigma of "):
            try:
                bounds.append(float(row["value"]))
            except (TypeError, ValueError):
                raise CheckError(f"{path}: offset row at {corner} has a value that is not a number") from None
    if len(bounds) != 2:
        raise CheckError(f"{path}: {len(bounds)} offset bounds at {corner}, not 2")
    low, high = sorted(bounds)
    return (low + high) / 2.0, (high - low) / 6.0


def agrees(predicted, measured, factor=2.0):
    """Same sign, and within the factor either way."""
    if predicted == 0 or measured == 0 or (predicted > 0) != (measured > 0):
        return False
    ratio = measured / predicted
    return 1.0 / factor <= ratio <= factor


#----------------------------------------------------------------------
# Sensitivity runs
#----------------------------------------------------------------------

def probed(subckt, node, farad_af):
    line = f"Cprobe_{node} {node} vss {farad_af:g}a"
    if f" {node} " not in subckt and f" {node}\n" not in subckt:
        raise CheckError(f"node {node!r} is not in the extracted subcircuit")
    return subckt.replace("\n.ends", f"\n{line}\n.ends", 1)


def sensitivity_cases(subckt):
    """(case, node, added aF, subcircuit) of every run of the sensitivity data file."""
    signals = set(wiring.NETS)
    cases = [("extracted", "", 0, subckt)]
    cases += [("probe", node, PROBE_AF, probed(subckt, node, PROBE_AF)) for node in PROBES]
    cases += [("half_probe", node, PROBE_AF / 2, probed(subckt, node, PROBE_AF / 2)) for node in ("p", "q")]

    # where the systematic offset comes from
    cases += [
        ("coupling_grounded", "", 0, regrounded(subckt, signals)),
        ("pq_latch_coupling_grounded", "", 0, regrounded(subckt, {"p", "q"}, {"lp", "ln"})),
        ("pq_tail_coupling_grounded", "", 0, regrounded(subckt, {"p", "q"}, {"tail"})),
        ("resistance_shorted", "", 0, shorted(subckt)),
        ("both", "", 0, shorted(regrounded(subckt, signals))),
    ]
    return cases


def run_sensitivity(extracted, out, jobs=None):
    from . import runs, spec, spice

    extracted = Path(extracted)
    try:
        subckt = read_extracted(extracted)
    except TraceError as error:
        raise CheckError(str(error)) from None
    _, corners = spec.read_limits(ROOT / "signoff" / "strongarm.limits.toml")
    corner = {entry["name"]: entry for entry in corners}["tt"]
    body = runs.bench_body("offset", corner["vdd"])
    if body.count("let resolution = 0.000105\n") != 1:
        raise CheckError("the offset bench sets no resolution of 0.1 mV")
    body = body.replace("let resolution = 0.000105\n", FINE)
    work = ROOT / "build" / "symmetry"

    def one(case):
        name, node, added, cell = case
        folder = work / (f"{name}_{node}" if node else name)
        deck = "\n".join([f"* symmetry {name} {node} of {CELL} at tt", *runs.model_lines(corner), cell, body, ".end"])
        printed = spice.run(folder, deck + "\n")
        figures = dict(runs.OFFSET_LINE.findall(printed))
        if "offset_mv" not in figures:
            raise CheckError(f"{folder}: the offset bench printed no offset_mv")
        return name, node, added, float(figures["offset_mv"])

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        rows = list(pool.map(one, sensitivity_cases(subckt)))

    out = Path(out)
    lines = [
        f"# {out.name}   generated by python3 -m zinlatch.layoutcheck sensitivity; do not edit",
        f"# source {extracted}, subcircuit {CELL}",
        f"# layout commit {wiring.layout_commit()} (last commit of {' and '.join(wiring.LAYOUT_SOURCES)})",
        "# offset bench at tt, nominal devices, trip point to 0.01 mV; probe rows add a capacitor to vss",
        "# on one node, half_probe rows half as much; the last rows split coupling capacitors to vss or",
        "# short every resistor",
        "case,node,added_af,trip_mv",
    ]
    lines += [f"{name},{node},{added:g},{trip:.4f}" for name, node, added, trip in rows]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return rows


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def check(gds, extracted, sensitivity):
    """Lines of the report and whether every rule passed; a rule that cannot be judged fails."""
    lines, passed = [], True

    def record(rule, ok, text):
        nonlocal passed
        passed = passed and ok
        lines.append(f"{'pass' if ok else 'FAIL'}  {rule:<14} {text}")

    try:
        cell = load_gds(gds)
    except CheckError as error:
        cell = None
        for rule in ("guard ring", *[f"shield {output}" for output in OUTPUTS]):
            record(rule, False, f"cannot be judged: {error}")
    if cell:
        try:
            record("guard ring", *guard_ring(cell))
        except CheckError as error:
            record("guard ring", False, f"cannot be judged: {error}")
        try:
            for output, ok, text in shields(cell):
                record(f"shield {output}", ok, text)
        except CheckError as error:
            for output in OUTPUTS:
                record(f"shield {output}", False, f"cannot be judged: {error}")
    try:
        for pair, ok, text in symmetry(extracted, sensitivity):
            record(f"symmetry {pair}", ok, text)
    except CheckError as error:
        for first, second in PAIRS:
            record(f"symmetry {first}/{second}", False, f"cannot be judged: {error}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zinlatch.layoutcheck",
                                     description="layout rules that extraction cannot show: guard ring, shields, symmetry")
    commands = parser.add_subparsers(dest="command")
    rules = commands.add_parser("check", help="judge the built cell (the default)")
    rules.add_argument("--gds", default=GDS)
    rules.add_argument("--extracted", default=EXTRACTED)
    rules.add_argument("--sensitivity", default=SENSITIVITY)
    runs_parser = commands.add_parser("sensitivity", help="simulate the trip-point sensitivity and write its data file")
    runs_parser.add_argument("--extracted", default=EXTRACTED)
    runs_parser.add_argument("--out", default=SENSITIVITY)
    runs_parser.add_argument("--jobs", type=int)
    predict = commands.add_parser("predict", help="predicted systematic offset against the offset row at tt")
    predict.add_argument("--extracted", default=EXTRACTED)
    predict.add_argument("--sensitivity", default=SENSITIVITY)
    predict.add_argument("--values", default=VALUES)
    arguments = parser.parse_args(argv or None)
    command = arguments.command or "check"
    if command == "check" and not hasattr(arguments, "gds"):
        arguments = rules.parse_args([])

    if command == "check":
        lines, passed = check(arguments.gds, arguments.extracted, arguments.sensitivity)
        print("\n".join(lines))
        return 0 if passed else 1

    try:
        if command == "sensitivity":
            for name, node, added, trip in run_sensitivity(arguments.extracted, arguments.out, arguments.jobs):
                print(f"{name:28s} {node:3s} {added:5g} aF  {trip:8.3f} mV")
            return 0
        predicted = predicted_offset(arguments.extracted, arguments.sensitivity)
        mean, sigma = offset_mean(arguments.values)
    except (CheckError, wiring.WiringError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    ok = agrees(predicted, mean)
    print(f"{'agrees' if ok else 'MISSES'}  predicted {predicted:+.2f} mV from the capacitance differences, "
          f"offset row mean {mean:+.2f} mV at tt (sigma {sigma:.2f} mV), ratio {mean / predicted:.2f}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
