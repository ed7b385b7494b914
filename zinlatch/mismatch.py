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
from scipy import optimize, stats

from . import spice
from .tables import DEVICES, GEOMETRY

PAIRS              = 200
DRAIN_V            = 0.1       # |VDS| of the threshold and beta readings
CURRENT_PER_SQUARE = 100e-9    # constant-current threshold, A times W/L
GATE_STEP_V        = 0.001
GATE_TOP_V         = 1.8
OVERDRIVE_V        = 0.6       # beta reading above each device's own threshold
FLAGGED_RESIDUAL   = 0.10      # of sigma(delta VT), printed by the fit run
MIN_POINTS         = 8
RANGE_SLACK_UM     = 1e-9

# fit points, the same for both devices (um)
POINTS = tuple((width, length) for width in (0.42, 0.75, 1.5, 4.0) for length in (0.15, 0.25, 0.5, 1.0))

# sigma(delta VT) = A / sqrt(WL) (1 + B/W) (1 + C/L) (1 + D/(WL))
VT_TERMS = ("a_vt_mv_um", "b_vt_um", "c_vt_um", "d_vt_um2")

# The second count runs at a geometry that is not a fit point, on seeds
# that no fit run uses.
CHECK_POINT = (0.75, 0.3)
FIT_SEED    = 1000
CHECK_SEED  = 5000

HEADER = ("kind", "device", "w_um", "l_um", "pairs", "seed",
          "sigma_dvt_mv", "fit_dvt_mv", "residual_dvt_pct",
          "sigma_dbeta_pct", "fit_dbeta_pct", "residual_dbeta_pct", "correlation",
          *VT_TERMS, "a_beta_pct_um")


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

def vt_law(coefficients, width, length):
    a, b, c, d = coefficients
    return a / np.sqrt(width * length) * (1 + b / width) * (1 + c / length) * (1 + d / (width * length))


def check_vt_law(coefficients, widths, lengths, where):
    """Refuse coefficients whose sigma(delta VT) is not positive and falling in both W and L over the range."""
    a, b, c, d = coefficients
    width, length = np.meshgrid(np.geomspace(*widths, 65), np.geomspace(*lengths, 65))
    factors = (1 + b / width, 1 + c / length, 1 + d / (width * length))
    if not (all(math.isfinite(value) for value in coefficients) and a > 0 and all(np.all(item > 0) for item in factors)):
        raise MismatchError(f"{where}: sigma(delta VT) is not positive over W {widths[0]:g} to {widths[1]:g} um, "
                            f"L {lengths[0]:g} to {lengths[1]:g} um")

    # The sizer's optimiser follows the gradient, so every log slope must be
    # negative, not only the differences between fit points.
    area = d / (width * length + d)
    slope_width = -0.5 - b / (width + b) - area
    slope_length = -0.5 - c / (length + c) - area
    if np.any(slope_width >= 0) or np.any(slope_length >= 0):
        raise MismatchError(f"{where}: sigma(delta VT) does not fall with W and with L over W {widths[0]:g} to "
                            f"{widths[1]:g} um, L {lengths[0]:g} to {lengths[1]:g} um")


@dataclass(frozen=True)
class Fit:
    device: str
    a_vt: float          # mV um
    b_vt: float          # um, width term
    c_vt: float          # um, length term
    d_vt: float          # um^2, area term
    a_beta: float        # % um
    residual_sd: float   # relative, of sigma(delta VT), on points - 4 degrees of freedom
    points: int
    pairs: int
    widths: tuple        # fitted range, um
    lengths: tuple

    @property
    def vt(self):
        return (self.a_vt, self.b_vt, self.c_vt, self.d_vt)

    def inside(self, width, length):
        if not (self.widths[0] - RANGE_SLACK_UM <= width <= self.widths[1] + RANGE_SLACK_UM):
            raise MismatchError(f"{self.device}: a finger of W = {width:g} um is outside the fit's "
                                f"{self.widths[0]:g} to {self.widths[1]:g} um")
        if not (self.lengths[0] - RANGE_SLACK_UM <= length <= self.lengths[1] + RANGE_SLACK_UM):
            raise MismatchError(f"{self.device}: L = {length:g} um is outside the fit's "
                                f"{self.lengths[0]:g} to {self.lengths[1]:g} um")

    def sigma_vt_mv(self, width, length):
        """sigma(delta VT) of a pair of single fingers of W x L."""
        self.inside(width, length)
        return float(vt_law(self.vt, width, length))

    def device_pair_sigma_mv(self, total_width, length, fingers):
        """sigma(delta VT) of a pair of devices of nf fingers each, every finger drawn on its own."""
        if isinstance(fingers, bool) or int(fingers) != fingers or fingers < 1:
            raise MismatchError(f"{self.device}: nf must be a whole number of at least 1, not {fingers!r}")
        return self.sigma_vt_mv(total_width / fingers, length) / math.sqrt(fingers)

    def sigma_beta_pct(self, width, length):
        return self.a_beta / math.sqrt(width * length)

    def band_vt_mv(self, width, length, level=0.95):
        """Prediction band of a new count's sigma(delta VT), from the spread of the fit's own points."""
        terms = len(VT_TERMS)
        t = stats.t.ppf(0.5 + level / 2, self.points - terms)

        # The mean leverage, terms / points, stands in for the point's own.
        spread = t * self.residual_sd * math.sqrt(1 + terms / self.points)
        centre = self.sigma_vt_mv(width, length)
        return max(0.0, centre * (1 - spread)), centre * (1 + spread)


def through_origin(x, y):
    """Least squares of y = A x on relative error, with its relative residuals."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or not (np.all(np.isfinite(y)) and np.all(y > 0) and np.all(x > 0)):
        raise MismatchError("a fit needs two or more points with positive sigma")
    a = float(np.sum(x / y) / np.sum(x ** 2 / y ** 2))
    return a, y / (a * x) - 1


def fit_vt(width, length, sigma):
    """Least squares of the four-term law on relative error, with its relative residuals."""
    width, length, sigma = (np.asarray(item, float) for item in (width, length, sigma))
    if not (np.all(np.isfinite(sigma)) and np.all(sigma > 0)):
        raise MismatchError("a fit needs points with positive sigma")

    def error(coefficients):
        return vt_law(coefficients, width, length) / sigma - 1

    def slopes(coefficients):
        a, b, c, d = coefficients
        model = vt_law(coefficients, width, length) / sigma
        return np.column_stack([model / a, model / (width + b), model / (length + c), model / (width * length + d)])

    start, _ = through_origin(1 / np.sqrt(width * length), sigma)
    solution = optimize.least_squares(error, [start, 0.0, 0.0, 0.0], jac=slopes, method="lm",
                                      xtol=1e-12, ftol=1e-12, gtol=1e-12)
    singular = np.linalg.svd(solution.jac, compute_uv=False)
    if not solution.success or singular[-1] < 1e-9 * singular[0]:
        raise MismatchError(f"the points do not fix the {len(VT_TERMS)} coefficients of sigma(delta VT)")
    coefficients = tuple(float(value) for value in solution.x)
    return coefficients, sigma / vt_law(coefficients, width, length) - 1


def fit(counts):
    devices = {item.device for item in counts}
    if len(devices) != 1:
        raise MismatchError(f"a fit is of one device, not {sorted(devices)}")
    geometries = {(item.width, item.length) for item in counts}
    if len(geometries) < MIN_POINTS or len(geometries) != len(counts):
        raise MismatchError(f"a fit needs {MIN_POINTS} or more distinct W x L points, "
                            f"not {len(geometries)} of {len(counts)} counts")
    device = devices.pop()
    width = [item.width for item in counts]
    length = [item.length for item in counts]
    vt, residual_vt = fit_vt(width, length, [item.sigma_vt_mv for item in counts])
    x = [1 / math.sqrt(item.width * item.length) for item in counts]
    a_beta, residual_beta = through_origin(x, [item.sigma_beta_pct for item in counts])

    widths, lengths = (min(width), max(width)), (min(length), max(length))
    check_vt_law(vt, widths, lengths, f"fit of {device}")
    residual_sd = float(np.sqrt(np.sum(residual_vt ** 2) / (len(counts) - len(VT_TERMS))))
    result = Fit(device, *vt, a_beta, residual_sd, len(counts), sum(len(item.delta_vt) for item in counts),
                 widths, lengths)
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
                     "# sigma(delta VT) of a pair of single fingers = a_vt_mv_um / sqrt(W L) (1 + b_vt_um / W) "
                     "(1 + c_vt_um / L) (1 + d_vt_um2 / (W L))\n"
                     "# sigma(delta beta)/beta = a_beta_pct_um / sqrt(W L)\n"
                     "# residuals are measured / fit - 1; on fit rows, residual_dvt_pct is the standard deviation "
                     f"(n - {len(VT_TERMS)}) of the points' residuals of sigma(delta VT)\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for result, residual_vt, residual_beta, counts in results:
            writer.writerow(["fit", result.device, "", "", result.pairs, "", "", "", f"{100 * result.residual_sd:.1f}",
                             "", "", "", "", f"{result.a_vt:.5f}", f"{result.b_vt:.6f}", f"{result.c_vt:.6f}",
                             f"{result.d_vt:.6f}", f"{result.a_beta:.4f}"])
            for item, r_vt, r_beta in zip(counts, residual_vt, residual_beta):
                writer.writerow(["point", item.device, f"{item.width:g}", f"{item.length:g}", len(item.delta_vt), item.seed,
                                 f"{item.sigma_vt_mv:.4f}", f"{result.sigma_vt_mv(item.width, item.length):.4f}",
                                 f"{100 * r_vt:.1f}", f"{item.sigma_beta_pct:.4f}",
                                 f"{result.sigma_beta_pct(item.width, item.length):.4f}", f"{100 * r_beta:.1f}",
                                 f"{item.correlation:.3f}", "", "", "", "", ""])


def number(path, line, entry, key):
    try:
        value = float(entry[key])
    except ValueError:
        raise MismatchError(f"{path}:{line}: {key} {entry[key]!r} is not a number") from None
    if not math.isfinite(value):
        raise MismatchError(f"{path}:{line}: {key} {entry[key]!r} is not finite")
    return value


def whole(path, line, entry, key):
    try:
        return int(entry[key])
    except ValueError:
        raise MismatchError(f"{path}:{line}: {key} {entry[key]!r} is not a whole number") from None


def read(path):
    """The fits of a data file, by device."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MismatchError(f"{path}: no such file") from None
    numbered = [(line, text) for line, text in enumerate(lines, 1) if not text.startswith("#")]
    rows = list(zip((line for line, _ in numbered), csv.reader(text for _, text in numbered)))
    if not rows or tuple(rows[0][1]) != HEADER:
        raise MismatchError(f"{path}: the header is not {','.join(HEADER)}")

    # rows
    fits, points = {}, {}
    for line, row in rows[1:]:
        if len(row) != len(HEADER):
            raise MismatchError(f"{path}:{line}: row has {len(row)} fields, not {len(HEADER)}")
        entry = dict(zip(HEADER, row))
        device = entry["device"]
        if device not in DEVICES:
            raise MismatchError(f"{path}:{line}: row is of unknown device {device!r}")
        if entry["kind"] == "fit":
            if device in fits:
                raise MismatchError(f"{path}:{line}: row is a second fit of {device}")
            fits[device] = (line, tuple(number(path, line, entry, key) for key in VT_TERMS),
                            number(path, line, entry, "a_beta_pct_um"),
                            number(path, line, entry, "residual_dvt_pct"), whole(path, line, entry, "pairs"))
        elif entry["kind"] == "point":
            values = [number(path, line, entry, key) for key in ("w_um", "l_um", "sigma_dvt_mv", "fit_dvt_mv",
                                                                  "sigma_dbeta_pct", "fit_dbeta_pct")]
            pairs = whole(path, line, entry, "pairs")
            if pairs < 2 or not all(value > 0 for value in values):
                raise MismatchError(f"{path}:{line}: row holds a point that is not positive")
            points.setdefault(device, []).append((line, *values[:2], values[3], pairs))
        else:
            raise MismatchError(f"{path}:{line}: row is of unknown kind {entry['kind']!r}")

    # fits against their own points
    result = {}
    for device, (line, vt, a_beta, residual_pct, pairs) in fits.items():
        own = points.get(device, [])
        if len(own) < MIN_POINTS:
            raise MismatchError(f"{path}: the fit of {device} has {len(own)} points, not {MIN_POINTS} or more")
        if a_beta < 0 or residual_pct < 0:
            raise MismatchError(f"{path}:{line}: the fit of {device} holds a negative a_beta_pct_um or residual")
        if pairs != sum(item[4] for item in own):
            raise MismatchError(f"{path}:{line}: the fit of {device} counts {pairs} pairs, "
                                f"its points {sum(item[4] for item in own)}")
        widths = (min(item[1] for item in own), max(item[1] for item in own))
        lengths = (min(item[2] for item in own), max(item[2] for item in own))
        check_vt_law(vt, widths, lengths, f"{path}: the fit of {device}")
        result[device] = Fit(device, *vt, a_beta, residual_pct / 100, len(own), pairs, widths, lengths)
        for point_line, width, length, written, _ in own:
            model = result[device].sigma_vt_mv(width, length)
            if abs(written / model - 1) > 5e-4:
                raise MismatchError(f"{path}:{point_line}: fit_dvt_mv {written:g} is not the coefficients' "
                                    f"{model:.4f} mV")
    missing = (set(DEVICES) - set(result)) | (set(points) - set(result))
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
        worst = int(np.argmax(np.abs(residual_vt)))
        print(f"{device}: A = {result.a_vt:.4f} mV um, B = {result.b_vt:+.5f} um, C = {result.c_vt:+.5f} um, "
              f"D = {result.d_vt:+.5f} um^2, A_beta = {result.a_beta:.4f} % um, {result.pairs} pairs at "
              f"{result.points} points")
        print(f"  residual sd {100 * result.residual_sd:.1f} %, worst {100 * residual_vt[worst]:+.1f} % at "
              f"W={own[worst].width:g} L={own[worst].length:g} um")
        for item, residual in zip(own, residual_vt):
            if abs(residual) > FLAGGED_RESIDUAL:
                print(f"  residual over 10 %: sigma(delta VT) at W={item.width:g} L={item.length:g} um is "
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
