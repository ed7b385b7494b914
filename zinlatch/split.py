#----------------------------------------------------------------------
# split.py   decision energy split by probed device currents
#----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import benches, referral, runs, spice
from . import sizes as sizing
from . import spec as specification
from . import wiring as wiring_table

WAVE = "energy_split"
REQUIRED = ("Minp", "Mtail")
TERMINALS = {"drain": 1, "source": 3}
FINGER = re.compile(r"^X(M\w+?)_f\d+$")
CONTROL = re.compile(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n")

# A probe sits between the original net and a net of its own, which
# every finger of the group takes on that terminal. Flow "in" reads
# positive for current from the net into the device, "out" for current
# from the device into the net.
# group           devices               terminal  flow   net
PROBES = (
    ("precharge",    ("Mpclp", "Mpcln"),   "source", "in",  "vdd"),
    ("precharge_pq", ("Mpcp", "Mpcq"),     "source", "in",  "vdd"),
    ("latch_p",      ("Mplp", "Mpln"),     "source", "in",  "vdd"),
    ("inverter_p",   ("Mbpp", "Mbpn"),     "source", "in",  "vdd"),
    ("delay_p1",     ("Mdp1",),            "source", "in",  "vdd"),
    ("delay_p2",     ("Mdp2",),            "source", "in",  "clk"),
    ("input",        ("Minp", "Minn"),     "drain",  "in",  None),
    ("latch_n",      ("Mnlp", "Mnln"),     "source", "out", None),
    ("tail",         ("Mtail", "Mtails"),  "drain",  "in",  None),
)


class SplitError(Exception):
    """The probed run could not be set up, or its waveforms can't be split."""


#----------------------------------------------------------------------
# Probes
#----------------------------------------------------------------------

def probe(cell):
    """The cell with a zero-volt source on each probed net of each group, and {group: [current vectors]}.

    The cell must have its fingers split, one instance XM<device>_f<k> each. Groups whose devices
    the topology lacks are left out.
    """
    lines = runs.joined(cell)
    groups = {device: entry for entry in PROBES for device in entry[1]}
    words_of = {index: line.split() for index, line in enumerate(lines) if line.startswith("XM")}
    words_in_cell = set(" ".join(lines).split())
    present = set()
    sources = {}

    # fingers onto the probe nets
    for index, words in words_of.items():
        match = FINGER.match(words[0])
        if not match:
            continue
        device = match[1]
        present.add(device)
        if device not in groups:
            continue
        group, _, terminal, flow, expected = groups[device]
        position = TERMINALS[terminal]
        net = words[position]
        if expected and net != expected:
            raise SplitError(f"{device}: {terminal} on {net}, where the {group} probe needs {expected}")
        probe_net = f"{net}_{group}"
        if probe_net in words_in_cell:
            raise SplitError(f"{device}: the cell already has a net {probe_net}, which the {group} probe would take")
        words[position] = probe_net
        lines[index] = " ".join(words)
        plus, minus = (net, probe_net) if flow == "in" else (probe_net, net)
        sources[(group, net)] = f"Vprobe_{group}_{net} {plus} {minus} 0"

    missing = [device for device in REQUIRED if device not in present]
    if missing:
        raise SplitError(f"the cell has no instance X{missing[0]}_f<k> to probe")
    ends = next((index for index, line in enumerate(lines) if line.startswith(".ends")), None)
    if ends is None:
        raise SplitError("the cell has no .ends")

    # ngspice names a source inside xdut v.xdut.<name>, in lower case
    probes = {}
    for group, net in sources:
        probes.setdefault(group, []).append(f"i(v.xdut.vprobe_{group}_{net})".lower())
    text = "\n".join(lines[:ends] + list(sources.values()) + lines[ends:]) + "\n"
    return text, probes


def has_net(cell, net):
    return any(net in line.split()[1:5] for line in runs.joined(cell) if line.startswith("XM"))


#----------------------------------------------------------------------
# Run
#----------------------------------------------------------------------

NODES = ("v(xdut.lp)", "v(xdut.ln)")


def vectors(probes, clkd):
    names = [*benches.DECISION_COLUMNS[1:], *NODES, *(name for group in probes.values() for name in group)]
    return names + (["v(xdut.clkd)"] if clkd else [])


def deck(corner, cell, level, saved):
    """The decision bench at one input level, writing the saved vectors."""
    try:
        body = runs.bench_body("decision", corner["vdd"])
    except runs.RunError as error:
        raise SplitError(str(error)) from None
    if len(CONTROL.findall(body)) != 1:
        raise SplitError("the decision bench holds no single .control block")
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alterparam vid = {level:g}",
        "reset",
        "tran 5p $&t_dec_stop 0 10p",
        f"wrdata {WAVE} {' '.join(saved)}",
        ".endc",
    ]) + "\n"
    body = CONTROL.sub(lambda _: control, body)
    lines = [f"* energy split of {runs.CELL} at {corner['name']}", *runs.model_lines(corner), cell, body, ".end"]
    return "\n".join(lines) + "\n"


#----------------------------------------------------------------------
# Split
#----------------------------------------------------------------------

def read(path, columns):
    names, rows = spice.read_wrdata(path, SplitError)
    missing = [name for name in columns if name not in names]
    if missing:
        raise SplitError(f"{path}: no column {missing[0]}")
    if len(rows) < 3:
        raise SplitError(f"{path}: {len(rows)} rows")
    data = dict(zip(names, rows.T))
    if np.any(np.diff(data["time"]) < 0):
        raise SplitError(f"{path}: time runs backwards")
    return data


def figures(path, vdd, level, load_f, probes, clkd, lp_ln_drop_v=None):
    """{figure: value} of the energy split (fJ) and the delay stage's edges (ps) from one waveform file."""
    wave = read(path, ["time", *vectors(probes, clkd)])
    time = wave["time"]

    # window of the bench
    edges = benches.crossings(time, wave["v(clk)"], vdd / 2)
    rising = [moment for moment, sense in edges if sense > 0]
    if len(rising) < 3:
        raise SplitError(f"{path}: the enable rises {len(rising)} times, where three periods are needed")
    enable, period = rising[2], rising[2] - rising[1]
    release = next((moment for moment, sense in edges if sense < 0 and moment > enable), None)
    if release is None:
        raise SplitError(f"{path}: the enable does not fall after its third rise")
    start, stop = enable - period / 4, enable + 3 * period / 4

    # charge of each group per part
    def charge(begin, end):
        return {group: sum(benches.integral(time, wave[name], begin, end) for name in probes.get(group, ()))
                for group, *_ in PROBES}

    try:
        bench = benches.decision(wave, vdd, level)
        window, evaluation, precharge = charge(start, stop), charge(start, release), charge(release, stop)
    except benches.BenchError as error:
        raise SplitError(f"{path}: {error}") from None

    # categories, in J
    load = load_f * vdd ** 2
    energy = {
        "load":           load,
        "inverters":      window["inverter_p"] * vdd - load,
        "lp_ln":          (precharge["precharge"] - precharge["latch_n"]) * vdd,
        "p_q":            (precharge["precharge_pq"] + precharge["latch_n"] - precharge["input"]) * vdd,
        "tail_channels":  (precharge["input"] - precharge["tail"]) * vdd,
        "tail_precharge": precharge["tail"] * vdd,
        "regeneration":   (window["latch_p"] + evaluation["precharge"] + evaluation["precharge_pq"]) * vdd,
    }
    if "delay_p1" in probes:
        energy["delay_stage"] = window["delay_p1"] * vdd
    energy["enable"] = bench["clock_energy"]
    inside_enable = window["delay_p2"] * vdd if "delay_p2" in probes else None

    # The PMOS bodies stay on vdd unprobed. They charge junction and
    # gate capacitance that the same period discharges again, so over
    # the whole window their charge nearly cancels.
    energy["other"] = bench["energy"] - sum(energy.values())
    energy["total"] = bench["energy"]
    found = {f"{name}_fj": value * 1e15 for name, value in energy.items()}
    if inside_enable is not None:
        found["delay_stage_enable_fj"] = inside_enable * 1e15

    # integration: until lp and ln together have fallen by the given drop
    if lp_ln_drop_v is not None:
        common = (wave["v(xdut.lp)"] + wave["v(xdut.ln)"]) / 2
        below = next((moment for moment, sense in benches.crossings(time, common, vdd - lp_ln_drop_v)
                      if sense < 0 and enable < moment < release), None)
        if below is None:
            raise SplitError(f"{path}: lp and ln do not fall by {lp_ln_drop_v:g} V together while enabled")
        found["integration_ps"] = (below - enable) * 1e12

    # delay stage edges
    if clkd:
        delayed = benches.crossings(time, wave["v(xdut.clkd)"], vdd / 2)
        rise = next((moment for moment, sense in delayed if sense > 0 and enable < moment < release), None)
        fall = next((moment for moment, sense in delayed if sense < 0 and moment > release), None)
        if rise is None or fall is None:
            raise SplitError(f"{path}: clkd does not {'rise while enabled' if rise is None else 'fall after the enable'}")
        found["clkd_rise_ps"] = (rise - enable) * 1e12
        found["clkd_fall_ps"] = (fall - release) * 1e12
        found["clkd_start_v"] = float(wave["v(xdut.clkd)"][0])
    return found


def split(folder, corner, cell, level, load_f, lp_ln_drop_v=None):
    """The energy split of the decision bench at one corner and input level (V), with the load
    load_f (F) on each output, from one probed run in folder. Where lp_ln_drop_v is given, the
    integration time is the time until the mean of lp and ln has fallen by that much."""
    text, probes = probe(cell)
    clkd = has_net(text, "clkd")
    try:
        spice.run(folder, deck(corner, text, level, vectors(probes, clkd)))
    except spice.SpiceError as error:
        raise SplitError(str(error)) from None
    return figures(Path(folder) / WAVE, corner["vdd"], level, load_f, probes, clkd, lp_ln_drop_v)


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zinlatch.split",
                                     description="split the decision bench's energy by where the charge goes")
    parser.add_argument("sizes")
    parser.add_argument("--spec", default="specs/strongarm.toml")
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--level", type=float, help="input differential, V; the spec file's smallest energy differential by default")
    parser.add_argument("--wiring", default="data/wiring_strongarm_sa.csv")
    parser.add_argument("--grid", help="grid file whose [wiring_standin] joins the wiring")
    parser.add_argument("--lp-ln-drop", type=float, help="print the time until lp and ln have fallen by this much, V")
    parser.add_argument("--work", required=True)
    arguments = parser.parse_args(argv)
    try:
        spec = specification.load(arguments.spec)
        corner = next((corner for corner in spec.corners if corner["name"] == arguments.corner), None)
        if corner is None:
            raise SplitError(f"{spec.limits_file}: no corner {arguments.corner!r}")
        wiring = wiring_table.read(arguments.wiring)
        if arguments.grid:
            wiring = referral.wiring_with_standin(wiring, referral.load_grid(arguments.grid), arguments.grid)
        work = Path(arguments.work)
        cell = runs.with_wiring(runs.split_fingers(runs.netlist(arguments.sizes, work / "netlist")), wiring)
        level = arguments.level if arguments.level is not None else min(spec.input_energy_differentials_mv) / 1e3
        found = split(work / "run", corner, cell, level, spec.load_output_ff / 1e15, arguments.lp_ln_drop)
    except (SplitError, runs.RunError, specification.SpecError, wiring_table.WiringError, referral.ReferralError,
            sizing.SizesError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
