#----------------------------------------------------------------------
# sizes.py   device sizes and the amplifier's topology
#----------------------------------------------------------------------

import tomllib
from pathlib import Path

ROLES = ("tail", "input", "latch_n", "latch_p", "precharge", "inverter_p", "inverter_n")
OPTIONAL_ROLES = ("precharge_pq",)
MODELS = ("nfet_01v8", "pfet_01v8")
PORTS = (("clk", "in"), ("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"),
         ("vdd", "inout"), ("vss", "inout"))
TOPOLOGY = ("pq_precharge",)
OTHER_KEYS = ("cell", "generator", "topology", "predicted")

# instance      role           drain  gate  source  body
DEVICES = (
    ("Mtail",  "tail",         "tail", "clk", "vss",  "vss"),
    ("Minp",   "input",        "p",    "inp", "tail", "vss"),
    ("Minn",   "input",        "q",    "inn", "tail", "vss"),
    ("Mnlp",   "latch_n",      "lp",   "ln",  "p",    "vss"),
    ("Mnln",   "latch_n",      "ln",   "lp",  "q",    "vss"),
    ("Mplp",   "latch_p",      "lp",   "ln",  "vdd",  "vdd"),
    ("Mpln",   "latch_p",      "ln",   "lp",  "vdd",  "vdd"),
    ("Mpcp",   "precharge_pq", "p",    "clk", "vdd",  "vdd"),
    ("Mpcq",   "precharge_pq", "q",    "clk", "vdd",  "vdd"),
    ("Mpclp",  "precharge",    "lp",   "clk", "vdd",  "vdd"),
    ("Mpcln",  "precharge",    "ln",   "clk", "vdd",  "vdd"),
    ("Mbpp",   "inverter_p",   "outp", "lp",  "vdd",  "vdd"),
    ("Mbpn",   "inverter_p",   "outn", "ln",  "vdd",  "vdd"),
    ("Mbnp",   "inverter_n",   "outp", "lp",  "vss",  "vss"),
    ("Mbnn",   "inverter_n",   "outn", "ln",  "vss",  "vss"),
)


class SizesError(Exception):
    pass


class Sizes(dict):
    """{role: {model, w, l, nf}} for the roles present, with the topology and the sizer's figures."""

    def __init__(self, roles, topology, predicted, generator):
        super().__init__(roles)
        self.topology = topology
        self.predicted = predicted
        self.generator = generator


def devices(sizes):
    """The DEVICES rows present in this topology."""
    return tuple(row for row in DEVICES if row[1] in sizes)


def check_role(path, role, entry):
    if not isinstance(entry, dict):
        raise SizesError(f"{path}: no [{role}] table")
    if set(entry) != {"model", "w", "l", "nf"}:
        raise SizesError(f"{path}: [{role}] needs exactly model, w, l and nf")
    if entry["model"] not in MODELS:
        raise SizesError(f"{path}: [{role}] model {entry['model']!r} is not one of {', '.join(MODELS)}")
    if not all(isinstance(entry[key], (int, float)) and not isinstance(entry[key], bool) and entry[key] > 0
               for key in ("w", "l")):
        raise SizesError(f"{path}: [{role}] w and l must be positive numbers")
    if not isinstance(entry["nf"], int) or isinstance(entry["nf"], bool) or entry["nf"] < 1:
        raise SizesError(f"{path}: [{role}] nf must be a whole number of at least 1")
    if entry["w"] / entry["nf"] < 0.42 - 1e-9 or entry["l"] < 0.15 - 1e-9:
        raise SizesError(f"{path}: [{role}] finger of {entry['w'] / entry['nf']:g} x {entry['l']:g} um is below 0.42 x 0.15 um")
    return dict(entry)


def check_topology(path, table):
    topology = table.get("topology")
    if not isinstance(topology, dict):
        raise SizesError(f"{path}: no [topology] table")
    if set(topology) != set(TOPOLOGY):
        raise SizesError(f"{path}: [topology] needs exactly {', '.join(TOPOLOGY)}")
    if not isinstance(topology["pq_precharge"], bool):
        raise SizesError(f"{path}: [topology] pq_precharge must be true or false")
    return dict(topology)


def check_predicted(path, table):
    predicted = table.get("predicted", {})
    if not isinstance(predicted, dict):
        raise SizesError(f"{path}: predicted must be a table")
    for key, value in predicted.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, str)):
            raise SizesError(f"{path}: [predicted] {key} must be a number or a string")
    return dict(predicted)


def load(path):
    """The sizes file as a Sizes, refused when a role, key or the topology is missing or wrong."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizesError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None

    # roles
    topology = check_topology(path, table)
    roles = {role: check_role(path, role, table.get(role)) for role in ROLES}
    if topology["pq_precharge"]:
        roles["precharge_pq"] = check_role(path, "precharge_pq", table.get("precharge_pq"))
    elif "precharge_pq" in table:
        raise SizesError(f"{path}: [precharge_pq] is given but [topology] pq_precharge is false")

    # the rest
    unknown = set(table) - set(ROLES) - set(OPTIONAL_ROLES) - set(OTHER_KEYS)
    if unknown:
        raise SizesError(f"{path}: unknown table {sorted(unknown)[0]!r}")
    generator = table.get("generator")
    if generator is not None and not isinstance(generator, str):
        raise SizesError(f"{path}: generator must be a string")
    return Sizes(roles, topology, check_predicted(path, table), generator)


def role_lines(table):
    """The [topology] and role tables of a sizes file, as written by the sizer and the grid."""
    pq = "precharge_pq" in table
    lines = ["[topology]", f"pq_precharge = {'true' if pq else 'false'}", ""]
    for role in (*ROLES, *OPTIONAL_ROLES):
        if role in table:
            entry = table[role]
            lines += [f"[{role}]", f'model = "{entry["model"]}"', f"w     = {entry['w']:.2f}", f"l     = {entry['l']:g}",
                      f"nf    = {int(entry['nf'])}", ""]
    return lines
