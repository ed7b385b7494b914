#----------------------------------------------------------------------
# sizes.py   device sizes and the amplifier's topology
#----------------------------------------------------------------------

import tomllib
from pathlib import Path

ROLES = ("tail", "input", "latch_n", "latch_p", "precharge", "inverter_p", "inverter_n")
MODELS = ("nfet_01v8", "pfet_01v8")
PORTS = (("clk", "in"), ("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"),
         ("vdd", "inout"), ("vss", "inout"))

# instance      role          drain  gate  source  body
DEVICES = (
    ("Mtail",  "tail",       "tail", "clk", "vss",  "vss"),
    ("Minp",   "input",      "p",    "inp", "tail", "vss"),
    ("Minn",   "input",      "q",    "inn", "tail", "vss"),
    ("Mnlp",   "latch_n",    "lp",   "ln",  "p",    "vss"),
    ("Mnln",   "latch_n",    "ln",   "lp",  "q",    "vss"),
    ("Mplp",   "latch_p",    "lp",   "ln",  "vdd",  "vdd"),
    ("Mpln",   "latch_p",    "ln",   "lp",  "vdd",  "vdd"),
    ("Mpcp",   "precharge",  "p",    "clk", "vdd",  "vdd"),
    ("Mpcq",   "precharge",  "q",    "clk", "vdd",  "vdd"),
    ("Mpclp",  "precharge",  "lp",   "clk", "vdd",  "vdd"),
    ("Mpcln",  "precharge",  "ln",   "clk", "vdd",  "vdd"),
    ("Mbpp",   "inverter_p", "outp", "lp",  "vdd",  "vdd"),
    ("Mbpn",   "inverter_p", "outn", "ln",  "vdd",  "vdd"),
    ("Mbnp",   "inverter_n", "outp", "lp",  "vss",  "vss"),
    ("Mbnn",   "inverter_n", "outn", "ln",  "vss",  "vss"),
)


class SizesError(Exception):
    pass


def load(path):
    """The sizes file as {role: {model, w, l, nf}}, refused when a role or key is missing or wrong."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizesError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None

    sizes = {}
    for role in ROLES:
        entry = table.get(role)
        if not isinstance(entry, dict):
            raise SizesError(f"{path}: no [{role}] table")
        if set(entry) != {"model", "w", "l", "nf"}:
            raise SizesError(f"{path}: [{role}] needs exactly model, w, l and nf")
        if entry["model"] not in MODELS:
            raise SizesError(f"{path}: [{role}] model {entry['model']!r} is not one of {', '.join(MODELS)}")
        if not all(isinstance(entry[key], (int, float)) and entry[key] > 0 for key in ("w", "l")):
            raise SizesError(f"{path}: [{role}] w and l must be positive numbers")
        if not isinstance(entry["nf"], int) or entry["nf"] < 1:
            raise SizesError(f"{path}: [{role}] nf must be a whole number of at least 1")
        if entry["w"] / entry["nf"] < 0.42 - 1e-9 or entry["l"] < 0.15 - 1e-9:
            raise SizesError(f"{path}: [{role}] finger of {entry['w'] / entry['nf']:g} x {entry['l']:g} um is below 0.42 x 0.15 um")
        sizes[role] = dict(entry)
    unknown = set(table) - set(ROLES) - {"cell"}
    if unknown:
        raise SizesError(f"{path}: unknown table {sorted(unknown)[0]!r}")
    return sizes
