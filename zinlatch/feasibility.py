#----------------------------------------------------------------------
# feasibility.py   schematic runs of a sizes file over corners and seeds
#----------------------------------------------------------------------

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import referral, runs, spice, split
from . import sizes as sizing
from . import spec as specification
from . import wiring as wiring_table

SEED_SETS = {"signoff": range(1, 41), "fresh": range(101, 141)}
SPLIT_CORNER = "ff_hot"
FACTOR_CORNERS = ("tt", "ss_cold", "ff_hot")


class FeasibilityError(Exception):
    """A run could not be made, or its results can't be read."""


def statistics(values):
    """(mean, sigma, abs(mean) + 3 sigma) of one seed set, sigma with n - 1."""
    values = np.asarray(values, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise FeasibilityError(f"{len(values)} samples, or one not finite")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def run(sizes_path, spec_path, wiring_path, folder, corners=None, seed_sets=None, jobs=None, sample_corners=None,
        grid_path=None):
    """Offsets of every seed, the nominal history and the decision figures at each corner, and the
    energy split at ff_hot and the spec file's smallest energy differential where ff_hot is run.
    grid_path's wiring stand-ins join the wiring."""
    spec = specification.load(spec_path)
    split_level = min(spec.input_energy_differentials_mv) / 1e3
    load = spec.load_output_ff / 1e15
    chosen = [corner for corner in spec.corners if corners is None or corner["name"] in corners]
    wiring = wiring_table.read(wiring_path)
    if grid_path:
        wiring = referral.wiring_with_standin(wiring, referral.load_grid(grid_path), grid_path)
    folder = Path(folder)
    cell = runs.with_wiring(runs.split_fingers(runs.netlist(sizes_path, folder / "netlist")), wiring)
    sets = {name: SEED_SETS[name] for name in (seed_sets or SEED_SETS)}

    work = []
    for corner in chosen:
        work.append((corner, "decision", None))
        work.append((corner, "nominal", None))
        if corner["name"] == SPLIT_CORNER:
            work.append((corner, "split", None))
        if corner["name"] in FACTOR_CORNERS:
            work.append((corner, "factors", None))
        if sample_corners is None or corner["name"] in sample_corners:
            for name, seeds in sets.items():
                work += [(corner, name, seed) for seed in seeds]

    def one(entry):
        corner, kind, seed = entry
        where = folder / corner["name"] / (kind if seed is None else f"seed_{seed}")
        try:
            if kind == "decision":
                figures, notes = runs.decision(where, corner, cell)
                return entry, {"figures": figures, "notes": notes}
            if kind == "split":
                return entry, split.split(where, corner, cell, split_level, load)
            if kind == "factors":
                return entry, referral.point(where, corner, Path(sizes_path).read_text(), wiring, ["input", "latch_n"],
                                             with_decision=False, with_start=False)
            return entry, runs.offset(where, corner, cell, seed=seed)
        except (runs.RunError, spice.SpiceError, split.SplitError, referral.ReferralError) as error:
            return entry, {"error": str(error)}

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        results = list(pool.map(one, work))

    report = {"sizes": str(sizes_path), "wiring": str(wiring_path), "grid": str(grid_path) if grid_path else None,
              "split_level_mv": split_level * 1e3, "load_ff": spec.load_output_ff, "corners": {}}
    for (corner, kind, seed), found in results:
        entry = report["corners"].setdefault(corner["name"], {"samples": {name: {} for name in sets}})
        if kind == "decision":
            entry["decision"] = found
        elif kind in ("split", "factors"):
            entry[kind] = found
        elif kind == "nominal":
            entry["nominal"] = found
        else:
            entry["samples"][kind][str(seed)] = found
    for name, entry in report["corners"].items():
        for set_name, samples in entry["samples"].items():
            if not samples:
                continue
            errors = [value["error"] for value in samples.values() if "error" in value]
            offsets = [value["offset_mv"] for value in samples.values() if "error" not in value]
            histories = [abs(value["history_mv"]) for value in samples.values() if "error" not in value]
            summary = {"count": len(offsets), "errors": errors}
            if len(offsets) >= 2:
                mean, sigma, bound = statistics(offsets)
                summary |= {"mean_mv": mean, "sigma_mv": sigma, "bound_mv": bound, "history_worst_mv": max(histories)}
            entry[f"offset_{set_name}"] = summary
    return report


SPLIT_LABELS = {
    "load_fj":               "Load, {load_ff:g} fF",
    "inverters_fj":          "Output inverters beyond the load",
    "lp_ln_fj":              "lp and ln",
    "p_q_fj":                "p and q",
    "tail_channels_fj":      "Tail node and input channels",
    "tail_precharge_fj":     "Through the tails in precharge",
    "regeneration_fj":       "Regeneration",
    "delay_stage_fj":        "Delay stage from vdd",
    "delay_stage_enable_fj": "Delay stage through the enable, inside the enable's share",
    "enable_fj":             "Enable",
    "other_fj":              "Other",
    "total_fj":              "Total",
    "clkd_rise_ps":          "clkd after the enable's rise",
    "clkd_fall_ps":          "clkd after the enable's fall",
    "clkd_start_v":          "clkd at the start of the run",
}


def rst(report, title, command):
    """A generated page of one run: the figures at each corner, in a list-table."""
    lines = [title, "=" * len(title), "",
             f".. generated by zinlatch.feasibility from ``{command}``; rebuild with that command, never edit", "",
             f"The sizes are ``{report['sizes']}`` and the wiring stand-ins come from ``{report['wiring']}``"
             + (f", with those of ``{report['grid']}`` for the nets that it names. " if report.get("grid") else ". ") +
             "Sigma is over one seed set of 40 samples, and bound is abs(mean) + 3 sigma. "
             "Energy is the worse of the 50 mV and 5 mV inputs, and delay the 50 mV input. "
             "History is that of nominal devices, and worst history the largest over the samples. A factor is the "
             "trip-point shift per volt of a 10 mV source in series with the gate of one device of the pair, with nominal "
             "devices.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    header = ["Corner", "Delay (ps)", "Energy (fJ)", "History (mV)", "Input factor", "NMOS latch factor"]
    for name in SEED_SETS:
        header += [f"Sigma, {name} (mV)", f"Mean, {name} (mV)", f"Bound, {name} (mV)", f"Worst history, {name} (mV)"]
    lines.append("   * - " + "\n     - ".join(header))
    for corner, entry in report["corners"].items():
        figures = entry.get("decision", {}).get("figures", {})
        cells = [corner, f"{figures['delay_ps']:.1f}" if "delay_ps" in figures else "failed",
                 f"{figures['energy_fj']:.1f}" if "energy_fj" in figures else "failed",
                 f"{entry['nominal']['history_mv']:+.2f}" if "history_mv" in entry.get("nominal", {}) else "failed"]
        factors = entry.get("factors")
        for pair in ("input", "latch_n"):
            if factors is None:
                cells.append("not run")
            else:
                cells.append(f"{abs(factors[f'factor_{pair}']):.3f}" if f"factor_{pair}" in factors else "failed")
        for name in SEED_SETS:
            summary = entry.get(f"offset_{name}", {})
            if "sigma_mv" in summary:
                cells += [f"{summary['sigma_mv']:.2f}", f"{summary['mean_mv']:+.2f}", f"{summary['bound_mv']:.1f}",
                          f"{summary['history_worst_mv']:.2f}"]
            else:
                cells += ["not run" if not summary else f"{len(summary['errors'])} failed"] + ["-"] * 3
        lines.append("   * - " + "\n     - ".join(cells))
    found = report["corners"].get(SPLIT_CORNER, {}).get("split")
    if found:
        lines += ["", f"The energy split at {SPLIT_CORNER} and {report['split_level_mv']:g} mV, from one probed run of the decision "
                  "bench, is listed in the following table.", ""]
        if "error" in found:
            lines.append(f"The probed run failed: {found['error']}")
        else:
            lines += [".. list-table::", "   :header-rows: 1", "", "   * - Part\n     - Figure"]
            for name, value in found.items():
                unit = {"fj": "fJ", "ps": "ps", "v": "V"}[name.rsplit("_", 1)[1]]
                text = f"{value:.2f}" if unit == "V" else f"{value:.1f}"
                lines.append(f"   * - {SPLIT_LABELS.get(name, name).format(load_ff=report['load_ff'])}\n     - {text} {unit}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a sizes file's schematic with the wiring table over corners and seeds")
    parser.add_argument("sizes")
    parser.add_argument("--spec", default="specs/strongarm.toml")
    parser.add_argument("--wiring", default="data/wiring_strongarm_sa.csv")
    parser.add_argument("--grid", help="grid file whose [wiring_standin] joins the wiring")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--seed-sets", nargs="*", choices=sorted(SEED_SETS))
    parser.add_argument("--sample-corners", nargs="*", help="corners with Monte Carlo samples (default: every corner run)")
    parser.add_argument("--work", default="build/feasibility")
    parser.add_argument("--out", required=True, help="JSON report")
    parser.add_argument("--rst", help="generated page of the run")
    parser.add_argument("--jobs", type=int)
    arguments = parser.parse_args(argv)
    try:
        sizing.load(arguments.sizes)
        report = run(arguments.sizes, arguments.spec, arguments.wiring, Path(arguments.work), arguments.corners,
                     arguments.seed_sets, arguments.jobs, arguments.sample_corners, arguments.grid)
    except (FeasibilityError, runs.RunError, spice.SpiceError, specification.SpecError, sizing.SizesError,
            wiring_table.WiringError, referral.ReferralError) as error:
        print(f"feasibility: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(json.dumps(report, indent=1, sort_keys=True, default=float))
    if arguments.rst:
        command = "python3 -m zinlatch.feasibility " + " ".join(argv if argv is not None else sys.argv[1:])
        Path(arguments.rst).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.rst).write_text(rst(report, f"Schematic runs of {Path(arguments.sizes).name}", command))
    failed = False
    for corner, entry in report["corners"].items():
        decision = entry.get("decision", {})
        figures = decision.get("figures", {})
        line = f"{corner:<8} delay {figures.get('delay_ps', math.nan):6.1f} ps  energy {figures.get('energy_fj', math.nan):6.1f} fJ"
        if "nominal" in entry and "history_mv" in entry["nominal"]:
            line += f"  history {entry['nominal']['history_mv']:+.2f} mV"
        for set_name in SEED_SETS:
            summary = entry.get(f"offset_{set_name}")
            if summary and "sigma_mv" in summary:
                line += f"  {set_name} sigma {summary['sigma_mv']:.2f} mean {summary['mean_mv']:+.2f} bound {summary['bound_mv']:.1f}"
            if summary and summary["errors"]:
                failed = True
                line += f"  {set_name} {len(summary['errors'])} failed runs"
        if "error" in decision or "error" in entry.get("nominal", {}):
            failed = True
            line += "  a nominal run failed"
        if "factors" in entry:
            if "error" in entry["factors"]:
                failed = True
                line += "  the factor runs failed"
            else:
                line += "  factors " + " ".join(f"{abs(value):.3f}" for value in entry["factors"].values())
        if "split" in entry:
            if "error" in entry["split"]:
                failed = True
                line += "  the energy split failed"
            else:
                line += "  split " + " ".join(f"{name.removesuffix('_fj')} {value:.1f}" for name, value in entry["split"].items()
                                              if name.endswith("_fj"))
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
