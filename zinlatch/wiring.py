#----------------------------------------------------------------------
# wiring.py   wiring capacitance of the extracted cell
#----------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL = "strongarm_sa"
NETS = ("p", "q", "lp", "ln", "tail", "clk", "inp", "inn", "outp", "outn")
SUPPLIES = ("vdd", "vss")
LAYOUT_SOURCES = ("layout/strongarm_sa.tcl", "sizes/strongarm_sa.toml")
COLUMNS = ("net", "wiring_ff", "signal_coupling_ff")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$")


class WiringError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def net_of(node):
    """Magic names each piece of a resistor network NET__label..., the net is the part before."""
    return node.split("__")[0]


#----------------------------------------------------------------------
# Extracted netlist
#----------------------------------------------------------------------

def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise WiringError(f"{path}: no such file") from None
    except OSError as error:
        raise WiringError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WiringError(f"{path}: not a text file") from None


def subcircuit_lines(path):
    """The cell's ports and its elements as (line number, fields), continuation lines joined."""
    path = Path(path)
    text = read_text(path)

    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1][1].extend(line[1:].split())
        else:
            statements.append((number, line.split()))

    inside, found, elements, ports = False, False, [], []
    for number, fields in statements:
        keyword = fields[0].lower()
        if inside and (keyword == ".subckt" or keyword == ".ends" and fields[1:2] not in ([], [CELL])):
            raise WiringError(f"{path}: line {number}: subcircuit {CELL} has no .ends")
        if keyword == ".subckt" and fields[1:2] == [CELL]:
            if found:
                raise WiringError(f"{path}: subcircuit {CELL} is defined twice")
            inside, found, ports = True, True, fields[2:]
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            elements.append((number, fields))
    if not found:
        raise WiringError(f"{path}: no subcircuit {CELL}")
    if inside:
        raise WiringError(f"{path}: subcircuit {CELL} has no .ends")
    return ports, elements


def measure(path):
    """{net: (wiring F, signal coupling F)} from the C elements of the cell."""
    ports, elements = subcircuit_lines(path)
    known = set(NETS) | set(SUPPLIES)
    seen = {net_of(node) for node in ports}
    total = {net: 0.0 for net in known}
    signal = {net: 0.0 for net in known}
    touched = set()

    for number, fields in elements:
        kind = fields[0][0].lower()
        if kind == "x":
            # subcircuit call: nodes up to the model name, then parameters
            nodes = [field for field in fields[1:] if "=" not in field][:-1]
        elif kind == "m":
            nodes = fields[1:5]
        elif kind in "rcd":
            nodes = fields[1:3]
        else:
            nodes = []
        seen.update(net_of(node) for node in nodes)
        if kind != "c":
            continue

        # capacitor: both nets take the whole value
        if len(fields) < 4:
            raise WiringError(f"{path}: line {number}: capacitor {fields[0]} needs two nodes and a value")
        try:
            value = spice_number(fields[3])
        except ValueError:
            raise WiringError(f"{path}: line {number}: capacitor {fields[0]} has a value that is not a number ({fields[3]!r})") from None
        if not math.isfinite(value) or value < 0:
            raise WiringError(f"{path}: line {number}: capacitor {fields[0]} of {fields[3]} is not a capacitance")
        first, second = net_of(fields[1]), net_of(fields[2])
        for net in (first, second):
            if net not in known:
                raise WiringError(f"{path}: line {number}: net {net!r} is not a net of {CELL}")
        ends = ((first, second),) if first == second else ((first, second), (second, first))
        for net, other in ends:
            total[net] += value
            touched.add(net)
            if other != net and other not in SUPPLIES:
                signal[net] += value

    for net in NETS:
        if net not in seen:
            raise WiringError(f"{path}: net {net!r} is not in subcircuit {CELL}")
        if net not in touched:
            raise WiringError(f"{path}: no capacitor touches net {net!r}")
    return {net: (total[net], signal[net]) for net in NETS + SUPPLIES if net in touched}


#----------------------------------------------------------------------
# Data file
#----------------------------------------------------------------------

def layout_commit():
    try:
        result = subprocess.run(["git", "log", "-1", "--format=%h", "--", *LAYOUT_SOURCES],
                                cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise WiringError(f"git log of {', '.join(LAYOUT_SOURCES)} failed: {error}") from None
    commit = result.stdout.strip()
    if not commit:
        raise WiringError(f"no commit holds {', '.join(LAYOUT_SOURCES)}")
    return commit


def write(source, out):
    figures = measure(source)
    out = Path(out)
    lines = [
        f"# {out.name}   generated by python3 -m zinlatch.wiring; do not edit",
        f"# source {source}, subcircuit {CELL}",
        f"# layout commit {layout_commit()} (last commit of {' and '.join(LAYOUT_SOURCES)})",
        "# wiring_ff sums every capacitor that touches a piece of the net, device junctions excluded",
        "# signal_coupling_ff is the part whose other side is another net, neither vdd nor vss",
        ",".join(COLUMNS),
    ]
    for net, (total, signal) in figures.items():
        lines.append(f"{net},{total * 1e15:.4f},{signal * 1e15:.4f}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return figures


def read(path):
    """{net: wiring fF} from a data file written by write()."""
    path = Path(path)
    text = read_text(path)

    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0].split(",") != list(COLUMNS):
        raise WiringError(f"{path}: the first row must be {','.join(COLUMNS)}")

    wiring = {}
    for row in rows[1:]:
        fields = row.split(",")
        if len(fields) != len(COLUMNS):
            raise WiringError(f"{path}: row {row!r} needs {len(COLUMNS)} fields")
        net = fields[0]
        if net not in NETS + SUPPLIES:
            raise WiringError(f"{path}: unknown net {net!r}")
        if net in wiring:
            raise WiringError(f"{path}: net {net!r} is listed twice")
        try:
            total, signal = float(fields[1]), float(fields[2])
        except ValueError:
            raise WiringError(f"{path}: net {net!r} has a value that is not a number") from None
        if not (math.isfinite(total) and math.isfinite(signal)) or total < 0 or signal < 0:
            raise WiringError(f"{path}: net {net!r} has a negative or infinite value")
        if signal > total:
            raise WiringError(f"{path}: net {net!r} couples {signal:g} fF to signals, more than its {total:g} fF")
        wiring[net] = total

    missing = [net for net in NETS if net not in wiring]
    if missing:
        raise WiringError(f"{path}: no row for net {missing[0]!r}")
    return wiring


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zinlatch.wiring",
                                     description="Sum the wiring capacitance of each net of the extracted cell.")
    parser.add_argument("netlist", nargs="?", default="build/signoff/strongarm/spec/offset/tt_sample_1/cells.spice",
                        help="extracted netlist written by signoff run")
    parser.add_argument("--out", default="data/wiring_strongarm_sa.csv", help="data file to write")
    arguments = parser.parse_args(argv)
    try:
        figures = write(arguments.netlist, arguments.out)
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for net, (total, signal) in figures.items():
        print(f"{net:5s} {total * 1e15:7.3f} fF, {signal * 1e15:7.3f} fF to other signal nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
