#----------------------------------------------------------------------
# referral.py   simulated referral factors, delay and energy on a grid
#----------------------------------------------------------------------

import argparse
import csv
import io
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import runs, spice
from . import sizes as sizing
from . import spec as specification

GENERATOR = "zinlatch.referral"
GATE_STEP_V = 0.010

# one device of each pair carries the gate source
PAIR_DEVICES = {
    "input":        "Minp",
    "latch_n":      "Mnlp",
    "latch_p":      "Mplp",
    "precharge":    "Mpclp",
    "precharge_pq": "Mpcp",
}
GRID_PAIRS = ("input", "latch_n")
COLUMNS = ("topology", "tail_w", "latch_w", "input_w", "precharge_w", "inverter_w", "corner", "quantity", "value")
QUANTITIES = ("factor_input", "factor_latch_n", "factor_latch_p", "factor_precharge", "factor_precharge_pq",
              "delay_ps", "energy_fj", "pq_start_v", "history_mv")


class ReferralError(Exception):
    """The grid could not be run, or its file can't be read."""


#----------------------------------------------------------------------
# Grid file
#----------------------------------------------------------------------

def load_grid(path):
    """The grid of the referral runs: base sizes, axes and the history sweep."""
    path = Path(path)
    table = specification.read_toml(path, "file", ReferralError)
    for key in ("base", "tail_w", "latch_w", "input_w", "history_precharge_w", "history_corners", "centre",
                "precharge_w", "inverter_w", "precharge_pq_w"):
        if key not in table:
            raise ReferralError(f"{path}: no {key}")
    for key in ("tail_w", "latch_w", "input_w", "history_precharge_w", "precharge_w", "inverter_w"):
        values = table[key]
        if not values or any(not isinstance(value, (int, float)) or value < 0.42 for value in values) \
                or list(values) != sorted(set(values)):
            raise ReferralError(f"{path}: {key} must be rising widths of at least 0.42 um")
    if not isinstance(table["precharge_pq_w"], (int, float)) or table["precharge_pq_w"] < 0.42:
        raise ReferralError(f"{path}: precharge_pq_w must be a width of at least 0.42 um")
    topologies = table.setdefault("topologies", ["pq", "nopq"])
    if not isinstance(topologies, list) or not topologies or not set(topologies) <= {"pq", "nopq"} \
            or len(set(topologies)) != len(topologies):
        raise ReferralError(f"{path}: topologies must list pq, nopq or both")
    standin = table.setdefault("wiring_standin", {})
    if not isinstance(standin, dict) or any(isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0
                                            for value in standin.values()):
        raise ReferralError(f"{path}: [wiring_standin] must give a capacitance of at least 0 fF for each net")
    return table


def wiring_with_standin(wiring, grid, path="grid"):
    """The extracted wiring table with the grid's stand-ins for nets that no layout has drawn yet."""
    overlap = set(wiring) & set(grid["wiring_standin"])
    if overlap:
        raise ReferralError(f"{path}: [wiring_standin] gives {sorted(overlap)[0]!r}, which the wiring table already has")
    return dict(wiring) | {net: float(value) for net, value in grid["wiring_standin"].items()}


def variant(base_text, tail_w, latch_w, pq, precharge_w=None, input_w=None, inverter_w=None, pq_width=None):
    """The base sizes file with the tail, latch, input, precharge and inverter widths and the topology
    replaced."""
    table = tomllib.loads(base_text)
    if input_w is not None:
        table["input"]["w"] = input_w
    if inverter_w is not None:
        table["inverter_p"]["w"] = inverter_w
        table["inverter_p"]["nf"] = max(1, math.ceil(inverter_w / 4.0 - 1e-9))
    table["tail"]["w"] = tail_w
    table["latch_n"]["w"] = latch_w
    table["latch_n"]["nf"] = max(1, math.ceil(latch_w / 4.0 - 1e-9))
    table["topology"] = {"pq_precharge": bool(pq)}
    if precharge_w is not None:
        table["precharge"]["w"] = precharge_w
    if pq:
        if pq_width is None:
            raise ReferralError("a grid point with the p/q switches needs their width")
        table["precharge_pq"] = {"model": "pfet_01v8", "w": pq_width, "l": 0.15, "nf": 1}
    else:
        table.pop("precharge_pq", None)
    return toml_text(table, f"grid point of {GENERATOR}")


def toml_text(table, comment):
    return "\n".join([f"# {comment}", f'cell = "{table.get("cell", "strongarm_sa")}"', "", *sizing.role_lines(table)])


#----------------------------------------------------------------------
# Runs of one point
#----------------------------------------------------------------------

# read 50 ps before the decision's enable edge
START_CONTROL = """.control
set num_threads=1
tran 5p $&t_off_edge 0 10p
let before = t_off_edge - 50e-12
meas tran vpstart find v(xdut.p) at=$&before
meas tran vqstart find v(xdut.q) at=$&before
let start = (vpstart + vqstart) / 2
echo pq_start_v = $&start
.endc
"""


def start_level(folder, corner, cell):
    """Mean level of p and q at the third enable edge, after two periods at +200 mV (nominal devices)."""
    body = runs.offset_periods(runs.bench_body("offset", corner["vdd"]), 2)
    head, _, rest = body.partition(".control")
    if not rest:
        raise ReferralError("the offset bench holds no control block")
    tail = rest.partition(".endc")[2]
    deck = "\n".join([f"* start level of p and q at {corner['name']}", *runs.model_lines(corner), cell,
                      head, START_CONTROL, tail, ".end"]) + "\n"
    printed = spice.run(folder, deck)
    for line in printed.splitlines():
        if line.startswith("pq_start_v = "):
            return float(line.split("=")[1])
    raise ReferralError(f"{folder}: no pq_start_v printed")


def pair_factor(folder, corner, cells, pair):
    """Trip-point shift per volt of a source in series with one gate of the pair, from both signs."""
    device = PAIR_DEVICES[pair]
    trips = []
    for sign in (+1, -1):
        cell = cells(device)
        figures = runs.offset(Path(folder) / f"{pair}_{'plus' if sign > 0 else 'minus'}", corner, cell,
                              parameters={"gate_offset": sign * GATE_STEP_V})
        trips.append(figures["offset_mv"])
    return (trips[0] - trips[1]) / (2 * GATE_STEP_V * 1e3)


def point(folder, corner, sizes_text, wiring, pairs, with_decision=True, with_start=True):
    """{quantity: value} at one sizes point and corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes_path = folder / "sizes.toml"
    sizes_path.write_text(sizes_text)
    plain = runs.netlist(sizes_path, folder / "netlist")

    def cells(device=None):
        offsets = {device: "gate_offset"} if device else None
        return runs.with_wiring(runs.split_fingers(plain, offsets), wiring)

    found = {}
    for pair in pairs:
        found[f"factor_{pair}"] = pair_factor(folder / "factor", corner, cells, pair)
    if with_decision:
        figures, notes = runs.decision(folder / "decision", corner, cells())
        if "delay_ps" in figures:
            found["delay_ps"] = figures["delay_ps"]
        found["energy_fj"] = figures["energy_fj"]
    if with_start:
        found["pq_start_v"] = start_level(folder / "start", corner, cells())
    return found


def history(folder, corner, sizes_text, wiring):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes_path = folder / "sizes.toml"
    sizes_path.write_text(sizes_text)
    cell = runs.with_wiring(runs.split_fingers(runs.netlist(sizes_path, folder / "netlist")), wiring)
    return {"history_mv": runs.offset(folder / "offset", corner, cell)["history_mv"]}


#----------------------------------------------------------------------
# Whole grid
#----------------------------------------------------------------------

def jobs_list(grid, base_text, corners):
    """(key, pairs, sizes text, corner, kind) of every run of the grid, the centre's other pairs and
    the history sweep. The input width moves only with the p/q switches kept, because without them
    no lp/ln precharge of the sweep holds the history goal."""
    work = []
    centre = grid["centre"]
    base = tomllib.loads(base_text)
    base_input, base_precharge, base_inverter = base["input"]["w"], base["precharge"]["w"], base["inverter_p"]["w"]
    for topology in grid["topologies"]:
        pq = topology == "pq"
        for input_w in (grid["input_w"] if pq else [base_input]):
            for tail_w in grid["tail_w"]:
                for latch_w in grid["latch_w"]:
                    text = variant(base_text, tail_w, latch_w, pq, input_w=input_w, pq_width=grid["precharge_pq_w"])
                    at_centre = math.isclose(tail_w, centre[0]) and math.isclose(latch_w, centre[1]) \
                        and math.isclose(input_w, base_input)
                    pairs = list(GRID_PAIRS)
                    if at_centre:
                        pairs += ["latch_p", "precharge"] + (["precharge_pq"] if pq else [])
                    for corner in corners:
                        key = (topology, tail_w, latch_w, input_w, base_precharge, base_inverter, corner["name"])
                        work.append((key, pairs, text, corner, "point"))
        for precharge_w in grid["history_precharge_w"]:
            text = variant(base_text, centre[0], centre[1], pq, precharge_w, pq_width=grid["precharge_pq_w"])
            for corner in corners:
                if corner["name"] in grid["history_corners"]:
                    key = (topology, centre[0], centre[1], base_input, precharge_w, base_inverter, corner["name"])
                    work.append((key, [], text, corner, "history"))

    # The latch factor moves with the lp/ln precharge and the output
    # inverter too, so each is swept alone about the centre.
    if "pq" not in grid["topologies"]:
        return work
    sweeps = [(width, base_inverter) for width in grid["precharge_w"] if not math.isclose(width, base_precharge)]
    sweeps += [(base_precharge, width) for width in grid["inverter_w"] if not math.isclose(width, base_inverter)]
    for precharge_w, inverter_w in sweeps:
        text = variant(base_text, centre[0], centre[1], True, precharge_w, inverter_w=inverter_w,
                       pq_width=grid["precharge_pq_w"])
        for corner in corners:
            key = ("pq", centre[0], centre[1], base_input, precharge_w, inverter_w, corner["name"])
            work.append((key, ["latch_n"], text, corner, "sweep"))
    return work


def run_grid(grid_path, spec_path, wiring_path, folder, jobs=None):
    from . import wiring as wiring_table
    grid = load_grid(grid_path)
    spec = specification.load(spec_path)
    base_path = Path(grid_path).parent / grid["base"]
    try:
        base_text = base_path.read_text()
    except FileNotFoundError:
        raise ReferralError(f"{grid_path}: base {base_path} does not exist") from None
    wiring = wiring_with_standin(wiring_table.read(wiring_path), grid, grid_path)
    work = jobs_list(grid, base_text, spec.corners)
    jobs = jobs or len(os.sched_getaffinity(0))

    def one(entry):
        key, pairs, text, corner, kind = entry
        where = Path(folder) / "_".join(str(part) for part in key) / kind
        try:
            if kind == "history":
                return key, history(where, corner, text, wiring), None
            if kind == "sweep":
                return key, point(where, corner, text, wiring, pairs, with_decision=False, with_start=False), None
            return key, point(where, corner, text, wiring, pairs), None
        except (ReferralError, runs.RunError, spice.SpiceError) as error:
            return key, {}, str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, work))
    failures = [f"{key}: {error}" for key, _, error in results if error]
    return [(key, found) for key, found, _ in results], failures


def write(path, results, sources):
    rows = []
    for key, found in results:
        for quantity, value in sorted(found.items()):
            rows.append((*key, quantity, value))
    rows.sort(key=lambda row: row[:8])
    buffer = io.StringIO()
    buffer.write(f"# generated by {GENERATOR} from {sources}; rebuild with 'make referral', never edit\n")
    buffer.write("# factor_PAIR is the trip-point shift per volt of a source in series with one gate of the pair\n")
    out = csv.writer(buffer, lineterminator="\n")
    out.writerow(COLUMNS)
    for topology, tail_w, latch_w, input_w, precharge_w, inverter_w, corner, quantity, value in rows:
        out.writerow((topology, f"{tail_w:g}", f"{latch_w:g}", f"{input_w:g}", f"{precharge_w:g}", f"{inverter_w:g}",
                      corner, quantity, f"{value:.6g}"))
    Path(path).write_text(buffer.getvalue())


def read(path):
    """{(topology, tail_w, latch_w, input_w, precharge_w, inverter_w, corner): {quantity: value}} of a
    referral file."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except FileNotFoundError:
        raise ReferralError(f"{path}: no such file") from None
    except UnicodeDecodeError as error:
        raise ReferralError(f"{path}: {error}") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if tuple(header or ()) != COLUMNS:
        raise ReferralError(f"{path}: header {header}, not {','.join(COLUMNS)}")
    table = {}
    for number, row in enumerate(reader, 2):
        if len(row) != len(COLUMNS):
            raise ReferralError(f"{path}: row {number} has {len(row)} fields")
        topology, tail_w, latch_w, input_w, precharge_w, inverter_w, corner, quantity, value = row
        if topology not in ("pq", "nopq", "first_cut") or quantity not in QUANTITIES:
            raise ReferralError(f"{path}: row {number}: unknown topology {topology!r} or quantity {quantity!r}")
        try:
            key = (topology, float(tail_w), float(latch_w), float(input_w), float(precharge_w), float(inverter_w), corner)
            number_value = float(value)
        except ValueError:
            raise ReferralError(f"{path}: row {number}: not a number") from None
        if not math.isfinite(number_value):
            raise ReferralError(f"{path}: row {number}: {quantity} is not finite")
        entry = table.setdefault(key, {})
        if quantity in entry:
            raise ReferralError(f"{path}: row {number}: {quantity} repeated at {key}")
        entry[quantity] = number_value
    if not table:
        raise ReferralError(f"{path}: no rows")
    return table


def decompose(sizes_path, spec_path, wiring_path, folder, jobs=None):
    """Every pair's factor, the delay and energy of one sizes file at each corner."""
    from . import wiring as wiring_table
    spec = specification.load(spec_path)
    table = sizing.load(sizes_path)
    text = Path(sizes_path).read_text()
    wiring = wiring_table.read(wiring_path)
    pairs = [pair for pair in PAIR_DEVICES if pair in table]
    key = ("first_cut", table["tail"]["w"], table["latch_n"]["w"], table["input"]["w"], table["precharge"]["w"],
           table["inverter_p"]["w"])

    def one(corner):
        try:
            return (*key, corner["name"]), point(Path(folder) / corner["name"], corner, text, wiring, pairs), None
        except (ReferralError, runs.RunError, spice.SpiceError) as error:
            return (*key, corner["name"]), {}, str(error)

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(one, spec.corners))
    return [(key, found) for key, found, _ in results], [f"{key}: {error}" for key, _, error in results if error]


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="simulate referral factors, delay and energy on the sizer's grid")
    parser.add_argument("spec")
    parser.add_argument("--grid", default="specs/strongarm_grid.toml")
    parser.add_argument("--wiring", default="data/wiring_strongarm_sa.csv")
    parser.add_argument("--out", default="data/referral_strongarm_sa.csv")
    parser.add_argument("--work", default="build/referral")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--decompose", metavar="SIZES", help="every pair's factor of one sizes file, in place of the grid")
    arguments = parser.parse_args(argv)
    try:
        if arguments.decompose:
            results, failures = decompose(arguments.decompose, arguments.spec, arguments.wiring, arguments.work, arguments.jobs)
            sources = f"{arguments.decompose}, {arguments.wiring} and {arguments.spec}"
        else:
            results, failures = run_grid(arguments.grid, arguments.spec, arguments.wiring, arguments.work, arguments.jobs)
            sources = f"{arguments.grid}, {arguments.wiring} and {arguments.spec}"
    except (ReferralError, runs.RunError, spice.SpiceError, specification.SpecError, sizing.SizesError) as error:
        print(f"referral: {error}", file=sys.stderr)
        return 1
    # a failed point leaves its rows out, and the run fails
    write(arguments.out, results, sources)
    print(f"wrote {arguments.out}: {len(results) - len(failures)} of {len(results)} points")
    for failure in failures:
        print(f"referral: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
