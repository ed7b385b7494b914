#----------------------------------------------------------------------
# offset_study.py   agreement and cost of offset bench forms
#----------------------------------------------------------------------

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import runs, spice

TRANSIENT = "No. of Data Rows"
AGREE_MV = 0.1
CONDITION_MV = 0.05
FINE = "let resolution = 0.0000105"

class StudyError(Exception):
    """A run folder or deck is missing, garbled or not of the committed bench."""


#----------------------------------------------------------------------
# Reading the runs
#----------------------------------------------------------------------

def trip_points(text, where):
    """(first, second, transients) of one run's output: the trip points after +200 mV and after
    -200 mV in mV, and the number of transients that it ran."""
    if "beyond the widest bracket" in text or re.search(r"^error:", text, re.MULTILINE):
        raise StudyError(f"{where}: the search did not find both trip points")
    found = {}
    for name, value in runs.OFFSET_LINE.findall(text):
        if name in found:
            raise StudyError(f"{where}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise StudyError(f"{where}: {name} = {value} is not a number") from None
    if set(found) != {"offset_mv", "history_mv"}:
        raise StudyError(f"{where}: no offset_mv or history_mv printed")
    offset, history = found["offset_mv"], found["history_mv"]
    return offset + history, offset - history, text.count(TRANSIENT)


def read_runs(folder, samples=False):
    """{run name: (first, second, transients)} of a folder of run folders, each with its run.log;
    only the mismatch samples where samples is set."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"{folder}: no such folder of runs")
    runs = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir() and (not samples or "_sample_" in path.name)):
        log = run / "run.log"
        if not log.is_file():
            raise StudyError(f"{run}: no run.log")
        runs[run.name] = trip_points(log.read_text(errors="replace"), run)
    if not runs:
        raise StudyError(f"{folder}: no runs")
    return runs


def compare(old, new):
    """Agreement of two forms on the same runs: largest differences, correlations and transients."""
    if set(old) != set(new):
        raise StudyError("the two folders hold different runs: " + ", ".join(sorted(set(old) ^ set(new))[:4]))
    names = sorted(old)
    before = np.array([old[name][:2] for name in names])
    after = np.array([new[name][:2] for name in names])
    difference = after - before
    history = (difference[:, 0] - difference[:, 1]) / 2
    largest = np.abs(difference).max(axis=1)
    return {
        "runs": len(names),
        "first_mv": float(np.abs(difference[:, 0]).max()),
        "second_mv": float(np.abs(difference[:, 1]).max()),
        "history_mv": float(np.abs(history).max()),
        "correlation": float(min(np.corrcoef(before[:, 0], after[:, 0])[0, 1],
                                 np.corrcoef(before[:, 1], after[:, 1])[0, 1])),
        "worst": names[int(largest.argmax())],
        "over": [name for name, value in zip(names, largest) if value > AGREE_MV],
        "sigma_old_mv": float(np.std(before.mean(axis=1), ddof=1)),
        "sigma_new_mv": float(np.std(after.mean(axis=1), ddof=1)),
        "transients_old": float(np.mean([old[name][2] for name in names])),
        "transients_new": float(np.mean([new[name][2] for name in names])),
    }


#----------------------------------------------------------------------
# One or two conditioning periods
#----------------------------------------------------------------------

def form(deck, periods, fine=False):
    """The committed bench's deck with the given conditioning periods, and at 0.01 mV where fine."""
    if fine:
        if deck.count("let resolution = 0.000105\n") != 1:
            raise StudyError("the deck sets no resolution of 0.1 mV")
        deck = deck.replace("let resolution = 0.000105\n", FINE + "\n")
    return runs.offset_periods(deck, periods)


def run_form(run, work, periods, fine):
    """(first, second, transients, CPU seconds) of one signoff run's deck in the given form."""
    deck = (run / "run.sp").read_text()
    folder = Path(work) / f"{run.parent.name}_{run.name}_{periods}{'_fine' if fine else ''}"
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text((run / "cells.spice").read_text())
    usage = {}
    printed = spice.run(folder, form(deck, periods, fine), usage)
    return (*trip_points(printed, folder), usage["cpu_s"])


def conditioning(folders, work, jobs=None):
    """Per run: both trip points at 0.01 mV after one and after two conditioning periods, and the
    committed form's transients and CPU seconds."""
    runs = []
    for folder in folders:
        folder = Path(folder)
        found = sorted(path for path in folder.iterdir() if (path / "run.sp").is_file()) if folder.is_dir() else []
        if not found:
            raise StudyError(f"{folder}: no run folders with a run.sp")
        runs += found
    work_items = [(run, periods, fine) for run in runs for periods, fine in ((1, True), (2, True), (1, False))]

    def one(item):
        run, periods, fine = item
        return item, run_form(run, work, periods, fine)

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        results = dict(pool.map(one, work_items))
    table = {}
    for run in runs:
        one_period, two_periods, committed = (results[(run, 1, True)], results[(run, 2, True)], results[(run, 1, False)])
        table[f"{run.parent.name}/{run.name}"] = {
            "first_mv": one_period[0] - two_periods[0], "second_mv": one_period[1] - two_periods[1],
            "transients": committed[2], "cpu_s": committed[3]}
    return table


#----------------------------------------------------------------------
# Report
#----------------------------------------------------------------------

def compare_rows(pairs, samples=False):
    lines = []
    for label, (old, new) in pairs.items():
        found = compare(read_runs(old, samples), read_runs(new, samples))
        lines.append(f"| {label} | {found['runs']} | {found['first_mv']:.3f} | {found['second_mv']:.3f} | "
                     f"{found['history_mv']:.3f} | {found['correlation']:.6f} | {found['sigma_old_mv']:.2f} | "
                     f"{found['sigma_new_mv']:.2f} | {found['transients_old']:.1f} | "
                     f"{found['transients_new']:.1f} | {', '.join(found['over']) or 'none'} |")
    return lines


def conditioning_rows(table):
    groups = {}
    for name, entry in table.items():
        groups.setdefault(name.split("/")[0], []).append(entry)
    lines = []
    for group, entries in groups.items():
        largest = max(max(abs(entry["first_mv"]), abs(entry["second_mv"])) for entry in entries)
        over = sum(max(abs(entry["first_mv"]), abs(entry["second_mv"])) > CONDITION_MV for entry in entries)
        lines.append(f"| {group} | {len(entries)} | {largest:.4f} | {over} | "
                     f"{np.mean([entry['transients'] for entry in entries]):.1f} | "
                     f"{max(entry['transients'] for entry in entries)} | "
                     f"{np.mean([entry['cpu_s'] for entry in entries]):.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zinlatch.offset_study",
                                     description="agreement and cost of offset bench forms on signoff's run folders")
    commands = parser.add_subparsers(dest="command", required=True)
    pair = commands.add_parser("compare", help="trip points of two bench forms on the same samples")
    pair.add_argument("pairs", nargs="+", metavar="LABEL=OLD,NEW")
    pair.add_argument("--samples", action="store_true", help="mismatch samples only, without the nominal run")
    periods = commands.add_parser("conditioning", help="one against two conditioning periods, at 0.01 mV")
    periods.add_argument("folders", nargs="+")
    periods.add_argument("--work", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "compare":
            pairs = {}
            for text in arguments.pairs:
                label, _, folders = text.partition("=")
                old, _, new = folders.partition(",")
                if not (label and old and new):
                    raise StudyError(f"{text!r} is not LABEL=OLD,NEW")
                pairs[label] = (old, new)
            print("| Corner | Runs | First, mV | Second, mV | History, mV | Correlation | Sigma before, mV | "
                  "Sigma after, mV | Transients before | Transients after | Over 0.1 mV |")
            print("\n".join(compare_rows(pairs, arguments.samples)))
        else:
            table = conditioning(arguments.folders, arguments.work)
            print("| Runs | Count | Largest difference, mV | Over 0.05 mV | Transients | Most | CPU s |")
            print("\n".join(conditioning_rows(table)))
    except (StudyError, runs.RunError, spice.SpiceError, OSError) as error:
        print(f"offset_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
