#----------------------------------------------------------------------
# sizer.py   hand equations and SLSQP sizing of strongarm_sa
#----------------------------------------------------------------------

import argparse
import itertools
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import minimize

from . import devices as device_data
from . import mismatch, outline, referral, runs, spice
from . import sizes as sizing
from . import spec as specification
from . import wiring as wiring_table

GENERATOR = "zinlatch.sizer"
FREE = ("tail", "input", "latch_n", "precharge", "inverter_p")
SNAP_UM = 0.01
SLACK = 0.005       # margin that SLSQP keeps on every goal, for the snap to 10 nm
ROUNDS = 3          # sizing and simulation rounds at most


class SizerError(Exception):
    """No sizes can be written: an input is missing or garbled, or a goal is out of reach."""


#----------------------------------------------------------------------
# Inputs
#----------------------------------------------------------------------

def need(table, key, path, kind=None):
    if key not in table:
        raise SizerError(f"{path}: no {key}")
    value = table[key]
    if kind is not None and not isinstance(value, kind):
        raise SizerError(f"{path}: {key} has the wrong type")
    return value


@dataclass
class Inputs:
    config: dict
    spec: object
    corners: dict
    figures: dict
    fits: dict
    wiring: dict
    grid: dict
    base: dict
    factors: dict
    path: str = ""
    area_factor: float = 1.0


def load_inputs(config_path, root="."):
    root = Path(root)
    config = specification.read_toml(config_path, "file", SizerError)
    for key in ("spec", "grid", "devices", "mismatch", "referral", "wiring", "goals", "bounds", "fixed", "area"):
        need(config, key, config_path)
    goals = config["goals"]
    extraction = config.get("extraction")
    for key in ("delay_corners", "history_mv", "history_corners", "sigma_mv", "offset_corners",
                "energy_corner", "area_um2", "factor_match", *(() if extraction else ("delay_ps",))):
        need(goals, key, config_path)
    if extraction is not None and "delay_ps" in goals:
        raise SizerError(f"{config_path}: the delay goal comes from [extraction]; [goals] may not set delay_ps")
    if extraction is not None:
        goals["delay_ps"] = extraction_delay_goal(extraction, goals, config_path)
        sigma_ratios(extraction, goals, config_path)
    fingers_input = need(config["fixed"], "input_fingers", config_path, int)
    if fingers_input < 2 or fingers_input % 2:
        raise SizerError(f"{config_path}: input_fingers is {fingers_input}; the common-centroid input pair "
                         f"needs an even count of at least two")
    for role in FREE:
        bound = need(config["bounds"], role, config_path, list)
        if len(bound) != 2 or not 0.42 <= bound[0] < bound[1]:
            raise SizerError(f"{config_path}: bounds of {role} must be [low, high] from 0.42 um")
    try:
        spec = specification.load(root / config["spec"])
        corners = {corner["name"]: corner for corner in spec.corners}
        figures = device_data.read(root / config["devices"], list(corners))
        fits = mismatch.read(root / config["mismatch"])
        wiring = wiring_table.read(root / config["wiring"])
        grid = referral.load_grid(root / config["grid"])
        wiring = referral.wiring_with_standin(wiring, grid, config["grid"])
        base = sizing.load(Path(root / config["grid"]).parent / grid["base"])
        factors = referral.read(root / config["referral"])
    except (specification.SpecError, device_data.DevicesError, mismatch.MismatchError, wiring_table.WiringError,
            referral.ReferralError, sizing.SizesError) as error:
        raise SizerError(str(error)) from None
    for name in (*goals["delay_corners"], *goals["history_corners"], *goals["offset_corners"], goals["energy_corner"]):
        if name not in corners:
            raise SizerError(f"{config_path}: corner {name!r} is not a corner of the spec")
    inputs = Inputs(config, spec, corners, figures, fits, wiring, grid, base, factors, str(config_path))
    return inputs


def extraction_delay_goal(extraction, goals, config_path):
    """The delay row less the gap measured between the schematic with the wiring table and the
    extracted block at the delay corners, and less a margin for later changes."""
    row = need(extraction, "delay_row_ps", config_path)
    margin = need(extraction, "delay_margin_ps", config_path)
    gaps = need(extraction, "delay_gap_ps", config_path, dict)
    missing = [corner for corner in goals["delay_corners"] if corner not in gaps]
    if missing:
        raise SizerError(f"{config_path}: [extraction] delay_gap_ps has no gap at {missing[0]}")
    if any(not isinstance(value, (int, float)) or value < 0 for value in (row, margin, *gaps.values())):
        raise SizerError(f"{config_path}: [extraction] delay figures must be numbers of at least 0")
    return row - margin - max(gaps[corner] for corner in goals["delay_corners"])


def sigma_ratios(extraction, goals, config_path):
    ratios = need(extraction, "sigma_ratio", config_path, dict)
    for corner in goals["offset_corners"]:
        value = ratios.get(corner)
        if not isinstance(value, (int, float)) or not 0.5 <= value <= 2.0:
            raise SizerError(f"{config_path}: [extraction] sigma_ratio at {corner} must be a number from 0.5 to 2")
    return ratios


def sigma_ratio(inputs, corner):
    """Extracted sigma over the schematic's at a corner, 1 where none is measured."""
    return inputs.config.get("extraction", {}).get("sigma_ratio", {}).get(corner, 1.0)


#----------------------------------------------------------------------
# Sizes of a point
#----------------------------------------------------------------------

def fingers(width, largest):
    return max(1, math.ceil(width / largest - 1e-9))


def sizes_of(inputs, widths, input_length, pq):
    """{role: {model, w, l, nf}} of a point of the free widths."""
    fixed = inputs.config["fixed"]
    largest = fixed["largest_finger"]
    input_fingers = fixed["input_fingers"]
    while widths["input"] / input_fingers > largest:
        input_fingers += 2
    table = {
        "tail":       {"model": "nfet_01v8", "w": widths["tail"], "l": 0.15, "nf": fingers(widths["tail"], largest)},
        "input":      {"model": "nfet_01v8", "w": widths["input"], "l": input_length, "nf": input_fingers},
        "latch_n":    {"model": "nfet_01v8", "w": widths["latch_n"], "l": 0.15, "nf": fingers(widths["latch_n"], largest)},
        "latch_p":    {"model": "pfet_01v8", "w": fixed["latch_p"], "l": 0.15, "nf": 1},
        "precharge":  {"model": "pfet_01v8", "w": widths["precharge"], "l": 0.15, "nf": fingers(widths["precharge"], largest)},
        "inverter_p": {"model": "pfet_01v8", "w": widths["inverter_p"], "l": 0.15, "nf": fingers(widths["inverter_p"], largest)},
        "inverter_n": {"model": "nfet_01v8", "w": fixed["inverter_n"], "l": 0.15, "nf": 1},
    }
    if pq:
        table["precharge_pq"] = {"model": "pfet_01v8", "w": inputs.grid["precharge_pq_w"], "l": 0.15, "nf": 1}
    if "tail_strong" in inputs.base:
        table["tail"]["l"] = inputs.base["tail"]["l"]
        table |= {role: dict(inputs.base[role]) for role in sizing.TWO_STEP_ROLES}
    return table


#----------------------------------------------------------------------
# Hand equations
#----------------------------------------------------------------------

def capacitances(inputs, table, corner):
    """Node capacitances in F from the device figures per um and the wiring table."""
    figures = inputs.figures[corner]
    wire = {net: value * 1e-15 for net, value in inputs.wiring.items()}
    width = {role: entry["w"] for role, entry in table.items()}
    input_length = table["input"]["l"]
    pq = width.get("precharge_pq", 0.0)
    node_p = width["input"] * figures.get("input_cdd", input_length) + width["latch_n"] * figures.get("nfet_cdd") \
        + pq * figures.get("pfet_cdd") + wire["p"]
    node_l = width["latch_n"] * (figures.get("nfet_cdd") + figures.get("nfet_cgg")) \
        + width["latch_p"] * (figures.get("pfet_cdd") + figures.get("pfet_cgg")) \
        + width["precharge"] * figures.get("pfet_cdd") + width["inverter_p"] * figures.get("pfet_cgg") \
        + width["inverter_n"] * figures.get("nfet_cgg") + wire["lp"]
    node_tail = width["tail"] * figures.get("tail_cdd") + 2 * width["input"] * figures.get("input_cdd", input_length) \
        + wire["tail"]
    node_out = width["inverter_p"] * figures.get("pfet_cdd") + width["inverter_n"] * figures.get("nfet_cdd") + wire["outp"]
    node_clk = width["tail"] * figures.get("nfet_cgg") + 2 * (width["precharge"] + pq) * figures.get("pfet_cgg") + wire["clk"]
    nodes = {"p": node_p, "l": node_l, "tail": node_tail, "out": node_out, "clk": node_clk}
    if "tail_strong" in table:
        nodes |= delay_stage_capacitances(table, figures, wire)
    return nodes


def delay_stage_capacitances(table, figures, wire):
    """The two-step tail's loads: the strong tail's drain on the tail node, the first inverter's gates
    on the enable, and the chain's own nodes clkb and clkd."""
    for net in ("clkb", "clkd"):
        if net not in wire:
            raise SizerError(f"no wiring for {net}: give it in the grid's [wiring_standin] until a layout is extracted")

    def gate(role):
        entry = table[role]
        kind = "n" if entry["model"] == "nfet_01v8" else "p"
        return entry["w"] * figures.get(f"delay_{kind}_cgg", entry["l"])

    def drain(role):
        entry = table[role]
        return entry["w"] * figures.get("nfet_cdd" if entry["model"] == "nfet_01v8" else "pfet_cdd")

    return {
        "tail_strong": table["tail_strong"]["w"] * figures.get("tail_cdd"),
        "clk_delay": gate("delay_p1") + gate("delay_n1"),
        "clkb": gate("delay_p2") + gate("delay_n2") + drain("delay_p1") + drain("delay_n1") + wire["clkb"],
        "clkd": table["tail_strong"]["w"] * figures.get("nfet_cgg") + drain("delay_p2") + drain("delay_n2") + wire["clkd"],
    }


def delay_stage(table, figures, node, vdd):
    """Rise and fall times of clkd from the enable's edges.

    Each inverter charges its output to vdd / 2 with the saturation current of the device that
    drives that edge. The second inverter starts only halfway through the first one's ramp, whose
    full swing takes twice that time, so the first stage counts twice.
    """

    def current(role):
        entry = table[role]
        kind = "n" if entry["model"] == "nfet_01v8" else "p"
        return entry["w"] * figures.get(f"delay_{kind}_id", entry["l"])

    def stage(net, role):
        return node[net] * vdd / 2 / current(role)

    rise = 2 * stage("clkb", "delay_n1") + stage("clkd", "delay_p2")
    fall = 2 * stage("clkb", "delay_p1") + stage("clkd", "delay_n2")
    return rise, fall


def hand(inputs, table, corner, start_v):
    """Hand figures at one corner: integration gain, latch factor, delay (s) and energy (J).

    start_v is the level of p and q at the enable edge: vdd with the p/q switches, else from a
    periodic simulation, because the DC solution is not the state of normal operation.
    """
    figures = inputs.figures[corner]
    vdd = inputs.corners[corner]["vdd"]
    common_mode = inputs.spec.common_mode_v(vdd)
    load = inputs.spec.load_output_ff / 1e15
    delay_input = min(inputs.spec.input_delay_differentials_mv) / 1e3
    node = capacitances(inputs, table, corner)
    width = {role: entry["w"] for role, entry in table.items()}
    input_length = table["input"]["l"]

    # integration, on the weak tail alone until clkd rises where the tail has two steps
    tail_current = width["tail"] * figures.get("tail_id")
    gm_id = figures.input_gm_id(input_length, tail_current / 2 / width["input"])
    threshold_n = figures.get("nfet_vth")
    threshold_p = abs(figures.get("pfet_vth"))
    drop_pq = max(start_v - (vdd - threshold_n), 0.0)
    integrated = drop_pq + threshold_p * node["l"] / node["p"]
    gain = gm_id * integrated
    integration = node["p"] * integrated / (tail_current / 2)
    two_step = "tail_strong" in table
    if two_step:
        rise, fall = delay_stage(table, figures, node, vdd)
        strong_current = width["tail_strong"] * figures.get("tail_id")
        if integration > rise:
            integration = rise + (node["p"] * integrated - tail_current / 2 * rise) / ((tail_current + strong_current) / 2)

    # regeneration and output
    gm_latch = width["latch_n"] * figures.get("latch_n_gm") + width["latch_p"] * figures.get("latch_p_gm")
    regeneration = node["l"] / gm_latch * max(math.log(vdd / (2 * gain * delay_input)), 0.0)
    output = (node["out"] + load) * vdd / 2 / (width["inverter_p"] * figures.get("inverter_p_id"))

    # charge from the supply and the enable in one period
    channel = 2 * width["input"] * figures.get("input_cgg_on", input_length) \
        * max(common_mode - figures.get("input_vth", input_length), 0.0)
    energy = {
        "load":       load * vdd ** 2,
        "inverters":  node["out"] * vdd ** 2,
        "lp_ln":      node["l"] * (vdd + threshold_p) * vdd,
        "p_q":        2 * node["p"] * start_v * vdd,
        "tail":       (node["tail"] * max(common_mode - threshold_n, 0.0) + channel) * vdd,
        "enable":     node["clk"] * vdd ** 2,
    }
    if two_step:
        # The chain's nodes swing fully once a period. The strong tail
        # lets go only as clkd falls, so until clkd is below a threshold
        # the precharge switches drive current through it; that current
        # falls from the lesser of the two saturation currents to zero.
        switches = 2 * (width["precharge"] + width.get("precharge_pq", 0.0)) * figures.get("inverter_p_id")
        conducting = fall * (1 - threshold_n / vdd)
        energy["enable"] += node["clk_delay"] * vdd ** 2
        energy["delay_stage"] = (node["clkb"] + node["clkd"]) * vdd ** 2
        energy["crowbar"] = min(switches, strong_current) * conducting / 2 * vdd
    return {
        "gm_id": gm_id, "gain": gain,
        "plan_factor": 1 / (gm_id * threshold_n),
        "delay": integration + regeneration + output,
        "delay_split": {"integration": integration, "regeneration": regeneration, "output": output}
        | ({"delay_stage_rise": rise, "delay_stage_fall": fall} if two_step else {}),
        "energy": sum(energy.values()), "energy_split": energy,
        "reset_tau": node["l"] / (width["precharge"] * figures.get("precharge_gon")),
        "node": node,
    }


SINGLE_ROLES = ("tail", *sizing.TWO_STEP_ROLES)


def area(inputs, table):
    """The outline that the layout generator draws, unsnapped, or else the sum of finger
    footprints, where every role but the tails and the delay stage is a pair."""
    settings = inputs.config["area"]
    if settings.get("model") == "outline":
        try:
            return outline.search_area(table)
        except outline.OutlineError as error:
            raise SizerError(str(error)) from None
    footprint = 0.0
    for role, entry in table.items():
        finger = (entry["w"] / entry["nf"] + settings["diffusion_um"]) * (entry["l"] + settings["gate_pitch_um"])
        footprint += (1 if role in SINGLE_ROLES else 2) * entry["nf"] * finger
    return footprint


#----------------------------------------------------------------------
# Simulated corrections on the grid
#----------------------------------------------------------------------

def base_widths(inputs):
    return {role: inputs.base[role]["w"] for role in FREE}


def grid_axes(inputs, pq):
    """Tail, NMOS latch and input widths of the grid. Without the p/q switches the input stays at
    the base width."""
    grid = inputs.grid
    inputs_axis = grid["input_w"] if pq else [inputs.base["input"]["w"]]
    return [np.array(axis, float) for axis in (grid["tail_w"], grid["latch_w"], inputs_axis)]


class Surface:
    """Linear interpolation over the grid's axes; an axis of one value must be met exactly."""

    def __init__(self, axes, values, name):
        self.fixed = [index for index, axis in enumerate(axes) if len(axis) == 1]
        self.axes = axes
        self.name = name
        free = [axis for axis in axes if len(axis) > 1]
        self.interpolate = RegularGridInterpolator(free, values.reshape([len(axis) for axis in free]),
                                                   method="linear", bounds_error=True)

    def __call__(self, point):
        for index in self.fixed:
            if not math.isclose(point[index], self.axes[index][0], rel_tol=1e-9):
                raise SizerError(f"{self.name}: width {point[index]:g} um is not the grid's only "
                                 f"{self.axes[index][0]:g} um")
        free = [value for index, value in enumerate(point) if index not in self.fixed]
        try:
            value = float(self.interpolate([free])[0])
        except ValueError:
            raise SizerError(f"tail {point[0]:g} um, latch {point[1]:g} um and input {point[2]:g} um lie "
                             f"outside the simulated grid") from None
        if not math.isfinite(value):
            raise SizerError(f"no simulated {self.name} near tail {point[0]:g}, latch {point[1]:g}, input {point[2]:g} um")
        return value


def build_corrections(inputs, pq):
    """Interpolators on the grid of the simulated factors and start level, and of the simulated over
    the hand delay and energy, with the centre's factors of the other pairs."""
    topology = "pq" if pq else "nopq"
    grid = inputs.grid
    axes = grid_axes(inputs, pq)
    centre_precharge = inputs.base["precharge"]["w"]
    base = base_widths(inputs)
    input_length = inputs.base["input"]["l"]
    shape = tuple(len(axis) for axis in axes)
    result = {}
    for corner in inputs.corners:
        ratios = {name: np.zeros(shape) for name in ("input", "latch_n", "delay", "energy", "start")}
        for index in itertools.product(*(range(size) for size in shape)):
            tail, latch, width = (float(axes[axis][position]) for axis, position in enumerate(index))
            key = (topology, tail, latch, width, float(centre_precharge), float(inputs.base["inverter_p"]["w"]), corner)
            found = inputs.factors.get(key)
            if found is None:
                raise SizerError(f"referral file: no point {key}")
            for quantity in ("factor_input", "factor_latch_n", "energy_fj", "pq_start_v"):
                if quantity not in found:
                    raise SizerError(f"referral file: no {quantity} at {key}")
            start = inputs.corners[corner]["vdd"] if pq else found["pq_start_v"]
            widths = dict(base, tail=tail, latch_n=latch, input=width)
            estimate = hand(inputs, sizes_of(inputs, widths, input_length, pq), corner, start)
            ratios["input"][index] = abs(found["factor_input"])
            ratios["latch_n"][index] = abs(found["factor_latch_n"])
            ratios["energy"][index] = found["energy_fj"] * 1e-15 / estimate["energy"]
            ratios["delay"][index] = found["delay_ps"] * 1e-12 / estimate["delay"] if "delay_ps" in found else np.nan
            ratios["start"][index] = found["pq_start_v"]
        centre = (topology, float(grid["centre"][0]), float(grid["centre"][1]), float(inputs.base["input"]["w"]),
                  float(centre_precharge), float(inputs.base["inverter_p"]["w"]), corner)
        if centre not in inputs.factors:
            raise SizerError(f"referral file: no centre point {centre}")
        constants = {}
        for pair in ("latch_p", "precharge") + (("precharge_pq",) if pq else ()):
            if f"factor_{pair}" not in inputs.factors[centre]:
                raise SizerError(f"referral file: no factor_{pair} at the centre {centre}")
            constants[pair] = abs(inputs.factors[centre][f"factor_{pair}"])
        result[corner] = {name: Surface(axes, values, name) for name, values in ratios.items()} | {"constants": constants}
        result[corner]["sweeps"] = latch_sweeps(inputs, pq, corner)
    return result


def latch_sweeps(inputs, pq, corner):
    """Latch factor against the lp/ln precharge and the inverter PMOS, each relative to the centre."""
    grid = inputs.grid
    base = inputs.base
    centre = (float(grid["centre"][0]), float(grid["centre"][1]), float(base["input"]["w"]))
    sweeps = {}
    for role, axis in (("precharge", grid["precharge_w"]), ("inverter_p", grid["inverter_w"])):
        if not pq:
            sweeps[role] = (np.array([base[role]["w"]]), np.array([1.0]))
            continue
        values = []
        for width in axis:
            precharge = width if role == "precharge" else base["precharge"]["w"]
            inverter = width if role == "inverter_p" else base["inverter_p"]["w"]
            key = ("pq", *centre, float(precharge), float(inverter), corner)
            if "factor_latch_n" not in inputs.factors.get(key, {}):
                raise SizerError(f"referral file: no factor_latch_n at {key}")
            values.append(abs(inputs.factors[key]["factor_latch_n"]))
        axis = np.array(axis, float)
        reference = float(np.interp(base[role]["w"], axis, values))
        sweeps[role] = (axis, np.array(values) / reference)
    return sweeps


def swept(correction, role, width):
    axis, values = correction["sweeps"][role]
    if len(axis) == 1:
        if not math.isclose(width, axis[0], rel_tol=1e-9):
            raise SizerError(f"{role} of {width:g} um: the latch factor is simulated at {axis[0]:g} um only")
        return 1.0
    if not axis[0] - 1e-9 <= width <= axis[-1] + 1e-9:
        raise SizerError(f"{role} of {width:g} um lies outside the simulated sweep ({axis[0]:g} to {axis[-1]:g} um)")
    return float(np.interp(width, axis, values))


def corrected(correction, name, tail, latch, width):
    return correction[name]((tail, latch, width))


#----------------------------------------------------------------------
# Figures of a point
#----------------------------------------------------------------------

def sigma_parts(inputs, table, factors):
    parts = {}
    for pair, factor in factors.items():
        entry = table[pair]
        fit = inputs.fits[entry["model"]]
        finger = fit.device_pair_sigma_mv(entry["w"], entry["l"], entry["nf"])
        parts[pair] = (factor, finger, factor * finger)
    return parts


def evaluate(inputs, corrections, widths, input_length, pq):
    """Every predicted figure of one point of the free widths."""
    return evaluate_table(inputs, corrections, sizes_of(inputs, widths, input_length, pq), pq)


def evaluate_table(inputs, corrections, table, pq):
    """Every predicted figure of a full sizes table."""
    tail, latch, width = table["tail"]["w"], table["latch_n"]["w"], table["input"]["w"]
    result = {"sizes": table, "corner": {}}
    for corner in inputs.corners:
        correction = corrections[corner]
        start = inputs.corners[corner]["vdd"] if pq else corrected(correction, "start", tail, latch, width)
        estimate = hand(inputs, table, corner, start)
        factors = {"input": corrected(correction, "input", tail, latch, width),
                   "latch_n": corrected(correction, "latch_n", tail, latch, width)
                   * swept(correction, "precharge", table["precharge"]["w"])
                   * swept(correction, "inverter_p", table["inverter_p"]["w"])}
        factors |= {pair: value for pair, value in correction["constants"].items() if pair in table}
        parts = sigma_parts(inputs, table, factors)
        entry = {
            "hand": estimate,
            "start_v": start,
            "factors": factors,
            "sigma_parts": parts,
            "sigma_mv": sigma_ratio(inputs, corner) * math.sqrt(sum(part[2] ** 2 for part in parts.values())),
            "delay_ps": estimate["delay"] * 1e12 * corrected(correction, "delay", tail, latch, width)
            * correction.get("delay_local", 1.0),
            "energy_fj": estimate["energy"] * 1e15 * corrected(correction, "energy", tail, latch, width),
        }
        result["corner"][corner] = entry
    result["area_um2"] = area(inputs, table) * inputs.area_factor
    return result


def goal_margins(inputs, figures, reset_limits, sigma_goal):
    """{(row, corner): margin}, positive where the goal is met, in units of each row's limit."""
    goals = inputs.config["goals"]
    margins = {}
    for corner in goals["delay_corners"]:
        margins[("delay", corner)] = 1 - figures["corner"][corner]["delay_ps"] / goals["delay_ps"]
    for corner in goals["history_corners"]:
        shortest, longest = reset_limits[corner]
        tau = figures["corner"][corner]["hand"]["reset_tau"]
        margins[("history", corner)] = min(1 - tau / longest, tau / shortest - 1)
    for corner in goals["offset_corners"]:
        margins[("offset", corner)] = 1 - figures["corner"][corner]["sigma_mv"] / sigma_goal
    margins[("area", "-")] = 1 - figures["area_um2"] / goals["area_um2"]
    return margins


#----------------------------------------------------------------------
# History rule
#----------------------------------------------------------------------

def reset_limits(inputs, pq):
    """Shortest and longest reset time constants of lp and ln at each history corner.

    They are those of the strongest and weakest lp/ln precharge of the run of simulated sweep widths,
    from the weakest that holds, whose history stays within half the goal at every history corner.
    Without the p/q switches the history does not fall steadily with the width, so the run can end
    on both sides.
    """
    topology = "pq" if pq else "nopq"
    goals = inputs.config["goals"]
    grid = inputs.grid
    worst_by_width = {}
    for width in grid["history_precharge_w"]:
        values = []
        for corner in goals["history_corners"]:
            key = (topology, float(grid["centre"][0]), float(grid["centre"][1]), float(inputs.base["input"]["w"]),
                   float(width), float(inputs.base["inverter_p"]["w"]), corner)
            if key not in inputs.factors or "history_mv" not in inputs.factors[key]:
                raise SizerError(f"referral file: no history_mv at {key}")
            values.append(abs(inputs.factors[key]["history_mv"]))
        worst_by_width[width] = max(values)
    held = [width for width, value in worst_by_width.items() if value <= goals["history_mv"] / 2]
    if not held:
        best = min(worst_by_width, key=worst_by_width.get)
        raise SizerError(f"history: no lp/ln precharge of the sweep holds {goals['history_mv'] / 2:g} mV at "
                         f"{', '.join(goals['history_corners'])} with the p/q precharge {'kept' if pq else 'dropped'}; "
                         f"the best is {worst_by_width[best]:.2f} mV at {best:g} um")
    widths = list(worst_by_width)
    first = widths.index(held[0])
    last = first
    while last + 1 < len(widths) and widths[last + 1] in held:
        last += 1
    limits = {}
    for corner in goals["history_corners"]:
        taus = []
        for width in (widths[first], widths[last]):
            point = dict(base_widths(inputs), tail=grid["centre"][0], latch_n=grid["centre"][1], precharge=width)
            table = sizes_of(inputs, point, inputs.base["input"]["l"], pq)
            taus.append(hand(inputs, table, corner, inputs.corners[corner]["vdd"])["reset_tau"])
        limits[corner] = (taus[1], taus[0])
    return (widths[first], widths[last]), limits


#----------------------------------------------------------------------
# Search
#----------------------------------------------------------------------

def prepare(inputs, root="."):
    """Routing factor of the area estimate, fitted to the first cut's drawn outline; 1 where the
    area is the drawn outline."""
    settings = inputs.config["area"]
    if settings.get("model") == "outline":
        inputs.area_factor = 1.0
        return
    try:
        first_cut = sizing.load(Path(root) / settings["first_cut"])
    except KeyError:
        raise SizerError(f"{inputs.path}: [area] has no first_cut") from None
    except sizing.SizesError as error:
        raise SizerError(str(error)) from None
    inputs.area_factor = settings["first_cut_um2"] / area(inputs, dict(first_cut))


def hand_start(inputs, input_length, sigma_goal):
    """Start of the search: the grid's centre, with the input pair sized so that its own share of
    the offset is half the variance of the goal."""
    bounds = inputs.config["bounds"]
    fit = inputs.fits["nfet_01v8"]
    fingers_input = inputs.config["fixed"]["input_fingers"]

    def share(width):
        return fit.device_pair_sigma_mv(width, input_length, fingers_input)

    low, high = bounds["input"]
    target = sigma_goal / math.sqrt(2)
    if share(high) > target:
        width = high
    elif share(low) <= target:
        width = low
    else:
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if share(middle) > target else (low, middle)
        width = high
    return {"tail": inputs.grid["centre"][0], "input": width, "latch_n": inputs.grid["centre"][1],
            "precharge": inputs.base["precharge"]["w"], "inverter_p": inputs.base["inverter_p"]["w"]}


def scaled(widths):
    return np.array([widths[role] for role in FREE])


def unscaled(vector):
    return {role: float(value) for role, value in zip(FREE, vector)}


def optimise(inputs, corrections, limits, input_length, pq, sigma_goal, objective="energy"):
    """SLSQP from the hand start; returns (widths, result)."""
    goals = inputs.config["goals"]
    bounds = [tuple(inputs.config["bounds"][role]) for role in FREE]
    start = scaled(hand_start(inputs, input_length, sigma_goal))

    def figures(vector):
        return evaluate(inputs, corrections, unscaled(vector), input_length, pq)

    def cost(vector):
        point = figures(vector)
        if objective == "energy":
            return point["corner"][goals["energy_corner"]]["energy_fj"] / 100
        return max(point["corner"][corner]["sigma_mv"] for corner in goals["offset_corners"])

    def constraints(vector):
        margins = goal_margins(inputs, figures(vector), limits, sigma_goal)
        if objective != "energy":
            margins = {key: value for key, value in margins.items() if key[0] != "offset"}
        return np.array(list(margins.values())) - SLACK

    result = minimize(cost, start, method="SLSQP", bounds=bounds,
                      constraints=[{"type": "ineq", "fun": constraints}],
                      options={"maxiter": 200, "ftol": 1e-6})
    return unscaled(np.clip(result.x, [b[0] for b in bounds], [b[1] for b in bounds])), result


def snap(widths, inputs, judge=None):
    """Widths on the 10 nm grid. Of the 32 ways to round the five widths down or up, the one that
    judge scores least, where judge is given; judge returns None for a point that misses a goal."""
    bounds = inputs.config["bounds"]
    choices = []
    for role in FREE:
        low = math.floor(widths[role] / SNAP_UM + 1e-9) * SNAP_UM
        options = sorted({round(min(max(value, bounds[role][0]), bounds[role][1]), 2) for value in (low, low + SNAP_UM)})
        choices.append(options)
    nearest = {role: round(min(max(round(widths[role] / SNAP_UM) * SNAP_UM, bounds[role][0]), bounds[role][1]), 2)
               for role in FREE}
    if judge is None:
        return nearest
    scored = []
    for combination in itertools.product(*choices):
        candidate = dict(zip(FREE, combination))
        score = judge(candidate)
        if score is not None:
            scored.append((score, combination, candidate))
    return min(scored)[2] if scored else nearest


@dataclass
class Point:
    widths: dict
    input_length: float
    pq: bool
    figures: dict
    margins: dict
    status: int
    message: str


def size(inputs, pq, sigma_goal=None, delay_local=None):
    """The least-energy point that meets every goal, over the input lengths, or SizerError naming
    each goal that no point meets with its best figure. delay_local {corner: multiplier} scales the
    delay where a simulation at an earlier final point has corrected it."""
    goals = inputs.config["goals"]
    sigma_goal = goals["sigma_mv"] if sigma_goal is None else sigma_goal
    corrections = build_corrections(inputs, pq)
    for corner, multiplier in (delay_local or {}).items():
        corrections[corner]["delay_local"] = multiplier
    _, limits = reset_limits(inputs, pq)
    candidates, misses = [], []
    for input_length in inputs.config["fixed"]["input_lengths"]:
        widths, result = optimise(inputs, corrections, limits, input_length, pq, sigma_goal)

        def judge_snapped(candidate):
            figures = evaluate(inputs, corrections, candidate, input_length, pq)
            if min(goal_margins(inputs, figures, limits, sigma_goal).values()) < 0:
                return None
            return figures["corner"][goals["energy_corner"]]["energy_fj"]

        widths = snap(widths, inputs, judge_snapped)
        figures = evaluate(inputs, corrections, widths, input_length, pq)
        figures["sigma_goal"] = sigma_goal
        margins = goal_margins(inputs, figures, limits, sigma_goal)
        point = Point(widths, input_length, pq, figures, margins, int(result.status), str(result.message))
        if result.status == 0 and min(margins.values()) >= -1e-3:
            candidates.append(point)
        else:
            misses.append(point)
    if candidates:
        best = min(candidates, key=lambda point: point.figures["corner"][goals["energy_corner"]]["energy_fj"])
        best.figures["sigma_goal"] = sigma_goal
        return best, corrections

    # no point: name each missed goal with the best figure that the search reached
    lines = []
    for point in misses:
        failed = [f"{row} at {corner} ({figure_text(point, row, corner, inputs)})"
                  for (row, corner), margin in point.margins.items() if margin < -1e-3]
        lines.append(f"input L={point.input_length:g}: SLSQP status {point.status} ({point.message}); "
                     f"missed {', '.join(failed) or 'nothing after snapping'}")
    best_sigma = best_offset(inputs, corrections, limits, pq, sigma_goal)
    raise OutOfReach(f"no point meets every goal with sigma within {sigma_goal:g} mV; the offset row's best "
                     f"sigma under the other goals is {best_sigma:.2f} mV\n  " + "\n  ".join(lines), best_sigma)


class OutOfReach(SizerError):
    """The offset goal is out of reach; best_sigma is the least that the other goals allow."""

    def __init__(self, message, best_sigma):
        super().__init__(message)
        self.best_sigma = best_sigma


def best_offset(inputs, corrections, limits, pq, sigma_goal):
    """The least worst-corner sigma that the other goals allow, over the input lengths."""
    goals = inputs.config["goals"]
    best = math.inf
    for input_length in inputs.config["fixed"]["input_lengths"]:
        widths, _ = optimise(inputs, corrections, limits, input_length, pq, sigma_goal, objective="sigma")
        figures = evaluate(inputs, corrections, widths, input_length, pq)
        margins = goal_margins(inputs, figures, limits, sigma_goal)
        if all(margin >= -1e-3 for (row, _), margin in margins.items() if row != "offset"):
            best = min(best, max(figures["corner"][corner]["sigma_mv"] for corner in goals["offset_corners"]))
    return best


def figure_text(point, row, corner, inputs):
    goals = inputs.config["goals"]
    figures = point.figures
    if row == "delay":
        return f"{figures['corner'][corner]['delay_ps']:.0f} ps against {goals['delay_ps']:g}"
    if row == "offset":
        return f"sigma {figures['corner'][corner]['sigma_mv']:.2f} mV against {point.figures.get('sigma_goal', goals['sigma_mv']):g}"
    if row == "history":
        return f"reset time constant {figures['corner'][corner]['hand']['reset_tau'] * 1e12:.0f} ps"
    return f"{figures['area_um2']:.1f} um2 against {goals['area_um2']:g}"


def judge(inputs, sizes_path):
    """The predicted figures and goal margins of a given sizes file, where the grid reaches it."""
    table = sizing.load(sizes_path)
    pq = table.topology["pq_precharge"]
    if table["input"]["nf"] < 2:
        raise SizerError(f"{sizes_path}: the input pair has one finger a device; the common-centroid array needs two")
    corrections = build_corrections(inputs, pq)
    _, limits = reset_limits(inputs, pq)
    figures = evaluate_table(inputs, corrections, dict(table), pq)
    margins = goal_margins(inputs, figures, limits, inputs.config["goals"]["sigma_mv"])
    return figures, margins


def missed(margins):
    return [(row, corner, margin) for (row, corner), margin in margins.items() if margin < -1e-3]


def worst(values):
    """(key, value) of the largest value; the first key wins a tie."""
    if not values:
        raise SizerError("no values to pick the worst from")
    best_key = next(iter(values))
    for key, value in values.items():
        if not math.isfinite(value):
            raise SizerError(f"{key}: value not finite")
        if value > values[best_key]:
            best_key = key
    return best_key, values[best_key]


#----------------------------------------------------------------------
# Check at the final point
#----------------------------------------------------------------------

def check(inputs, point, folder, jobs=None):
    """Simulate the factors, the delay and the history at the final point. Returns {name: value}
    and a list of failures, each naming its row."""
    goals = inputs.config["goals"]
    text = toml_text(point, inputs, {})
    wiring = inputs.wiring
    work = []
    for corner in goals["offset_corners"]:
        work.append((corner, "factors"))
    for corner in goals["delay_corners"]:
        work.append((corner, "decision"))
    for corner in goals["history_corners"]:
        work.append((corner, "history"))

    def one(entry):
        corner, kind = entry
        where = Path(folder) / f"{corner}_{kind}"
        definition = inputs.corners[corner]
        if kind == "factors":
            return entry, referral.point(where, definition, text, wiring, ["input", "latch_n"], with_decision=False, with_start=False)
        if kind == "decision":
            return entry, referral.point(where, definition, text, wiring, [], with_decision=True, with_start=False)
        return entry, referral.history(where, definition, text, wiring)

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        results = dict(pool.map(one, work))

    simulated, failures = {}, []
    for (corner, kind), found in sorted(results.items()):
        for quantity, value in found.items():
            simulated[f"{quantity}_{corner}"] = float(value)
        if kind == "factors":
            for pair in ("input", "latch_n"):
                predicted = point.figures["corner"][corner]["factors"][pair]
                value = abs(found[f"factor_{pair}"])
                if abs(value / predicted - 1) > goals["factor_match"]:
                    failures.append(("factor", corner, f"offset: the {pair} factor at {corner} simulates to {value:.3f} against "
                                    f"{predicted:.3f} interpolated, off by more than {goals['factor_match']:.0%}"))
        elif kind == "decision":
            if "delay_ps" not in found:
                failures.append(("decision", corner, f"delay: no correct 50 mV decision at {corner}"))
            elif found["delay_ps"] > goals["delay_ps"]:
                failures.append(("delay", corner, f"delay: {found['delay_ps']:.0f} ps simulated at {corner} against {goals['delay_ps']:g}"))
        elif abs(found["history_mv"]) > goals["history_mv"]:
            failures.append(("history", corner, f"history: {found['history_mv']:.2f} mV simulated at {corner} against {goals['history_mv']:g}"))
    return simulated, failures


#----------------------------------------------------------------------
# Output
#----------------------------------------------------------------------

def predicted_table(point, inputs, simulated):
    goals = inputs.config["goals"]
    figures = point.figures
    values = {"sigma_goal_mv": figures.get("sigma_goal", goals["sigma_mv"]), "area_um2": figures["area_um2"]}
    for corner, entry in figures["corner"].items():
        values[f"sigma_mv_{corner}"] = entry["sigma_mv"]
        values[f"delay_ps_{corner}"] = entry["delay_ps"]
        values[f"energy_fj_{corner}"] = entry["energy_fj"]
        values[f"gain_{corner}"] = entry["hand"]["gain"]
        values[f"hand_latch_factor_{corner}"] = entry["hand"]["plan_factor"]
        for pair, (factor, finger, share) in entry["sigma_parts"].items():
            values[f"factor_{pair}_{corner}"] = factor
            values[f"pair_sigma_mv_{pair}_{corner}"] = finger
    binding = sorted(point.margins.items(), key=lambda item: item[1])[:3]
    values["binding"] = "; ".join(f"{row} at {corner} margin {margin:+.1%}" for (row, corner), margin in binding)
    values |= {f"simulated_{key}": value for key, value in sorted(simulated.items())}
    return values


def toml_text(point, inputs, predicted, source="", header=True, name="strongarm_sa.sized.toml", rebuild="make size"):
    lines = []
    if header:
        lines += ["#" + "-" * 70, f"# {name}   device sizes written by the sizer", "#" + "-" * 70,
                  f"# generated by {GENERATOR} from {source}; rebuild with '{rebuild}', never edit",
                  f"# scipy {scipy.__version__}, SLSQP status {point.status} ({point.message})", ""]
    lines += ['cell = "strongarm_sa"', f'generator = "{GENERATOR}"', "", *sizing.role_lines(point.figures["sizes"])]
    if predicted:
        lines.append("[predicted]")
        width = max(len(key) for key in predicted)
        for key, value in predicted.items():
            text = f'"{value}"' if isinstance(value, str) else f"{value:.4g}"
            lines.append(f"{key:<{width}} = {text}")
        lines.append("")
    return "\n".join(lines)


def explain(point, inputs):
    goals = inputs.config["goals"]
    lines = [f"input L = {point.input_length:g} um, p/q precharge {'kept' if point.pq else 'dropped'}"]
    for role, entry in point.figures["sizes"].items():
        lines.append(f"  {role:<13} {entry['w']:6.2f} / {entry['l']:<5g} nf {entry['nf']}")
    for corner, entry in point.figures["corner"].items():
        lines.append(f"  {corner:<8} sigma {entry['sigma_mv']:6.2f} mV  delay {entry['delay_ps']:5.0f} ps  "
                     f"energy {entry['energy_fj']:5.0f} fJ  gain {entry['hand']['gain']:.2f}")
    lines.append(f"  area {point.figures['area_um2']:.1f} um2 against {goals['area_um2']:g}")
    for (row, corner), margin in sorted(point.margins.items(), key=lambda item: item[1])[:3]:
        lines.append(f"  binds: {row} at {corner}, margin {margin:+.1%}")
    return "\n".join(lines)


#----------------------------------------------------------------------
# Record of the delay rounds
#----------------------------------------------------------------------

def sizes_key(point):
    """One line naming every device of a point, to tie a recorded round to its sizes."""
    return ", ".join(f"{role} {entry['w']:.2f}/{entry['l']:g}x{int(entry['nf'])}"
                     for role, entry in point.figures["sizes"].items())


def rounds_text(records, config, name):
    lines = ["#" + "-" * 70, f"# {name}   delay rounds of the sizer's point", "#" + "-" * 70,
             f"# generated by {GENERATOR} from {config}; rebuild with 'make size', never edit",
             "# Each round before the last, with the delays that its check simulated. The",
             "# rebuild repeats every round's sizing and simulates only the last check.", ""]
    for record in records:
        lines += ["[[round]]", f"number = {record['number']}", f'sizes  = "{record["sizes"]}"',
                  f'missed = "{record["missed"]}"']
        lines += [f"{key} = {value!r}" for key, value in sorted(record.items()) if key.startswith("delay_ps_")]
        lines.append("")
    return "\n".join(lines)


def read_rounds(path, delay_corners):
    """{number: record} of a rounds file, refused where missing, garbled or short of a delay corner."""
    table = specification.read_toml(path, "file of sizer rounds", SizerError)
    if set(table) - {"round"}:
        raise SizerError(f"{path}: unknown key {sorted(set(table) - {'round'})[0]}")
    needed = ["number", "sizes", "missed", *(f"delay_ps_{corner}" for corner in delay_corners)]
    records = {}
    for entry in table.get("round", []):
        missing = [key for key in needed if key not in entry]
        if missing:
            raise SizerError(f"{path}: a round holds no {missing[0]}")
        if set(entry) - set(needed):
            raise SizerError(f"{path}: unknown key {sorted(set(entry) - set(needed))[0]} in a round")
        if not isinstance(entry["number"], int) or isinstance(entry["number"], bool):
            raise SizerError(f"{path}: a round's number {entry['number']!r} is not a whole number")
        values = [entry[f"delay_ps_{corner}"] for corner in delay_corners]
        if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in values):
            raise SizerError(f"{path}: round {entry['number']} holds a delay that is not a positive number")
        records[entry["number"]] = entry
    if sorted(records) != list(range(1, len(records) + 1)):
        raise SizerError(f"{path}: the rounds are not numbered 1 to {len(table.get('round', []))}")
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description="size strongarm_sa from the hand equations and the simulated grid")
    parser.add_argument("config", nargs="?", default="specs/strongarm_sizer.toml")
    parser.add_argument("--out", default="sizes/strongarm_sa.sized.toml")
    parser.add_argument("--pq", choices=("kept", "dropped"), default="dropped")
    parser.add_argument("--sigma", type=float, help="offset goal in mV, in place of the sizer file's")
    parser.add_argument("--area", type=float, help="area goal in um2, in place of the sizer file's")
    parser.add_argument("--no-check", action="store_true", help="write without the simulation at the final point")
    parser.add_argument("--best", action="store_true",
                        help="where the offset goal is out of reach, write the least-energy point within 2 %% of the "
                             "best sigma, marked as missing the goal")
    parser.add_argument("--work", default="build/sizer")
    parser.add_argument("--rebuild", default="make size", help="the command that the written file names for its rebuild")
    parser.add_argument("--rounds-out", help="write each round before the last, with its simulated delays, to this file")
    parser.add_argument("--rounds-from", help="take the rounds before the last from this file and simulate only the last")
    arguments = parser.parse_args(argv)
    try:
        inputs = load_inputs(arguments.config)
        if arguments.area is not None:
            inputs.config["goals"]["area_um2"] = arguments.area
        prepare(inputs)
        missed_goal, delay_local, rounds, records = None, {}, [], []
        delay_corners = inputs.config["goals"]["delay_corners"]
        recorded = read_rounds(arguments.rounds_from, delay_corners) if arguments.rounds_from else {}
        pq = arguments.pq == "kept"
        sigma_goal = arguments.sigma
        for round_number in range(1, ROUNDS + 1):
            try:
                point, _ = size(inputs, pq, sigma_goal, delay_local)
            except OutOfReach as reach:
                if not arguments.best or not math.isfinite(reach.best_sigma):
                    raise
                print(f"sizer: {reach}", file=sys.stderr)
                missed_goal = (f"offset: sigma goal {arguments.sigma or inputs.config['goals']['sigma_mv']:g} mV out "
                               f"of reach; best {reach.best_sigma:.2f} mV, written at {reach.best_sigma * 1.02:.2f} mV")
                sigma_goal = round(reach.best_sigma * 1.02, 2)
                point, _ = size(inputs, pq, sigma_goal, delay_local)
            print(explain(point, inputs))
            if arguments.no_check:
                simulated, failures = {}, []
                break
            record = recorded.pop(round_number, None)
            if record is None:
                simulated, failures = check(inputs, point, Path(arguments.work) / f"round_{round_number}")
            else:
                # A recorded round stands only for the sizes that it was
                # simulated at, and only delay misses lead to another round.
                if record["sizes"] != sizes_key(point):
                    raise SizerError(f"{arguments.rounds_from}: round {round_number} was simulated at {record['sizes']}, "
                                     f"not at {sizes_key(point)}; rerun 'make size'")
                simulated = {f"delay_ps_{corner}": record[f"delay_ps_{corner}"] for corner in delay_corners}
                failures = [("delay", None, text) for text in record["missed"].split("; ") if text]
                if not failures or not all(text.startswith("delay: ") for _, _, text in failures):
                    raise SizerError(f"{arguments.rounds_from}: round {round_number} records no delay miss, "
                                     "so no round can follow it")
            rounds.append(f"round {round_number}: " + ("met" if not failures else "; ".join(text for _, _, text in failures)))
            print(rounds[-1])
            if not failures or any(kind != "delay" for kind, _, _ in failures) or round_number == ROUNDS:
                break
            records.append({"number": round_number, "sizes": sizes_key(point),
                            "missed": "; ".join(text for _, _, text in failures),
                            **{f"delay_ps_{corner}": float(simulated[f"delay_ps_{corner}"]) for corner in delay_corners}})

            # The hand delay, scaled on the grid, is off at this point, so
            # the next round scales it by what the simulation found.
            for corner in delay_corners:
                predicted = point.figures["corner"][corner]["delay_ps"]
                delay_local[corner] = delay_local.get(corner, 1.0) * simulated[f"delay_ps_{corner}"] / predicted
        if recorded:
            raise SizerError(f"{arguments.rounds_from}: round {min(recorded)} was never reached; rerun 'make size'")
        if failures:
            raise SizerError("the final point misses in simulation:\n  " + "\n  ".join(text for _, _, text in failures))
    except (SizerError, device_data.DevicesError, runs.RunError, spice.SpiceError, referral.ReferralError,
            mismatch.MismatchError, sizing.SizesError) as error:
        print(f"sizer: {error}", file=sys.stderr)
        return 1
    source = f"{arguments.config} with the p/q precharge {arguments.pq}"
    if arguments.sigma is not None:
        source += f" and a sigma goal of {arguments.sigma:g} mV"
    if arguments.area is not None:
        source += f" and an area goal of {arguments.area:g} um2"
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    predicted = predicted_table(point, inputs, simulated)
    predicted["goals_met"] = "no" if missed_goal else "yes"
    predicted |= {f"delay_local_{corner}": value for corner, value in sorted(delay_local.items())}
    predicted["rounds"] = " | ".join(rounds) if rounds else "not simulated"
    if missed_goal:
        predicted["missed"] = missed_goal
        source += ", offset goal out of reach"
    Path(arguments.out).write_text(toml_text(point, inputs, predicted, source, name=Path(arguments.out).name,
                                             rebuild=arguments.rebuild))
    if arguments.rounds_out:
        Path(arguments.rounds_out).write_text(rounds_text(records, arguments.config, Path(arguments.rounds_out).name))
        print(f"wrote {arguments.rounds_out}")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
