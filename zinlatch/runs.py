#----------------------------------------------------------------------
# runs.py   schematic runs of the benches outside sign-off
#----------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

from . import benches, conditions, spice
from . import sizes as sizing
from . import writer

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130A"
CELL = "strongarm_sa"
OFFSET_LINE = re.compile(r"^(offset_mv|history_mv)\s*=\s*(\S+)", re.MULTILINE)
SUBCKT = re.compile(rf"(?ms)^\.subckt {CELL}\b.*?^\.ends\b[^\n]*\n")

# conditions include of the benches, and the offset bench's count of
# conditioning periods in it
INCLUDE = "conditions.spice"
OFFSET_PERIODS = ".param off_periods=1\n"


class RunError(Exception):
    """A schematic run could not be set up, or its figures could not be read."""


#----------------------------------------------------------------------
# Models
#----------------------------------------------------------------------

def model_lines(corner, seed=None):
    """The kit's models at the corner's process, with the mismatch draw of seed where one is given.

    The bench holds no kit resistor or capacitor, so the passives' corner is left typical.
    """
    library = spice.kit_library(KIT)
    section = corner["process"] + ("_mm" if seed is not None else "")
    lines = [f".lib {library} {section}",
             f".include {library.parents[2] / 'libs.ref' / 'sky130_fd_sc_hd' / 'spice' / 'sky130_fd_sc_hd.spice'}",
             f".temp {corner['temp']:g}"]
    if seed is not None:
        if not isinstance(seed, int) or seed < 1:
            raise RunError(f"seed {seed!r} is not a whole number of at least 1")
        lines.append(f".option seed={seed}")
    return lines


#----------------------------------------------------------------------
# Cell netlist
#----------------------------------------------------------------------

def netlist(sizes_path, folder):
    """The subcircuit of the sizes file's schematic, as xschem netlists it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = sizing.load(sizes_path)
    (folder / f"{CELL}.sch").write_text(writer.schematic(table, str(sizes_path)))
    (folder / f"{CELL}.sym").write_text(writer.symbol(str(sizes_path)))
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise RunError(f"no xschemrc at {rcfile}")
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(folder.resolve()), "-N", f"{CELL}.spice", f"{CELL}.sch"]
    try:
        subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=None)
    except FileNotFoundError:
        raise RunError("xschem is not on the PATH") from None
    path = folder / f"{CELL}.spice"
    if not path.is_file() or not SUBCKT.search(path.read_text()):
        raise RunError(f"{path}: xschem wrote no subcircuit {CELL}")
    return SUBCKT.search(path.read_text())[0]


def joined(subckt):
    """Subcircuit lines with their continuation lines joined."""
    lines = []
    for line in subckt.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_fields(line):
    """(name, nets, model, {parameter: text}) of a kit fet instance line."""
    quoted = re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line)
    head = re.split(r"\s+\w+\s*=", line, maxsplit=1)[0].split()
    if len(head) != 6:
        raise RunError(f"not a four-terminal instance: {line[:80]!r}")
    return head[0], head[1:5], head[5], {key.lower(): value.strip("'") for key, value in quoted}


def evaluate(text, values):
    """A geometry expression of the writer's template, with W and nf given."""
    expression = text.replace("int(", "math.floor(")
    return float(eval(expression, {"math": math, "__builtins__": {}}, values))


def split_fingers(subckt, gate_offsets=None):
    """Every finger of every device as its own instance, as extraction writes them.

    Each finger is W/nf wide with an even share of the device's diffusion, so each draws its own
    mismatch. gate_offsets {instance: parameter} puts a source of that parameter's value in series
    with the gate of every finger of the instance.
    """
    gate_offsets = dict(gate_offsets or {})
    out, sources = [], []
    for line in joined(subckt):
        if not line.startswith("XM"):
            out.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = instance_fields(line)
        width, length, fingers = float(parameters["w"]), float(parameters["l"]), int(parameters["nf"])
        values = {"W": width, "nf": fingers}
        area = {key: evaluate(parameters[key], values) / fingers for key in ("ad", "as")}
        perimeter = {key: evaluate(parameters[key], values) / fingers for key in ("pd", "ps")}
        finger = width / fingers
        if name[1:] in gate_offsets:
            parameter = gate_offsets.pop(name[1:])
            sources.append(f"Vgate_{name[2:]} {gate}_{name[2:]}_offset {gate} {{{parameter}}}")
            gate = f"{gate}_{name[2:]}_offset"
        for index in range(fingers):
            out.append(f"{name}_f{index} {drain} {gate} {source} {body} {model} L={length:g} W={finger:.6g} nf=1 "
                       f"ad={area['ad']:.6g} as={area['as']:.6g} pd={perimeter['pd']:.6g} ps={perimeter['ps']:.6g} "
                       f"nrd={0.29 / finger:.6g} nrs={0.29 / finger:.6g} sa=0 sb=0 sd=0 mult=1 m=1")
    if gate_offsets:
        raise RunError(f"no instance {sorted(gate_offsets)[0]!r} for a gate offset")
    ends = out.index(".ends")
    return "\n".join(out[:ends] + sources + out[ends:]) + "\n"


def with_wiring(subckt, wiring):
    """The subcircuit with a grounded capacitor for the wiring of each net, for the bench only."""
    ports = joined(subckt)[0].split()[2:]
    body = "\n".join(joined(subckt))
    lines = []
    for net, farad_f in sorted(wiring.items()):
        if net in ("vdd", "vss"):
            continue
        if net not in ports and not re.search(rf"\s{re.escape(net)}\s", body):
            raise RunError(f"wiring names net {net!r}, which is not in the subcircuit")
        if farad_f < 0:
            raise RunError(f"wiring of {net} is negative")
        if farad_f > 0:
            lines.append(f"Cwire_{net} {net} vss {farad_f:.6g}f")
    text = "\n".join(joined(subckt))
    return text.replace("\n.ends", "\n" + "\n".join(lines) + "\n.ends", 1) + "\n" if lines else text + "\n"


#----------------------------------------------------------------------
# Benches
#----------------------------------------------------------------------

def bench_body(name, vdd, folder=None):
    """The netlisted bench without xschem's copy of the amplifier, at the supply vdd, with its
    conditions include read in. folder holds the built benches, build/benches by default."""
    folder = Path(folder) if folder else ROOT / "build" / "benches"
    path = folder / f"{name}.spice"
    include = folder / INCLUDE
    for needed in (path, include):
        if not needed.is_file():
            raise RunError(f"{needed} is missing: run 'make benches' first")
    text = SUBCKT.sub("", path.read_text()).replace("\n.end\n", "\n")
    if text.count(".param vdd=1.8\n") != 1:
        raise RunError(f"{path}: the bench sets its supply other than by '.param vdd=1.8'")
    if text.count(f".include {INCLUDE}\n") != 1:
        raise RunError(f"{path}: the bench does not read its conditions by one '.include {INCLUDE}'")
    text = text.replace(f".include {INCLUDE}\n", include.read_text())
    return text.replace(".param vdd=1.8\n", f".param vdd={vdd:g}\n")


def offset_periods(body, periods):
    """The offset bench's text with the given number of conditioning periods."""
    if not isinstance(periods, int) or periods < 1:
        raise RunError(f"{periods!r} conditioning periods: a whole number of at least 1 is needed")
    if body.count(OFFSET_PERIODS) != 1:
        raise RunError(f"the offset bench holds {body.count(OFFSET_PERIODS)} of {OFFSET_PERIODS.strip()!r}, not 1: "
                       "its timing has moved")
    return body.replace(OFFSET_PERIODS, f".param off_periods={periods}\n")


def deck(title, corner, cell, bench, seed=None, parameters=None):
    lines = [f"* {title}", *model_lines(corner, seed)]
    lines += [f".param {name}={value:.6g}" for name, value in sorted((parameters or {}).items())]
    return "\n".join([*lines, cell, bench_body(bench, corner["vdd"]), ".end"]) + "\n"


def offset(folder, corner, cell, seed=None, parameters=None):
    """offset_mv and history_mv of the offset bench on one sample (nominal where seed is None)."""
    printed = spice.run(folder, deck(f"offset of {CELL} at {corner['name']}", corner, cell, "offset", seed, parameters))
    found = dict(OFFSET_LINE.findall(printed))
    if set(found) != {"offset_mv", "history_mv"}:
        raise RunError(f"{folder}: the offset bench printed no offset_mv or history_mv")
    figures = {name: float(value) for name, value in found.items()}
    if "lies beyond the widest bracket" in printed:
        raise RunError(f"{folder}: a trip point lies beyond the widest bracket")
    return figures


def decision(folder, corner, cell):
    """The decision bench's figures ({name: value}) and notes, from its own waveforms."""
    spice.run(folder, deck(f"decision of {CELL} at {corner['name']}", corner, cell, "decision"))
    try:
        delay, energy = conditions.decision_levels(ROOT / "build" / "benches" / INCLUDE)
    except conditions.ConditionsError as error:
        raise RunError(str(error)) from None
    lines, notes = benches.decision_report(folder, corner["vdd"], delay, energy)
    return dict(lines), notes
