#----------------------------------------------------------------------
# tables.py   gm/ID tables of the 1.8 V devices
#----------------------------------------------------------------------

import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import spice

# device      kit subcircuit                 sign of its terminal voltages
DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", +1),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1),
}

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "sid")
INTENSIVE = ("vth",)

# model operating-point parameters read from the DC sweeps
PARAMETERS = ("vth", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")

# Thermal noise sources of one device: the channel, the source and drain
# series resistances and the body network. Flicker and gate shot noise are left out.
THERMAL = ("id", "rd", "rs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb")

# small-signal conductances, each from an AC run with one terminal driven
CONDUCTANCES = (("gm", "vgn"), ("gds", "vdn"), ("gmb", "vbn"))

# Diffusion geometry of the kit's xschem symbol at one finger, so that the
# table device has the junctions and series resistance of a drawn one.
GEOMETRY = "ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'"


class TablesError(Exception):
    """A table can't be built, read or looked up as asked."""


#----------------------------------------------------------------------
# Sweep grid
#----------------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    lengths: tuple
    vgs: tuple          # start, stop, step in V
    vds: tuple
    vsb: tuple
    width: float        # um
    frequency: float    # Hz, where the drain thermal noise is read

    def points(self, axis):
        start, stop, step = getattr(self, axis)
        count = round((stop - start) / step)
        return start + step * np.arange(count + 1)


FULL_GRID = Grid(lengths=(0.15, 0.18, 0.25, 0.3, 0.5, 1.0),
                 vgs=(0.0, 1.98, 0.02),
                 vds=(0.0, 1.98, 0.045),
                 vsb=(0.0, 0.6, 0.1),
                 width=1.0,
                 frequency=1e6)


def load_grid(path):
    """A sweep grid from a TOML file with the keys of Grid, refused where a key is missing or wrong."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TablesError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise TablesError(f"{path}: {error}") from None
    keys = set(Grid.__dataclass_fields__)
    if set(table) != keys:
        missing, unknown = sorted(keys - set(table)), sorted(set(table) - keys)
        raise TablesError(f"{path}: missing keys {missing}, unknown keys {unknown}")
    for axis in ("vgs", "vds", "vsb"):
        value = table[axis]
        if not (isinstance(value, list) and len(value) == 3 and all(isinstance(x, (int, float)) for x in value)):
            raise TablesError(f"{path}: {axis} must be [start, stop, step]")
        start, stop, step = value
        if step <= 0 or stop < start or start < 0 or abs((stop - start) / step - round((stop - start) / step)) > 1e-6:
            raise TablesError(f"{path}: {axis} = {value} is not a whole number of steps from 0 or above")
    lengths = table["lengths"]
    if not (isinstance(lengths, list) and len(lengths) >= 2 and all(isinstance(x, (int, float)) for x in lengths)
            and all(b > a for a, b in zip(lengths, lengths[1:])) and lengths[0] >= 0.15):
        raise TablesError(f"{path}: lengths must be two or more increasing values of at least 0.15 um")
    for key in ("width", "frequency"):
        if not isinstance(table[key], (int, float)) or table[key] <= 0:
            raise TablesError(f"{path}: {key} must be a positive number")
    if table["width"] < 0.42:
        raise TablesError(f"{path}: width {table['width']} um is below the kit's 0.42 um")
    return Grid(lengths=tuple(lengths), vgs=tuple(table["vgs"]), vds=tuple(table["vds"]),
                vsb=tuple(table["vsb"]), width=table["width"], frequency=table["frequency"])


#----------------------------------------------------------------------
# Deck
#----------------------------------------------------------------------

def instance(device, index):
    return f"m.x{device[0]}{index}.m{DEVICES[device][0]}"


def deck(grid, corner, library):
    """One deck a corner: a DC sweep of every device at each body bias, then the noise and the three
    conductances at every point."""
    lines = [f"* zinlatch device tables, corner {corner['name']}",
             f".lib {library} {corner['process']}",
             f".temp {corner['temp']}",
             "vgn gn 0 dc 0 ac 1",
             "vdn dn 0 dc 0 ac 0",
             "vbn bn 0 dc 0 ac 0",
             "egp gp 0 gn 0 -1",
             "edp dp 0 dn 0 -1",
             "ebp bp 0 bn 0 -1"]
    currents, saves, noises = [], [], []
    for device, (subcircuit, sign) in DEVICES.items():
        side = "n" if sign > 0 else "p"
        for index, length in enumerate(grid.lengths):
            lines += [f"vm{device[0]}{index} d{side} d{device[0]}{index} 0",
                      f"x{device[0]}{index} d{device[0]}{index} g{side} 0 b{side} {subcircuit} "
                      f"w={grid.width} l={length} {GEOMETRY}"]
            currents.append(f"i(vm{device[0]}{index})")
            saves += [f"@{instance(device, index)}[{name}]" for name in PARAMETERS]
            noises += [f'"onoise.{instance(device, index)}.{source}"' for source in THERMAL]

    # The output sums every drain current, so each device's own
    # contributions are its drain noise current densities in A/rtHz.
    lines.append("bout out 0 v=" + " + ".join(currents))

    vectors = " ".join(["v(gn)", "v(dn)", "v(bn)", *currents, *saves])
    vsb = grid.points("vsb")
    vgs_start, vgs_stop, vgs_step = grid.vgs
    vds_start, vds_stop, vds_step = grid.vds
    lines += [".control",
              "set wr_vecnames",
              "set wr_singlescale",
              f"save {vectors}"]
    for index, value in enumerate(vsb):
        lines += [f"alter vbn dc = {-value:.6g}",
                  f"dc vgn {vgs_start:.6g} {vgs_stop:.6g} {vgs_step:.6g} vdn {vds_start:.6g} {vds_stop:.6g} {vds_step:.6g}",
                  f"wrdata dc{index}.dat {vectors}",
                  "destroy all"]

    # The DC sweeps' save list would hide the noise contributions.
    lines += ["delete all",
              "set appendwrite",
              "let ib = 0",
              f"dowhile ib < {len(vsb)}",
              f"  let vb = -({grid.vsb[0]:.6g} + {grid.vsb[2]:.6g}*ib)",
              "  alter vbn dc = $&vb",
              "  let jd = 0",
              f"  dowhile jd < {len(grid.points('vds'))}",
              f"    let vd = {vds_start:.6g} + {vds_step:.6g}*jd",
              "    alter vdn dc = $&vd",
              "    let kg = 0",
              f"    dowhile kg < {len(grid.points('vgs'))}",
              f"      let vg = {vgs_start:.6g} + {vgs_step:.6g}*kg",
              "      alter vgn dc = $&vg",
              f"      noise v(out) vgn lin 1 {grid.frequency:.6g} {grid.frequency:.6g} 1",
              f"      wrdata noise.dat @vgn[dc] @vdn[dc] @vbn[dc] {' '.join(noises)}",
              "      destroy all"]
    for name, source in CONDUCTANCES:
        lines += [f"      alter {source} ac = 1",
                  "      ac lin 1 1e3 1e3",
                  f"      wrdata {name}.dat {' '.join(currents)}",
                  "      destroy all",
                  f"      alter {source} ac = 0"]
    lines += ["      alter vgn ac = 1",
              "      let kg = kg + 1",
              "    end",
              "    let jd = jd + 1",
              "  end",
              "  let ib = ib + 1",
              "end",
              "echo tables done",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


#----------------------------------------------------------------------
# Output files
#----------------------------------------------------------------------

def read_columns(path, skip_repeated_header=False):
    """The header names and a float array of an ngspice wrdata file, refused where it holds no row."""
    header, data = spice.read_wrdata(path, TablesError, skip_repeated_header)
    if len(data) == 0:
        raise TablesError(f"{path}: no rows")
    return header, data


def column(header, data, name, path):
    try:
        return data[:, header.index(name)]
    except ValueError:
        raise TablesError(f"{path}: no column {name}") from None


def check_bias(values, expected, what, path):
    if values.shape != expected.shape or np.max(np.abs(values - expected)) > 1e-6:
        raise TablesError(f"{path}: the {what} points are not the grid's")


def collect(folder, grid, corner):
    """The table arrays of one corner from the files that its deck wrote."""
    folder = Path(folder)
    vgs, vds, vsb = grid.points("vgs"), grid.points("vds"), grid.points("vsb")
    shape = (len(grid.lengths), len(vsb), len(vds), len(vgs))
    arrays = {f"{device}.{quantity}": np.zeros(shape) for device in DEVICES for quantity in QUANTITIES}

    # operating points
    for body, value in enumerate(vsb):
        path = folder / f"dc{body}.dat"
        header, data = read_columns(path)
        if len(data) != len(vgs) * len(vds):
            raise TablesError(f"{path}: {len(data)} rows, where the grid has {len(vgs) * len(vds)}")
        check_bias(column(header, data, "v(gn)", path), np.tile(vgs, len(vds)), "VGS", path)
        check_bias(column(header, data, "v(dn)", path), np.repeat(vds, len(vgs)), "VDS", path)
        check_bias(-column(header, data, "v(bn)", path), np.full(len(data), value), "VSB", path)
        for device, (_, sign) in DEVICES.items():
            for index in range(len(grid.lengths)):
                name = instance(device, index)

                def read(parameter):
                    return column(header, data, f"@{name}[{parameter}]", path).reshape(len(vds), len(vgs))

                slot = (index, body)
                # ngspice's current into the measuring source runs from drain to source for both types
                arrays[f"{device}.id"][slot] = sign * column(header, data, f"i(vm{device[0]}{index})", path).reshape(len(vds), len(vgs))
                arrays[f"{device}.vth"][slot] = sign * read("vth")
                arrays[f"{device}.cgg"][slot] = read("cgg") + read("cgso") + read("cgdo") + read("cgbo")
                arrays[f"{device}.cgs"][slot] = -read("cgs") + read("cgso")
                arrays[f"{device}.cgd"][slot] = -read("cgd") + read("cgdo")
                arrays[f"{device}.cdd"][slot] = read("cdd") + read("cgdo") + read("capbd")

    # Drain thermal noise and the conductances, one row a bias point. The
    # AC files hold a real and an imaginary column under each name, and
    # the real one comes first.
    count = len(vgs) * len(vds) * len(vsb)
    shape = (len(vsb), len(vds), len(vgs))
    files = {}
    for name in ("noise", *(conductance for conductance, _ in CONDUCTANCES)):
        path = folder / f"{name}.dat"
        header, data = read_columns(path, skip_repeated_header=True)
        if len(data) != count:
            raise TablesError(f"{path}: {len(data)} rows, where the grid has {count}")
        files[name] = (path, header, data)
    path, header, data = files["noise"]
    check_bias(column(header, data, "@vgn[dc]", path), np.tile(vgs, len(vds) * len(vsb)), "VGS", path)
    check_bias(column(header, data, "@vdn[dc]", path), np.tile(np.repeat(vds, len(vgs)), len(vsb)), "VDS", path)
    check_bias(-column(header, data, "@vbn[dc]", path), np.repeat(vsb, len(vgs) * len(vds)), "VSB", path)
    for device, (_, sign) in DEVICES.items():
        for index in range(len(grid.lengths)):
            power = sum(column(header, data, f'"onoise.{instance(device, index)}.{source}"', path) ** 2
                        for source in THERMAL)
            arrays[f"{device}.sid"][index] = power.reshape(shape)
            for conductance, _ in CONDUCTANCES:
                ac_path, ac_header, ac_data = files[conductance]
                values = sign * column(ac_header, ac_data, f"i(vm{device[0]}{index})", ac_path)
                arrays[f"{device}.{conductance}"][index] = values.reshape(shape)

    # Leakage can make ID and gm slightly negative near VGS = 0 (gate-induced
    # drain leakage of the pfet), so the wiring is judged at full bias only.
    for key, values in arrays.items():
        if key.endswith((".id", ".gm")) and np.any(values[:, :, -1, -1] <= 0):
            raise TablesError(f"{folder}: {key} is not positive at full bias, so a device is wired the wrong way round")
    arrays.update(length=np.array(grid.lengths), vgs=vgs, vds=vds, vsb=vsb, width=np.array(grid.width),
                  frequency=np.array(grid.frequency), corner=np.array(corner["name"]),
                  process=np.array(corner["process"]), temp=np.array(float(corner["temp"])))
    return arrays


def build_corner(corner, grid, out, kit="sky130A"):
    """Sweep one corner in its own folder and write out/CORNER.npz."""
    library = spice.kit_library(kit)
    folder = Path(out) / "run" / corner["name"]
    for stale in folder.glob("*.dat"):
        stale.unlink()
    printed = spice.run(folder, deck(grid, corner, library))
    if "tables done" not in printed:
        raise TablesError(f"{folder}: the deck stopped before its end")
    arrays = collect(folder, grid, corner)
    arrays["library"] = np.array(str(library))
    path = Path(out) / f"{corner['name']}.npz"
    np.savez_compressed(path, **arrays)
    return path


def build(corners, grid, out, kit="sky130A", jobs=None):
    """Every corner, one ngspice process each, as many at once as there are cores."""
    Path(out).mkdir(parents=True, exist_ok=True)
    jobs = jobs or min(len(corners), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(build_corner, corner, grid, out, kit) for corner in corners]
        return [future.result() for future in futures]


#----------------------------------------------------------------------
# Lookup
#----------------------------------------------------------------------

class Table:
    """One corner's table. Values scale with width; lookups outside the table are refused."""

    def __init__(self, path):
        path = Path(path)
        try:
            with np.load(path) as stored:
                self.data = {key: stored[key] for key in stored.files}
        except FileNotFoundError:
            raise TablesError(f"{path}: no such file") from None
        except (OSError, ValueError) as error:
            raise TablesError(f"{path}: not a table ({error})") from None
        for key in ("length", "vgs", "vds", "vsb", "width", "corner", *(f"{d}.{q}" for d in DEVICES for q in QUANTITIES)):
            if key not in self.data:
                raise TablesError(f"{path}: no {key} in the table")
        self.path = path
        self.corner = str(self.data["corner"])
        self.lengths = self.data["length"]
        self.vgs = self.data["vgs"]
        self.vds = self.data["vds"]
        self.vsb = self.data["vsb"]
        self.width = float(self.data["width"])

    #------------------------------------------------------------------
    # bounds and curves
    #------------------------------------------------------------------

    def _inside(self, name, value, axis):
        if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
            raise TablesError(f"{self.path.name}: {name} = {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")

    def _key(self, device, quantity):
        if device not in DEVICES:
            raise TablesError(f"no device {device!r} in the table")
        if quantity not in QUANTITIES:
            raise TablesError(f"no quantity {quantity!r} in the table")
        return f"{device}.{quantity}"

    def _scale(self, quantity, width):
        if width is None:
            return 1.0
        if width < 0.42:
            raise TablesError(f"width {width:g} um is below the kit's 0.42 um")
        return 1.0 if quantity in INTENSIVE else width / self.width

    def _curves(self, device, quantity, vds, vsb):
        """The quantity against VGS at each table length, bilinear in VDS and VSB, taken in log at every
        point where the four neighbouring grid values are positive."""
        self._inside("VDS", vds, self.vds)
        self._inside("VSB", vsb, self.vsb)
        values = self.data[self._key(device, quantity)]
        (i0, i1), a = self._neighbours(self.vsb, vsb)
        (j0, j1), b = self._neighbours(self.vds, vds)
        corners = values[:, [i0, i0, i1, i1], [j0, j1, j0, j1]]
        weights = np.array([(1 - a) * (1 - b), (1 - a) * b, a * (1 - b), a * b])
        linear = np.einsum("k,lkv->lv", weights, corners)
        if quantity in INTENSIVE:
            return linear
        positive = np.all(corners > 0, axis=1)
        logarithmic = np.exp(np.einsum("k,lkv->lv", weights, np.log(np.where(corners > 0, corners, 1.0))))
        return np.where(positive, logarithmic, linear)

    @staticmethod
    def _neighbours(axis, value):
        if len(axis) == 1:
            return (0, 0), 0.0
        upper = min(max(int(np.searchsorted(axis, value)), 1), len(axis) - 1)
        return (upper - 1, upper), float((value - axis[upper - 1]) / (axis[upper] - axis[upper - 1]))

    @staticmethod
    def _monotone(x, y, at, logarithmic=True):
        """Monotone cubic through (x, y), in log y over the run of positive values around the point.
        Leakage can make a value near VGS = 0 negative, which only the linear form can take."""
        y = np.asarray(y, float)
        k = min(max(int(np.searchsorted(x, at)), 1), len(x) - 1)
        if logarithmic and y[k - 1] > 0 and y[k] > 0:
            low, high = k - 1, k
            while low > 0 and y[low - 1] > 0:
                low -= 1
            while high < len(y) - 1 and y[high + 1] > 0:
                high += 1
            return float(np.exp(PchipInterpolator(x[low:high + 1], np.log(y[low:high + 1]))(at)))
        return float(PchipInterpolator(x, y)(at))

    def _across_lengths(self, indices, values, length, logarithmic=True):
        """Monotone cubic in log L through the values at these table lengths, linear where there are two."""
        indices = list(indices)
        self._inside("L", length, self.lengths[indices])
        return self._monotone(np.log(self.lengths[indices]), values, math.log(length), logarithmic)

    #------------------------------------------------------------------
    # by VGS
    #------------------------------------------------------------------

    def at(self, device, quantity, length, vgs, vds, vsb=0.0, width=None):
        """The quantity at terminal biases (magnitudes for the pfet)."""
        self._inside("VGS", vgs, self.vgs)
        self._inside("L", length, self.lengths)
        curves = self._curves(device, quantity, vds, vsb)
        logarithmic = quantity not in INTENSIVE
        per_length = [self._monotone(self.vgs, curve, vgs, logarithmic) for curve in curves]
        return self._across_lengths(range(len(self.lengths)), per_length, length, logarithmic) * self._scale(quantity, width)

    #------------------------------------------------------------------
    # by gm/ID
    #------------------------------------------------------------------

    def _branch(self, device, vds, vsb, index):
        """VGS and gm/ID above the weak-inversion peak at one table length, where gm/ID falls."""
        current = self._curves(device, "id", vds, vsb)[index]
        gm = self._curves(device, "gm", vds, vsb)[index]
        if np.any(current <= 0):
            raise TablesError(f"{self.path.name}: {device} at L={self.lengths[index]:g} carries no current "
                              f"somewhere at VDS={vds:g}, VSB={vsb:g}, so gm/ID is not defined there")
        ratio = gm / current

        # Short pfets show a second, leakage-made rise of gm/ID towards
        # VGS = 0, so the branch is walked down from the top of the sweep
        # to the first peak, not taken from the highest value.
        peak = len(ratio) - 1
        while peak > 0 and ratio[peak - 1] > ratio[peak]:
            peak -= 1
        vgs, ratio = self.vgs[peak:], ratio[peak:]
        if len(vgs) < 3:
            raise TablesError(f"{self.path.name}: gm/ID of {device} at L={self.lengths[index]:g} does not fall "
                              f"over three or more points at VDS={vds:g}, VSB={vsb:g}")
        return vgs, ratio

    def _reach(self, device, length, vds, vsb):
        """The run of table lengths around a length, each with its falling gm/ID branch, over which
        one gm/ID range holds; the two lengths either side are always in it."""
        self._inside("L", length, self.lengths)
        upper = min(max(int(np.searchsorted(self.lengths, length)), 1), len(self.lengths) - 1)
        branches = {index: self._branch(device, vds, vsb, index) for index in range(len(self.lengths))}
        return upper - 1, upper, branches

    def gm_id_range(self, device, length, vds, vsb=0.0):
        """The gm/ID that the table reaches at this length and these biases, lowest and highest, in 1/V."""
        lower, upper, branches = self._reach(device, length, vds, vsb)
        return (max(branches[lower][1][-1], branches[upper][1][-1]),
                min(branches[lower][1][0], branches[upper][1][0]))

    def _vgs_at_lengths(self, device, length, gm_id, vds, vsb):
        """The VGS at this gm/ID at every table length that reaches it, in one run around the length."""
        lower, upper, branches = self._reach(device, length, vds, vsb)

        def reaches(index):
            ratio = branches[index][1]
            return ratio[-1] <= gm_id <= ratio[0]

        if not (reaches(lower) and reaches(upper)):
            low, high = self.gm_id_range(device, length, vds, vsb)
            raise TablesError(f"{self.path.name}: gm/ID = {gm_id:g} /V is outside the table at L={length:g} "
                              f"({low:.3g} to {high:.3g} /V at VDS={vds:g}, VSB={vsb:g})")
        while lower > 0 and reaches(lower - 1):
            lower -= 1
        while upper < len(self.lengths) - 1 and reaches(upper + 1):
            upper += 1
        indices = range(lower, upper + 1)
        values = []
        for index in indices:
            vgs, ratio = branches[index]
            curve = PchipInterpolator(vgs, ratio)
            k = min(max(int(np.searchsorted(-ratio, -gm_id)), 1), len(vgs) - 1)
            values.append(brentq(lambda v: curve(v) - gm_id, vgs[k - 1], vgs[k]))
        return indices, values

    def vgs_for(self, device, length, gm_id, vds, vsb=0.0):
        """The VGS at which the device runs at this gm/ID."""
        indices, values = self._vgs_at_lengths(device, length, gm_id, vds, vsb)
        return self._across_lengths(indices, values, length, logarithmic=False)

    def lookup(self, device, quantity, length, gm_id, vds, vsb=0.0, width=None):
        """The quantity of a device run at this gm/ID, interpolated across lengths at fixed gm/ID."""
        indices, values = self._vgs_at_lengths(device, length, gm_id, vds, vsb)
        curves = self._curves(device, quantity, vds, vsb)
        logarithmic = quantity not in INTENSIVE
        per_length = [self._monotone(self.vgs, curves[index], vgs, logarithmic) for index, vgs in zip(indices, values)]
        return self._across_lengths(indices, per_length, length, logarithmic) * self._scale(quantity, width)


#----------------------------------------------------------------------
# Accuracy against ngspice
#----------------------------------------------------------------------

# Off-grid lengths and gate biases at the table width, then other widths
# at one grid point, all at a drain bias on the grid.
ACCURACY_POINTS = (tuple((device, None, length, vgs) for device in DEVICES
                         for length in (0.2, 0.4, 0.7) for vgs in (0.61, 0.91, 1.31))
                   + tuple((device, width, 0.5, vgs) for device in DEVICES
                           for vgs in (0.9, 1.5) for width in (0.42, 0.75, 2.0, 4.0)))
ACCURACY_VDS = 0.9


def accuracy(table, corner, folder, kit="sky130A", points=ACCURACY_POINTS, vds=ACCURACY_VDS):
    """Relative error of the table's ID and gm at points (device, width or None, length, VGS) off its
    grid, against one ngspice run."""
    library = spice.kit_library(kit)
    lines = [f"* zinlatch table accuracy, corner {corner['name']}",
             f".lib {library} {corner['process']}",
             f".temp {corner['temp']}"]
    for index, (device, width, length, vgs) in enumerate(points):
        subcircuit, sign = DEVICES[device]
        lines += [f"vg{index} g{index} 0 dc {sign * vgs:.6g} ac {sign}",
                  f"vd{index} d{index} 0 {sign * vds:.6g}",
                  f"x{index} d{index} g{index} 0 0 {subcircuit} w={width or table.width} l={length} {GEOMETRY}"]
    currents = " ".join(f"i(vd{index})" for index in range(len(points)))
    lines += [".control", "set wr_vecnames", "set wr_singlescale",
              "op", f"wrdata op.dat {currents}", "destroy all",
              "ac lin 1 1e3 1e3", f"wrdata ac.dat {currents}",
              "echo accuracy done", ".endc", ".end"]
    folder = Path(folder)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    if "accuracy done" not in spice.run(folder, "\n".join(lines) + "\n"):
        raise TablesError(f"{folder}: the deck stopped before its end")
    op_header, op_data = read_columns(folder / "op.dat")
    ac_header, ac_data = read_columns(folder / "ac.dat")
    rows = []
    for index, (device, width, length, vgs) in enumerate(points):
        current = abs(column(op_header, op_data, f"i(vd{index})", folder / "op.dat")[0])
        gm = abs(column(ac_header, ac_data, f"i(vd{index})", folder / "ac.dat")[0])
        if current <= 0 or gm <= 0:
            raise TablesError(f"{folder}: point {index} carries no current")
        width = width or table.width
        rows.append({"device": device, "width": width, "length": length, "vgs": vgs, "vds": vds,
                     "id": table.at(device, "id", length, vgs, vds, width=width) / current - 1,
                     "gm": table.at(device, "gm", length, vgs, vds, width=width) / gm - 1})
    return rows


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def main(argv=None):
    from . import spec as specification

    parser = argparse.ArgumentParser(prog="python3 -m zinlatch.tables", description="Build the gm/ID tables.")
    parser.add_argument("spec", help="spec file, which names the limits file and its corners")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--grid", help="TOML sweep grid in place of the full one")
    parser.add_argument("--corner", action="append", help="build only this corner (repeatable)")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--accuracy", metavar="TABLE", help="compare this table with ngspice off its grid instead")
    arguments = parser.parse_args(argv)
    try:
        corners = specification.load(arguments.spec).corners
        if arguments.accuracy:
            table = Table(arguments.accuracy)
            corner = next((corner for corner in corners if corner["name"] == table.corner), None)
            if corner is None:
                raise TablesError(f"{arguments.accuracy}: corner {table.corner!r} is not in the limits file")
            print(f"{'device':<11}{'W um':>6}{'L um':>6}{'VGS V':>7}{'VDS V':>7}{'ID error':>10}{'gm error':>10}")
            for row in accuracy(table, corner, Path(arguments.out) / "run" / f"accuracy_{corner['name']}", arguments.kit):
                print(f"{row['device']:<11}{row['width']:>6g}{row['length']:>6g}{row['vgs']:>7.2f}{row['vds']:>7.2f}"
                      f"{100 * row['id']:>+9.1f}%{100 * row['gm']:>+9.1f}%")
            return 0
        if arguments.corner:
            unknown = set(arguments.corner) - {corner["name"] for corner in corners}
            if unknown:
                raise TablesError(f"no corner {sorted(unknown)[0]!r} in the limits file")
            corners = [corner for corner in corners if corner["name"] in arguments.corner]
        grid = load_grid(arguments.grid) if arguments.grid else FULL_GRID
        for path in build(corners, grid, arguments.out, arguments.kit, arguments.jobs):
            print(f"wrote {path}")
    except (TablesError, spice.SpiceError, specification.SpecError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
