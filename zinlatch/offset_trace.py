#----------------------------------------------------------------------
# offset_trace.py   extracted offset sigma traced by variant
#----------------------------------------------------------------------

import argparse
import csv
import io
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import feasibility, mismatch, referral, runs, spice, wiring
from . import sizes as sizing
from . import spec as specification

ROOT, CELL = runs.ROOT, runs.CELL
EXTRACTED = "build/extracted/strongarm_sa.spice"
SIZES = "sizes/strongarm_sa.toml"
WIRING = "data/wiring_strongarm_sa.csv"
MISMATCH = "data/mismatch_sky130.csv"
LIMITS = "signoff/strongarm.limits.toml"
SIGNOFF_SAMPLES = "build/signoff/strongarm.sim.offset/spec/offset"
OUT = "build/offset_trace"

CORNER = "ff_hot"
SEEDS = feasibility.SEED_SETS["signoff"]
# runs.offset drives the enable through the kit's netlist of the clock
# buffer, signoff through its extracted one. At ff_hot that moves the
# trip point by one 0.1 mV step of the search, so the seed check is
# made at tt, where both give the same figures.
CHECK_CORNER = "tt"
CHECK_SEEDS = (1, 2, 3)
SAME_MV = 0.001

# Shorting sets every resistor to 1 mOhm in place rather than merging
# each net's pieces into one node. Every piece keeps its name, its
# capacitors and its device terminals, and a resistor between two nets
# would still be shorted. Against a merge, the trip point is the same
# to 0.001 mV at tt and ff_hot, nominal and with seeds 1 and 2.
SHORT = "1m"

# The kit draws one mismatch number a device instance, in netlist order,
# so a seed gives the extraction's renumbered devices and its dummies
# other draws than the schematic's fingers. schematic_order puts the
# extracted devices in the schematic's finger order and leaves out the
# dummies, whose terminals are all on vss, so that it takes the
# schematic's draws, the clock buffer after the cell included.
VARIANTS = ("schematic", "as_extracted", "schematic_order", "resistors_shorted", "coupling_grounded", "both")
TRACE_COLUMNS = ("variant", "mean_mv", "sigma_mv", "bound_mv", "nominal_mv", "r_schematic", "predicted_mv")


class TraceError(Exception):
    """An input of the trace is missing or garbled, or a run failed."""


#----------------------------------------------------------------------
# Extracted netlist
#----------------------------------------------------------------------

def passive(fields):
    """(first node, second node, value) of a resistor or capacitor statement, None for any other."""
    if not fields or fields[0][0] not in "rRcC":
        return None
    if len(fields) < 4:
        raise TraceError(f"{fields[0]} needs two nodes and a value")
    try:
        value = wiring.spice_number(fields[3])
    except ValueError:
        raise TraceError(f"{fields[0]} has a value that is not a number ({fields[3]!r})") from None
    if not math.isfinite(value) or value < 0:
        raise TraceError(f"{fields[0]} of {fields[3]} is negative or infinite")
    return fields[1], fields[2], value


def read_extracted(path):
    """The cell's subcircuit, every resistor and capacitor line in it checked."""
    path = Path(path)
    try:
        text = wiring.read_text(path)
    except wiring.WiringError as error:
        raise TraceError(str(error)) from None
    found = runs.SUBCKT.search(text)
    if not found:
        raise TraceError(f"{path}: no subcircuit {CELL}")
    first = text.count("\n", 0, found.start()) + 1
    for number, line in enumerate(found[0].splitlines(), first):
        try:
            passive(line.split())
        except TraceError as error:
            raise TraceError(f"{path}: line {number}: {error}") from None
    return found[0]


def shorted(subckt):
    """The subcircuit with every resistor set to 1 mOhm."""
    out = []
    for line in subckt.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "rR" and passive(fields):
            fields[3] = SHORT
            line = " ".join(fields)
        out.append(line)
    return "\n".join(out) + "\n"


def regrounded(subckt, first=None, second=None):
    """The subcircuit with each capacitor between two different nets split into one from each end
    to vss, of the same value. Without first, every such capacitor is split; with it, only those
    between a net of first and one of second (any signal net where second is None)."""
    others = second if second is not None else set(wiring.NETS)
    out = []
    for line in subckt.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "cC" and passive(fields):
            ends = (wiring.net_of(fields[1]), wiring.net_of(fields[2]))
            chosen = first is None or (ends[0] in first and ends[1] in others) or (ends[1] in first and ends[0] in others)
            if ends[0] != ends[1] and "vss" not in ends and chosen:
                line = f"{fields[0]}a {fields[1]} vss {fields[3]}\n{fields[0]}b {fields[2]} vss {fields[3]}"
        out.append(line)
    return "\n".join(out) + "\n"


#----------------------------------------------------------------------
# Devices of the extraction and the schematic
#----------------------------------------------------------------------

def device_key(nets, model):
    """What finds a device across netlists: its model, gate, body and unordered drain and source."""
    drain, gate, source, body = (wiring.net_of(node) for node in nets)
    return model, gate, body, frozenset((drain, source))


def device_lines(subckt):
    """(line index, name, nets, model) of every device line of a subcircuit."""
    found = []
    for index, line in enumerate(subckt.splitlines()):
        if line[:1] in "xXmM":
            try:
                name, nets, model, _ = runs.instance_fields(line)
            except runs.RunError as error:
                raise TraceError(str(error)) from None
            found.append((index, name, nets, model))
    return found


def matched(subckt, schematic):
    """[(schematic device, extracted line index)] in the schematic's finger order. The schematic is
    split into fingers (runs.split_fingers). Only devices with every terminal on vss, the layout's
    dummies, may lack a schematic counterpart."""
    pool = {}
    for index, name, nets, model in device_lines(subckt):
        pool.setdefault(device_key(nets, model), []).append((index, name))
    pairs = []
    for _, name, nets, model in device_lines(schematic):
        key = device_key(nets, model)
        if not pool.get(key):
            raise TraceError(f"schematic finger {name} ({' '.join(nets)}) has no extracted device on the same nets")
        pairs.append((name[1:].rsplit("_f", 1)[0], pool[key].pop(0)[0]))
    for key, left in pool.items():
        for _, name in left:
            if key[1:] != ("vss", "vss", frozenset(("vss",))):
                raise TraceError(f"extracted device {name}, gate on {key[1]}, has no schematic counterpart")
    return pairs


def in_schematic_order(subckt, schematic):
    """The extraction with its devices in the schematic's finger order and its dummies left out."""
    lines = subckt.splitlines()
    order = [index for _, index in matched(subckt, schematic)]
    devices = {index for index, *_ in device_lines(subckt)}
    rest = [line for index, line in enumerate(lines[1:], 1) if index not in devices]
    return "\n".join([lines[0], *(lines[index] for index in order), *rest]) + "\n"


def with_gate_offset(subckt, schematic, device, parameter="gate_offset"):
    """The extraction with a source of the parameter's value in series with the gate of every
    extracted finger of the schematic's device (Minp, Mnlp, ...)."""
    lines = subckt.splitlines()
    targets = [index for name, index in matched(subckt, schematic) if name == device]
    if not targets:
        raise TraceError(f"no schematic device {device!r} for a gate offset")
    sources = []
    for index in targets:
        fields = lines[index].split()
        name, gate = fields[0], fields[2]
        fields[2] = f"{gate}_offset_{name}"
        lines[index] = " ".join(fields)
        sources.append(f"Vgate_{name} {fields[2]} {gate} {{{parameter}}}")
    ends = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return "\n".join(lines[:ends] + sources + lines[ends:]) + "\n"


def variants(subckt, schematic):
    return {
        "as_extracted":      subckt,
        "schematic_order":   in_schematic_order(subckt, schematic),
        "resistors_shorted": shorted(subckt),
        "coupling_grounded": regrounded(subckt),
        "both":              shorted(regrounded(subckt)),
    }


#----------------------------------------------------------------------
# Figures
#----------------------------------------------------------------------

def agrees(ours, theirs):
    return abs(ours - theirs) <= SAME_MV


def summary(nominal, offsets, schematic_offsets):
    """Mean, sigma, abs(mean) + 3 sigma, nominal trip point and the correlation with the schematic's
    samples of one variant, in mV."""
    try:
        mean, sigma, bound = feasibility.statistics(offsets)
    except feasibility.FeasibilityError as error:
        raise TraceError(str(error)) from None
    if len(offsets) != len(schematic_offsets):
        raise TraceError(f"{len(offsets)} samples against the schematic's {len(schematic_offsets)}")
    correlation = float(np.corrcoef(offsets, schematic_offsets)[0, 1])
    return {"mean_mv": mean, "sigma_mv": sigma, "bound_mv": bound, "nominal_mv": nominal, "r_schematic": correlation}


def pair_parts(factors, table, fits):
    """{pair: (factor, sigma(delta VT) of the pair in mV, factor times that in mV)}."""
    parts = {}
    for pair, factor in factors.items():
        entry = table[pair]
        finger = fits[entry["model"]].device_pair_sigma_mv(entry["w"], entry["l"], entry["nf"])
        parts[pair] = (factor, finger, abs(factor) * finger)
    return parts


def largest_rise(parts, base, against):
    """(pair, rise in mV) of the pair whose part grows most from the base variant to the other."""
    rises = {pair: parts[against][pair][2] - parts[base][pair][2] for pair in parts[base]}
    pair = max(rises, key=rises.get)
    return pair, rises[pair]


def sigma_difference_error(first, second, count):
    """Standard error of the difference of two sigmas, each from its own count of samples."""
    return math.sqrt((first ** 2 + second ** 2) / (2 * (count - 1)))


#----------------------------------------------------------------------
# Runs
#----------------------------------------------------------------------

def corner_of(corners, name):
    found = [corner for corner in corners if corner["name"] == name]
    if not found:
        raise TraceError(f"{LIMITS}: no corner {name}")
    return found[0]


def signoff_offset(folder):
    path = Path(folder) / "run.log"
    try:
        printed = path.read_text(errors="replace")
    except FileNotFoundError:
        raise TraceError(f"{path}: no such file; run 'signoff sim signoff/strongarm.toml offset --corner "
                         f"{CHECK_CORNER}' first") from None
    found = dict(runs.OFFSET_LINE.findall(printed))
    if "offset_mv" not in found:
        raise TraceError(f"{path}: no offset_mv printed")
    return float(found["offset_mv"])


def seed_check(subckt, corner, samples, work, jobs):
    """[(seed, ours, signoff's)] of the nominal run and the check seeds, from signoff's folders of the
    same extraction."""
    samples = Path(samples)
    cells = samples / f"{CHECK_CORNER}_sample_{CHECK_SEEDS[0]}" / "cells.spice"
    try:
        theirs = runs.SUBCKT.search(cells.read_text())
    except FileNotFoundError:
        raise TraceError(f"{cells}: no such file; run 'signoff sim signoff/strongarm.toml offset --corner "
                         f"{CHECK_CORNER}' first") from None
    if not theirs or theirs[0] != subckt:
        raise TraceError(f"{cells}: signoff ran another extraction; run 'signoff sim signoff/strongarm.toml "
                         f"offset --corner {CHECK_CORNER}' again")

    def one(seed):
        folder = samples / (CHECK_CORNER if seed is None else f"{CHECK_CORNER}_sample_{seed}")
        theirs = signoff_offset(folder)
        ours = runs.offset(Path(work) / ("nominal" if seed is None else f"seed_{seed}"), corner, subckt, seed=seed)
        return seed, ours["offset_mv"], theirs

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, (None, *CHECK_SEEDS)))


class Setup:
    """Inputs of one trace: the cell variants, the schematic, the corners and the device data."""

    def __init__(self, extracted, out, sizes_path=SIZES, wiring_path=WIRING):
        self.out = Path(out)
        self.subckt = read_extracted(extracted)
        try:
            _, corners = specification.read_limits(ROOT / LIMITS)
            self.table = sizing.load(sizes_path)
            self.fits = mismatch.read(ROOT / MISMATCH)
            self.wiring = wiring.read(wiring_path)
            self.plain = runs.netlist(sizes_path, self.out / "schematic")
        except (specification.SpecError, sizing.SizesError, mismatch.MismatchError, wiring.WiringError,
                runs.RunError) as error:
            raise TraceError(str(error)) from None
        self.corner = corner_of(corners, CORNER)
        self.check_corner = corner_of(corners, CHECK_CORNER)
        self.schematic = runs.split_fingers(self.plain)
        self.cells = variants(self.subckt, self.schematic)
        self.pairs = [pair for pair in referral.PAIR_DEVICES if pair in self.table]

    def cell(self, variant, device=None):
        """The variant's subcircuit, with the gate source on one device where it is named."""
        if variant == "schematic":
            offsets = {device: "gate_offset"} if device else None
            return runs.with_wiring(runs.split_fingers(self.plain, offsets), self.wiring)
        if device:
            return with_gate_offset(self.cells[variant], self.schematic, device)
        return self.cells[variant]


def trace(setup, jobs, seeds=SEEDS):
    """{(variant, kind, seed or pair): offset_mv, factor or the error} of every run at ff_hot."""
    work = [(variant, "nominal", None) for variant in VARIANTS]
    work += [(variant, "factor", pair) for variant in VARIANTS for pair in setup.pairs]
    work += [(variant, "seed", seed) for variant in VARIANTS for seed in seeds]

    def one(entry):
        variant, kind, which = entry
        folder = setup.out / "runs" / variant
        try:
            if kind == "factor":
                return entry, referral.pair_factor(folder / "factor", setup.corner,
                                                   lambda device: setup.cell(variant, device), which)
            where = folder / ("nominal" if which is None else f"seed_{which}")
            return entry, runs.offset(where, setup.corner, setup.cell(variant), seed=which)["offset_mv"]
        except (runs.RunError, spice.SpiceError, TraceError) as error:
            return entry, TraceError(f"{variant} {kind} {which or ''}: {error}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, work))


#----------------------------------------------------------------------
# Files
#----------------------------------------------------------------------

def write_netlists(cells, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in cells.items():
        (folder / f"{name}.spice").write_text(f"* {CELL}, {name.replace('_', ' ')}\n{text}")


def csv_text(header, columns, rows):
    buffer = io.StringIO()
    buffer.write("".join(f"# {line}\n" for line in header))
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(rows)
    return buffer.getvalue()


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def header(extracted, seeds):
    return [f"generated by python3 -m zinlatch.offset_trace from {extracted}; never edit",
            f"offset bench at {CORNER}, seeds {seeds[0]} to {seeds[-1]}, runs.offset, one ngspice process a run"]


def check_report(extracted, out, checked):
    """Lines of the seed check and whether every run gave signoff's figure; writes seed_check.csv."""
    same = all(agrees(ours, theirs) for _, ours, theirs in checked)
    lines = [f"seed check at {CHECK_CORNER}: runs.offset on the extraction "
             f"{'gives' if same else 'does NOT give'} signoff's offset_mv"]
    for seed, ours, theirs in checked:
        label = "nominal" if seed is None else f"seed {seed}"
        lines.append(f"  {label:<8} {ours:8.3f} mV, signoff {theirs:8.3f} mV, "
                     f"{'same' if agrees(ours, theirs) else 'DIFFERS'}")
    rows = [(seed or "nominal", f"{ours:.3f}", f"{theirs:.3f}") for seed, ours, theirs in checked]
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "seed_check.csv").write_text(csv_text(
        [f"generated by python3 -m zinlatch.offset_trace from {extracted}; never edit",
         f"offset bench at {CHECK_CORNER} against signoff's own run folders"],
        ("seed", "offset_mv", "signoff_offset_mv"), rows))
    return lines, same


def failed(value):
    return isinstance(value, TraceError)


def report(extracted, setup, results, seeds):
    """Lines to print and whether every run passed; writes trace.csv, samples.csv and factors.csv."""
    out, pairs, source = setup.out, setup.pairs, header(extracted, seeds)
    errors = [value for value in results.values() if failed(value)]
    lines = [f"failed: {error}" for error in errors]

    # samples
    offsets = {variant: [results[(variant, "seed", seed)] for seed in seeds] for variant in VARIANTS}
    complete = {variant for variant in VARIANTS if not any(map(failed, offsets[variant]))}
    parts = {}
    for variant in VARIANTS:
        factors = {pair: results[(variant, "factor", pair)] for pair in pairs}
        if not any(map(failed, factors.values())):
            parts[variant] = pair_parts(factors, setup.table, setup.fits)
    rows = []
    for variant in VARIANTS:
        nominal = results[(variant, "nominal", None)]
        nominal = None if failed(nominal) else nominal
        figures = {}
        if {variant, "schematic"} <= complete:
            figures = summary(nominal, offsets[variant], offsets["schematic"])
        predicted = None
        if variant in parts:
            predicted = math.sqrt(sum(part ** 2 for *_, part in parts[variant].values()))
        rows.append((variant, *(figures.get(key) for key in TRACE_COLUMNS[1:4]), nominal, figures.get("r_schematic"),
                     predicted))

    lines += [f"{'variant':<18} {'mean':>8} {'sigma':>8} {'bound':>8} {'nominal':>8} {'r':>6} {'predicted':>9}",
              f"{'':<18} {'mV':>8} {'mV':>8} {'mV':>8} {'mV':>8} {'':>6} {'mV':>9}"]
    for variant, *values, correlation, predicted in rows:
        figures = " ".join(f"{value:8.2f}" if value is not None else "  failed" for value in values)
        lines.append(f"{variant:<18} {figures} {number(correlation, 3):>6} {number(predicted, 2):>9}")
    (out / "trace.csv").write_text(csv_text(
        source + ["bound is abs(mean) + 3 sigma, sigma with n - 1; r_schematic is the correlation of the samples with "
                  "the schematic's, seed by seed; predicted_mv is the root sum square of the parts in factors.csv"],
        TRACE_COLUMNS,
        [(variant, *(number(value, 3) for value in values[:4]), number(values[4], 4), number(values[5], 3))
         for variant, *values in rows]))
    (out / "samples.csv").write_text(csv_text(source, ("variant", "seed", "offset_mv"), [
        (variant, seed, "failed" if failed(value) else f"{value:.3f}")
        for variant in VARIANTS for seed, value in zip(seeds, offsets[variant])]))

    # pair factors
    lines += ["", "factor of each pair, trip-point shift per mV on one gate, and its part, factor times the "
                  "pair's sigma(delta VT)",
              f"{'pair':<13}" + "".join(f" {variant:>18}" for variant in VARIANTS)]
    for pair in pairs:
        cells = []
        for variant in VARIANTS:
            if variant in parts:
                factor, _, part = parts[variant][pair]
                cells.append(f"{factor:+.3f} {part:5.2f} mV")
            else:
                cells.append("failed")
        lines.append(f"{pair:<13}" + "".join(f" {cell:>18}" for cell in cells))
    (out / "factors.csv").write_text(csv_text(
        source + [f"factor is the trip-point shift per volt of a {referral.GATE_STEP_V * 1e3:g} mV source in series "
                  "with the gate of one device of the pair, from both signs, nominal devices; sigma_dvt_mv is the "
                  f"pair's sigma(delta VT) from {MISMATCH}; part_mv is the factor's magnitude times that"],
        ("variant", "pair", "factor", "sigma_dvt_mv", "part_mv"),
        [(variant, pair, *(f"{value:.4f}" for value in parts[variant][pair]))
         for variant in VARIANTS if variant in parts for pair in pairs]))

    # draws and parts
    sigmas = {row[0]: row[2] for row in rows}
    if {"schematic", "as_extracted", "schematic_order"} <= complete:
        error = sigma_difference_error(sigmas["schematic"], sigmas["as_extracted"], len(seeds))
        lines += ["", f"sigma from the schematic to as_extracted {sigmas['as_extracted'] - sigmas['schematic']:+.2f} mV, "
                      f"standard error {error:.2f} mV where the two take other draws",
                  f"sigma from the schematic to schematic_order {sigmas['schematic_order'] - sigmas['schematic']:+.2f} mV, "
                  "on the schematic's draws"]
    if {"schematic", "as_extracted"} <= set(parts):
        pair, rise = largest_rise(parts, "schematic", "as_extracted")
        lines.append(f"largest rise of a part from the schematic to as_extracted: {pair}, {rise:+.2f} mV")
    return lines, not errors


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zinlatch.offset_trace",
                                     description="trace the extracted offset sigma through parasitic variants at ff_hot")
    parser.add_argument("extracted", nargs="?", default=EXTRACTED, help="netlist of signoff extract")
    parser.add_argument("--out", default=OUT, help="folder of the variant netlists, runs and CSV files")
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--wiring", default=WIRING)
    parser.add_argument("--signoff", default=SIGNOFF_SAMPLES, help=f"signoff's offset run folders at {CHECK_CORNER}")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--netlists-only", action="store_true", help="write the variant netlists and run nothing")
    arguments = parser.parse_args(argv)
    jobs = arguments.jobs or len(os.sched_getaffinity(0))
    try:
        setup = Setup(arguments.extracted, arguments.out, arguments.sizes, arguments.wiring)
        write_netlists(setup.cells, setup.out / "netlists")
        if arguments.netlists_only:
            print(f"wrote {', '.join(setup.cells)} into {setup.out / 'netlists'}")
            return 0
        try:
            checked = seed_check(setup.subckt, setup.check_corner, arguments.signoff, setup.out / "runs" / "seed_check",
                                 jobs)
        except (runs.RunError, spice.SpiceError) as error:
            raise TraceError(f"seed check: {error}") from None
    except TraceError as error:
        print(f"offset_trace: {error}", file=sys.stderr)
        return 1

    lines, same = check_report(arguments.extracted, setup.out, checked)
    print("\n".join(lines))
    if not same:
        print("offset_trace: the trace would not be signoff's figures, so it is not run", file=sys.stderr)
        return 1
    results = trace(setup, jobs)
    lines, passed = report(arguments.extracted, setup, results, list(SEEDS))
    print("\n" + "\n".join(lines))
    print(f"\nwrote trace.csv, samples.csv, factors.csv and seed_check.csv into {setup.out}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
