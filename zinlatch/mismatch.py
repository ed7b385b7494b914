#----------------------------------------------------------------------
# mismatch.py   pair mismatch fit from the kit's tt_mm models
#----------------------------------------------------------------------

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from . import spice
from .tables import DEVICES, GEOMETRY

PAIRS              = 200
DRAIN_V            = 0.1       # |VDS| of the threshold and beta readings
CURRENT_PER_SQUARE = 100e-9    # constant-current threshold, A times W/L
GATE_STEP_V        = 0.001
GATE_TOP_V         = 1.8
OVERDRIVE_V        = 0.6       # beta reading above each device's own threshold
FLAGGED_RESIDUAL   = 0.15

# fit points, the same for both devices (um)
POINTS = tuple((width, length) for width in (0.42, 1.0, 4.0) for length in (0.15, 0.3, 1.0))

# The second count runs at a geometry that is not a fit point, on seeds
# that no fit run uses.
CHECK_POINT = (0.75, 0.3)
FIT_SEED    = 1000
CHECK_SEED  = 5000

HEADER = ("kind", "device", "w_um", "l_um", "pairs", "seed",
          "sigma_dvt_mv", "fit_dvt_mv", "residual_dvt_pct",
          "sigma_dbeta_pct", "fit_dbeta_pct", "residual_dbeta_pct", "correlation",
          "a_vt_mv_um", "a_beta_pct_um")


class MismatchError(Exception):
    """A mismatch run or fit can't be made or read."""


#----------------------------------------------------------------------
# One geometry
#----------------------------------------------------------------------

@dataclass(frozen=True)
class Count:
    device: str
    width: float
    length: float
    seed: int
    delta_vt: np.ndarray        # V, first minus second device of each pair
    delta_beta: np.ndarray      # relative

    @property
    def sigma_vt_mv(self):
        return float(np.std(self.delta_vt, ddof=1) * 1e3)

    @property
    def sigma_beta_pct(self):
        return float(np.std(self.delta_beta, ddof=1) * 100)

    @property
    def correlation(self):
        return float(np.corrcoef(self.delta_vt, self.delta_beta)[0, 1])


def deck(device, width, length, seed, library, pairs=PAIRS):
    subcircuit, sign = DEVICES[device]
    lines = [f"* zinlatch mismatch pairs, {device} W={width} L={length} seed {seed}",
             f".lib {library} tt_mm",
             f".option seed={seed}",
             ".temp 27",
             "vg g 0 0",
             f"vd d 0 {sign * DRAIN_V}"]
    currents = []
    for index in range(2 * pairs):
        lines += [f"vm{index} d d{index} 0",
                  f"x{index} d{index} g 0 0 {subcircuit} w={width} l={length} {GEOMETRY}"]
        currents.append(f"i(vm{index})")
    lines += [".control",
              "set wr_vecnames",
              "set wr_singlescale",
              f"save v(g) {' '.join(currents)}",
              f"dc vg 0 {sign * GATE_TOP_V} {sign * GATE_STEP_V}",
              f"wrdata pairs.dat v(g) {' '.join(currents)}",
              "echo pairs done",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def extract(path, device, width, length, seed, pairs=PAIRS):
    """Threshold at constant current and relative beta of every device, as pair differences."""
    _, sign = DEVICES[device]
    header, data = spice.read_wrdata(path, MismatchError)
    expected = ["v-sweep", "v(g)", *(f"i(vm{index})" for index in range(2 * pairs))]
    if header != expected:
        raise MismatchError(f"{path}: columns are not the gate and {2 * pairs} drain currents")
    gate = sign * data[:, 1]
    if len(gate) < 10 or np.any(np.diff(gate) <= 0) or abs(gate[0]) > 1e-9 or abs(gate[-1] - GATE_TOP_V) > 1e-6:
        raise MismatchError(f"{path}: the gate sweep does not run from 0 to {GATE_TOP_V} V")
    current = sign * data[:, 2:]
    if np.any(current[-1] <= 0):
        raise MismatchError(f"{path}: a device draws no current at the top of the sweep")

    # constant-current threshold, log-linear between sweep points
    target = CURRENT_PER_SQUARE * width / length
    threshold = np.empty(current.shape[1])
    for index in range(current.shape[1]):
        column = current[:, index]
        above = np.nonzero(column >= target)[0]
        if len(above) == 0 or above[0] == 0 or np.any(column[above[0]:] < target):
            raise MismatchError(f"{path}: device {index} does not cross {target:.3g} A once")
        k = above[0]
        if column[k - 1] <= 0:
            raise MismatchError(f"{path}: device {index} carries no current just below {target:.3g} A")
        low, high = math.log(column[k - 1]), math.log(column[k])
        threshold[index] = gate[k - 1] + (math.log(target) - low) / (high - low) * (gate[k] - gate[k - 1])

    # Beta from the current at one overdrive above each device's own
    # threshold, so that a pure threshold shift leaves no beta difference.
    gate_at = threshold + OVERDRIVE_V
    if np.any(gate_at > gate[-1]):
        raise MismatchError(f"{path}: a threshold lies within {OVERDRIVE_V} V of the top of the sweep")
    on = np.array([np.interp(gate_at[index], gate, current[:, index]) for index in range(current.shape[1])])
    first, second = slice(0, None, 2), slice(1, None, 2)
    delta_vt = threshold[first] - threshold[second]
    delta_beta = 2 * (on[first] - on[second]) / (on[first] + on[second])
    return Count(device, width, length, seed, delta_vt, delta_beta)


def count(device, width, length, seed, folder, kit="sky130A", pairs=PAIRS):
    """Run one geometry's pairs in their own folder and return the count."""
    if device not in DEVICES:
        raise MismatchError(f"no device {device!r}")
    if pairs < 2:
        raise MismatchError(f"a count needs two or more pairs, not {pairs}")
    library = spice.kit_library(kit)
    folder = Path(folder)
    (folder / "pairs.dat").unlink(missing_ok=True)
    printed = spice.run(folder, deck(device, width, length, seed, library, pairs))
    if "pairs done" not in printed:
        raise MismatchError(f"{folder}: the deck stopped before its end")
    return extract(folder / "pairs.dat", device, width, length, seed, pairs)


#----------------------------------------------------------------------
# Fit
#----------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    device: str
    a_vt: float          # mV um
    a_beta: float        # % um
    residual_sd: float   # relative, of sigma(delta VT)
    points: int
    pairs: int

    def sigma_vt_mv(self, width, length):
        return self.a_vt / math.sqrt(width * length)

    def sigma_beta_pct(self, width, length):
        return self.a_beta / math.sqrt(width * length)

    def band_vt_mv(self, width, length, level=0.95):
        """Prediction band of a new count's sigma(delta VT), from the spread of the fit's own points."""
        t = stats.t.ppf(0.5 + level / 2, self.points - 1)
        spread = t * self.residual_sd * math.sqrt(1 + 1 / self.points)
        centre = self.sigma_vt_mv(width, length)
        return max(0.0, centre * (1 - spread)), centre * (1 + spread)


def through_origin(x, y):
    """Least squares of y = A x on relative error, with its relative residuals."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or not (np.all(np.isfinite(y)) and np.all(y > 0) and np.all(x > 0)):
        raise MismatchError("a fit needs two or more points with positive sigma")
    a = float(np.sum(x / y) / np.sum(x ** 2 / y ** 2))
    return a, y / (a * x) - 1


def fit(counts):
    devices = {item.device for item in counts}
    if len(devices) != 1:
        raise MismatchError(f"a fit is of one device, not {sorted(devices)}")
    geometries = {(item.width, item.length) for item in counts}
    if len(geometries) < 6 or len(geometries) != len(counts):
        raise MismatchError(f"a fit needs six or more distinct W x L points, not {len(geometries)} of {len(counts)} counts")
    x = [1 / math.sqrt(item.width * item.length) for item in counts]
    a_vt, residual_vt = through_origin(x, [item.sigma_vt_mv for item in counts])
    a_beta, residual_beta = through_origin(x, [item.sigma_beta_pct for item in counts])
    result = Fit(devices.pop(), a_vt, a_beta, float(np.sqrt(np.sum(residual_vt ** 2) / (len(x) - 1))),
                 len(x), sum(len(item.delta_vt) for item in counts))
    return result, residual_vt, residual_beta


#----------------------------------------------------------------------
# Data file
#----------------------------------------------------------------------

def write(path, results):
    """The fit of each device with its points and residuals, as CSV with a generator header."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {path.name}   generated by python3 -m zinlatch.mismatch; do not edit\n"
                     f"# kit tt_mm models, {PAIRS} pairs a point, |VDS| = {DRAIN_V} V, threshold at "
                     f"{CURRENT_PER_SQUARE * 1e9:g} nA x W/L, beta at {OVERDRIVE_V} V above each threshold\n"
                     "# sigma(delta VT) = a_vt_mv_um / sqrt(W L), sigma(delta beta)/beta = a_beta_pct_um / sqrt(W L)\n"
                     "# on fit rows, residual_dvt_pct is the standard deviation (n - 1) of the points' residuals of sigma(delta VT)\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for result, residual_vt, residual_beta, counts in results:
            writer.writerow(["fit", result.device, "", "", result.pairs, "", "", "", f"{100 * result.residual_sd:.1f}",
                             "", "", "", "", f"{result.a_vt:.4f}", f"{result.a_beta:.4f}"])
            for item, r_vt, r_beta in zip(counts, residual_vt, residual_beta):
                writer.writerow(["point", item.device, f"{item.width:g}", f"{item.length:g}", len(item.delta_vt), item.seed,
                                 f"{item.sigma_vt_mv:.4f}", f"{result.sigma_vt_mv(item.width, item.length):.4f}",
                                 f"{100 * r_vt:.1f}", f"{item.sigma_beta_pct:.4f}",
                                 f"{result.sigma_beta_pct(item.width, item.length):.4f}", f"{100 * r_beta:.1f}",
                                 f"{item.correlation:.3f}", "", ""])


def read(path):
    """The fits of a data file, by device."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MismatchError(f"{path}: no such file") from None
    numbered = [(number, line) for number, line in enumerate(lines, 1) if not line.startswith("#")]
    rows = list(zip((number for number, _ in numbered), csv.reader(line for _, line in numbered)))
    if not rows or tuple(rows[0][1]) != HEADER:
        raise MismatchError(f"{path}: the header is not {','.join(HEADER)}")
    fits, points = {}, {}
    for number, row in rows[1:]:
        if len(row) != len(HEADER):
            raise MismatchError(f"{path}:{number}: row has {len(row)} fields, not {len(HEADER)}")
        entry = dict(zip(HEADER, row))
        try:
            if entry["kind"] == "fit":
                if entry["device"] in fits:
                    raise MismatchError(f"{path}:{number}: row is a second fit of {entry['device']}")
                values = [float(entry[key]) for key in ("a_vt_mv_um", "a_beta_pct_um", "residual_dvt_pct")]
                fits[entry["device"]] = (*values, int(entry["pairs"]))
            elif entry["kind"] == "point":
                values = [float(entry[key]) for key in ("w_um", "l_um", "sigma_dvt_mv", "fit_dvt_mv",
                                                        "sigma_dbeta_pct", "fit_dbeta_pct")]
                if int(entry["pairs"]) < 2 or not all(math.isfinite(value) and value > 0 for value in values):
                    raise MismatchError(f"{path}:{number}: row holds a point that is not positive and finite")
                points[entry["device"]] = points.get(entry["device"], 0) + 1
            else:
                raise MismatchError(f"{path}:{number}: row is of unknown kind {entry['kind']!r}")
        except ValueError:
            raise MismatchError(f"{path}:{number}: row holds a field that is not a number") from None
    result = {}
    for device, (a_vt, a_beta, residual_pct, pairs) in fits.items():
        finite = all(math.isfinite(value) for value in (a_vt, a_beta, residual_pct))
        if device not in DEVICES or points.get(device, 0) < 6 or not (finite and a_vt > 0 and a_beta >= 0 and residual_pct >= 0):
            raise MismatchError(f"{path}: the fit of {device} is not of a kit device with six or more points "
                                f"and finite, positive coefficients")
        result[device] = Fit(device, a_vt, a_beta, residual_pct / 100, points[device], pairs)
    missing = set(DEVICES) - set(result)
    if missing:
        raise MismatchError(f"{path}: no fit of {sorted(missing)[0]}")
    return result


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def run_fit(out, folder, kit, jobs):
    tasks = [(device, width, length, FIT_SEED + 100 * number + index)
             for number, device in enumerate(DEVICES) for index, (width, length) in enumerate(POINTS)]
    jobs = jobs or min(len(tasks), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(count, device, width, length, seed, Path(folder) / f"{device}_{width:g}x{length:g}", kit)
                   for device, width, length, seed in tasks]
        counts = [future.result() for future in futures]
    results = []
    for device in DEVICES:
        own = [item for item in counts if item.device == device]
        result, residual_vt, residual_beta = fit(own)
        results.append((result, residual_vt, residual_beta, own))
        print(f"{device}: A_VT = {result.a_vt:.3f} mV um, A_beta = {result.a_beta:.4f} % um, "
              f"{result.pairs} pairs at {result.points} points")
        for item, r_vt, r_beta in zip(own, residual_vt, residual_beta):
            for name, residual in (("sigma(delta VT)", r_vt), ("sigma(delta beta)/beta", r_beta)):
                if abs(residual) > FLAGGED_RESIDUAL:
                    print(f"  residual worse than 15 %: {name} at W={item.width:g} L={item.length:g} um is "
                          f"{100 * residual:+.1f} % from the fit")
    write(out, results)
    print(f"wrote {out}")


def run_check(data, folder, kit):
    """The second count: sigma(delta VT) of one geometry on new seeds against the fit's 95 % band."""
    fits = read(data)
    width, length = CHECK_POINT
    outside = 0
    for number, device in enumerate(DEVICES):
        item = count(device, width, length, CHECK_SEED + number, Path(folder) / f"check_{device}", kit)
        low, high = fits[device].band_vt_mv(width, length)
        inside = low <= item.sigma_vt_mv <= high
        outside += not inside
        print(f"{device} W={width:g} L={length:g}: sigma(delta VT) {item.sigma_vt_mv:.3f} mV from {PAIRS} new pairs, "
              f"fit {fits[device].sigma_vt_mv(width, length):.3f} mV, 95 % band {low:.3f} to {high:.3f} mV: "
              f"{'inside' if inside else 'OUTSIDE'}")
    return 1 if outside else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zinlatch.mismatch", description="Fit pair mismatch.")
    parser.add_argument("--out", default="data/mismatch_sky130.csv", help="data file to write")
    parser.add_argument("--check", metavar="DATA", help="run the second count against this data file instead")
    parser.add_argument("--runs", default="build/mismatch", help="folder of the ngspice runs")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int)
    arguments = parser.parse_args(argv)
    try:
        if arguments.check:
            return run_check(arguments.check, arguments.runs, arguments.kit)
        run_fit(arguments.out, arguments.runs, arguments.kit, arguments.jobs)
    except (MismatchError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
