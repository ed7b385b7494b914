#----------------------------------------------------------------------
# sizes.py   device sizes and the amplifier's topology
#----------------------------------------------------------------------

import tomllib
from pathlib import Path

ROLES = ("tail", "input", "latch_n", "latch_p", "precharge", "inverter_p", "inverter_n")
TWO_STEP_ROLES = ("tail_strong", "delay_p1", "delay_n1", "delay_p2", "delay_n2")
OPTIONAL_ROLES = ("precharge_pq", *TWO_STEP_ROLES, "isolation")
MODELS = ("nfet_01v8", "pfet_01v8")
PORTS = (("clk", "in"), ("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"),
         ("vdd", "inout"), ("vss", "inout"))
TAILS = ("single", "two_step")
# key: (allowed values, default); a key left at its default is not written
TOPOLOGY = {
    "pq_precharge":    ((True, False), None),
    "tail":            (TAILS, "single"),
    "input_isolation": ((True, False), False),
}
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

# Two-step tail: the tail above is the weak one, on the enable; the
# strong one waits for clkd, which two inverters delay. The second
# pull-up hangs from clk, so clkd falls towards a threshold as soon as
# the enable falls.
TWO_STEP_DEVICES = (
    ("Mtails", "tail_strong",  "tail", "clkd", "vss",  "vss"),
    ("Mdp1",   "delay_p1",     "clkb", "clk",  "vdd",  "vdd"),
    ("Mdn1",   "delay_n1",     "clkb", "clk",  "vss",  "vss"),
    ("Mdp2",   "delay_p2",     "clkd", "clkb", "clk",  "vdd"),
    ("Mdn2",   "delay_n2",     "clkd", "clkb", "vss",  "vss"),
)

# Input isolation: switches between p, q and the input drains, open in
# precharge, so that the tail node and the input channels are not
# charged again through the input pair.
ISOLATION_DEVICES = (
    ("Misp",   "isolation",    "p",    "clk",  "pi",   "vss"),
    ("Misq",   "isolation",    "q",    "clk",  "qi",   "vss"),
)
ISOLATED_DRAINS = {"Minp": "pi", "Minn": "qi"}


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
    """The device rows of this topology, in schematic order."""
    topology = getattr(sizes, "topology", {}) or {}
    rows = []
    for row in DEVICES:
        if row[1] not in sizes:
            continue
        if topology.get("input_isolation") and row[0] in ISOLATED_DRAINS:
            row = (row[0], row[1], ISOLATED_DRAINS[row[0]], *row[3:])
        rows.append(row)
    if topology.get("tail") == "two_step":
        rows += TWO_STEP_DEVICES
    if topology.get("input_isolation"):
        rows += ISOLATION_DEVICES
    return tuple(rows)


def required_roles(topology):
    """Roles that a sizes file of this topology must hold, beyond ROLES."""
    roles = []
    if topology["pq_precharge"]:
        roles.append("precharge_pq")
    if topology["tail"] == "two_step":
        roles += TWO_STEP_ROLES
    if topology["input_isolation"]:
        roles.append("isolation")
    return roles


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
    unknown = set(topology) - set(TOPOLOGY)
    if unknown:
        raise SizesError(f"{path}: [topology] has the unknown key {sorted(unknown)[0]!r}")
    checked = {}
    for key, (allowed, default) in TOPOLOGY.items():
        if key not in topology:
            if default is None:
                raise SizesError(f"{path}: [topology] needs {key}")
            checked[key] = default
            continue
        value = topology[key]
        if not any(value is choice if isinstance(choice, bool) else value == choice for choice in allowed):
            shown = " or ".join("true" if choice is True else "false" if choice is False else repr(choice) for choice in allowed)
            raise SizesError(f"{path}: [topology] {key} must be {shown}")
        checked[key] = value
    return checked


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
    required = required_roles(topology)
    for role in OPTIONAL_ROLES:
        if role in required:
            roles[role] = check_role(path, role, table.get(role))
        elif role in table:
            reason = ("pq_precharge is false" if role == "precharge_pq"
                      else "input_isolation is false" if role == "isolation" else 'tail is not "two_step"')
            raise SizesError(f"{path}: [{role}] is given but [topology] {reason}")

    # the rest
    unknown = set(table) - set(ROLES) - set(OPTIONAL_ROLES) - set(OTHER_KEYS)
    if unknown:
        raise SizesError(f"{path}: unknown table {sorted(unknown)[0]!r}")
    generator = table.get("generator")
    if generator is not None and not isinstance(generator, str):
        raise SizesError(f"{path}: generator must be a string")
    return Sizes(roles, topology, check_predicted(path, table), generator)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    return f'"{value}"'


def topology_of(table):
    """The topology that a table of roles implies."""
    return {"pq_precharge": "precharge_pq" in table,
            "tail": "two_step" if "tail_strong" in table else "single",
            "input_isolation": "isolation" in table}


def role_lines(table):
    """The [topology] and role tables of a sizes file, as written by the sizer and the grid."""
    lines = ["[topology]"]
    for key, value in topology_of(table).items():
        if value != TOPOLOGY[key][1]:
            lines.append(f"{key} = {toml_value(value)}")
    lines.append("")
    for role in (*ROLES, *OPTIONAL_ROLES):
        if role in table:
            entry = table[role]
            lines += [f"[{role}]", f'model = "{entry["model"]}"', f"w     = {entry['w']:.2f}", f"l     = {entry['l']:g}",
                      f"nf    = {int(entry['nf'])}", ""]
    return lines
