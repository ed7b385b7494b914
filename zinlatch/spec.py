#----------------------------------------------------------------------
# spec.py   operating conditions and the locked limits file
#----------------------------------------------------------------------

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# key or table       kind
SCHEMA = {
    "cell":        "text",
    "kit":         "text",
    "limits":      "text",
    "supply":      {"min_v":                   "positive",
                    "max_v":                   "positive"},
    "temperature": {"min_c":                   "number",
                    "max_c":                   "number"},
    "input":       {"delay_differentials_mv":  "positives",
                    "energy_differentials_mv": "positives",
                    "common_below_vdd_mv":     "positive"},
    "enable":      {"period_ns":               "positive",
                    "duty_pct":                "percent",
                    "driver":                  "text"},
    "load":        {"output_ff":               "positive"},
    "aggressor":   {"chain":                   "texts",
                    "load_ff":                 "positive",
                    "grid_ohm":                "positive"},
    "kickback":    {"bitline_ff":              "positive"},
}

CORNER_KEYS = {"name": "text", "process": "text", "vdd": "positive", "temp": "number"}

# range limits are equal when they differ by less than this
SAME = 1e-9


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    path:                          Path
    cell:                          str
    kit:                           str
    limits_file:                   Path
    supply_min_v:                  float
    supply_max_v:                  float
    temperature_min_c:             float
    temperature_max_c:             float
    input_delay_differentials_mv:  tuple
    input_energy_differentials_mv: tuple
    input_common_below_vdd_mv:     float
    enable_period_ns:              float
    enable_duty_pct:               float
    enable_driver:                 str
    load_output_ff:                float
    aggressor_chain:               tuple
    aggressor_load_ff:             float
    aggressor_grid_ohm:            float
    kickback_bitline_ff:           float
    corners:                       list
    limits:                        dict

    def common_mode_v(self, vdd, differential_mv=None):
        """Input common mode at the enable edge, in V.

        Give the differential for the delay and energy rows, whose bitlines are precharged to vdd,
        and none for every other row.
        """
        if differential_mv is None:
            return vdd - self.input_common_below_vdd_mv / 1e3
        return vdd - differential_mv / 2e3


#----------------------------------------------------------------------
# Value checks
#----------------------------------------------------------------------

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_text(value):
    return isinstance(value, str) and value.strip() != ""


KINDS = {
    "text":      (is_text,
                  "a non-empty string"),
    "number":    (is_number,
                  "a finite number"),
    "positive":  (lambda value: is_number(value) and value > 0,
                  "a number above zero"),
    "percent":   (lambda value: is_number(value) and 0 < value < 100,
                  "a number between 0 and 100"),
    "positives": (lambda value: isinstance(value, list) and value != [] and all(is_number(item) and item > 0 for item in value),
                  "a non-empty list of numbers above zero"),
    "texts":     (lambda value: isinstance(value, list) and value != [] and all(map(is_text, value)),
                  "a non-empty list of non-empty strings"),
}


def checked(path, where, table, schema):
    """table with every key of schema present and of its kind, and no other key."""
    for key, kind in schema.items():
        name = f"{where}{key}"
        if key not in table:
            raise SpecError(f"{path}: no key {name}")
        value = table[key]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise SpecError(f"{path}: {name} must be a table")
            checked(path, f"{name}.", value, kind)
            continue
        test, wanted = KINDS[kind]
        if not test(value):
            raise SpecError(f"{path}: {name} is {value!r}, where {wanted} is expected")
    unknown = sorted(set(table) - set(schema))
    if unknown:
        raise SpecError(f"{path}: unknown key {where}{unknown[0]}")
    return table


def read_toml(path, what, error=None):
    """A TOML file as a table, refused with error (SpecError by default) where missing or garbled."""
    error = error or SpecError
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as reason:
        raise error(f"{path}: {reason}") from None


#----------------------------------------------------------------------
# Limits file
#----------------------------------------------------------------------

def read_limits(path):
    """The limits file and its corners as [{name, process, vdd, temp}]."""
    table = read_toml(path, "limits file")
    if "kit" not in table:
        raise SpecError(f"{path}: no key kit")
    if not is_text(table["kit"]):
        raise SpecError(f"{path}: kit is {table['kit']!r}, where a non-empty string is expected")

    entries = table.get("corner")
    if entries is None or entries == []:
        raise SpecError(f"{path}: no corners ([[corner]] tables)")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SpecError(f"{path}: corner must be a list of [[corner]] tables")

    corners = []
    for number, entry in enumerate(entries, 1):
        label = f"corner {entry['name']}" if is_text(entry.get("name")) else f"corner {number}"
        for key, kind in CORNER_KEYS.items():
            if key not in entry:
                raise SpecError(f"{path}: {label} has no key {key}")
            test, wanted = KINDS[kind]
            if not test(entry[key]):
                raise SpecError(f"{path}: {label} key {key} is {entry[key]!r}, where {wanted} is expected")
        corners.append({"name": entry["name"], "process": entry["process"],
                        "vdd": float(entry["vdd"]), "temp": float(entry["temp"])})
    return table, corners


def match_range(path, limits_path, corners, key, corner_key, unit, low, high):
    """Refuse a spec range [low, high] that is not the span of corner_key over the corners."""
    lowest = min(corners, key=lambda corner: corner[corner_key])
    highest = max(corners, key=lambda corner: corner[corner_key])
    for end, value, corner, word in (("min", low, lowest, "lowest"), ("max", high, highest, "highest")):
        unit_key = f"{key}.{end}_{unit}"
        if abs(value - corner[corner_key]) > SAME:
            raise SpecError(f"{path}: {unit_key} is {value:g}, but the {word} {corner_key} over the corners "
                            f"of {limits_path} is {corner[corner_key]:g} ({corner['name']})")


#----------------------------------------------------------------------
# Spec file
#----------------------------------------------------------------------

def load(path):
    """The spec file with its limits file, refused when either is missing, garbled or does not agree with the other."""
    path = Path(path)
    table = checked(path, "", read_toml(path, "spec file"), SCHEMA)
    limits_path = Path(os.path.normpath(path.parent / table["limits"]))
    limits, corners = read_limits(limits_path)

    if table["kit"] != limits["kit"]:
        raise SpecError(f"{path}: kit {table['kit']!r} is not the kit {limits['kit']!r} of {limits_path}")
    supply, temperature = table["supply"], table["temperature"]
    match_range(path, limits_path, corners, "supply", "vdd", "v", supply["min_v"], supply["max_v"])
    match_range(path, limits_path, corners, "temperature", "temp", "c", temperature["min_c"], temperature["max_c"])

    inputs, enable, aggressor = table["input"], table["enable"], table["aggressor"]
    return Spec(
        path=path,
        cell=table["cell"],
        kit=table["kit"],
        limits_file=limits_path,
        supply_min_v=float(supply["min_v"]),
        supply_max_v=float(supply["max_v"]),
        temperature_min_c=float(temperature["min_c"]),
        temperature_max_c=float(temperature["max_c"]),
        input_delay_differentials_mv=tuple(float(value) for value in inputs["delay_differentials_mv"]),
        input_energy_differentials_mv=tuple(float(value) for value in inputs["energy_differentials_mv"]),
        input_common_below_vdd_mv=float(inputs["common_below_vdd_mv"]),
        enable_period_ns=float(enable["period_ns"]),
        enable_duty_pct=float(enable["duty_pct"]),
        enable_driver=enable["driver"],
        load_output_ff=float(table["load"]["output_ff"]),
        aggressor_chain=tuple(aggressor["chain"]),
        aggressor_load_ff=float(aggressor["load_ff"]),
        aggressor_grid_ohm=float(aggressor["grid_ohm"]),
        kickback_bitline_ff=float(table["kickback"]["bitline_ff"]),
        corners=corners,
        limits=limits,
    )


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def summary(spec):
    """The spec as lines of a short table."""
    def values(numbers):
        return ", ".join(f"{number:g}" for number in numbers)

    rows = [
        ("cell",         f"{spec.cell} ({spec.kit})"),
        ("limits",       str(spec.limits_file)),
        ("supply",       f"{spec.supply_min_v:g} to {spec.supply_max_v:g} V"),
        ("temperature",  f"{spec.temperature_min_c:g} to {spec.temperature_max_c:g} C"),
        ("delay input",  f"{values(spec.input_delay_differentials_mv)} mV at vdd - vdiff/2"),
        ("energy input", f"{values(spec.input_energy_differentials_mv)} mV at vdd - vdiff/2"),
        ("other inputs", f"common mode vdd - {spec.input_common_below_vdd_mv:g} mV"),
        ("enable",       f"{spec.enable_period_ns:g} ns, {spec.enable_duty_pct:g} % duty, through {spec.enable_driver}"),
        ("output load",  f"{spec.load_output_ff:g} fF each"),
        ("aggressor",    f"{' > '.join(spec.aggressor_chain)} into {spec.aggressor_load_ff:g} fF"),
        ("supply grid",  f"{spec.aggressor_grid_ohm:g} ohm to each of vdd and vss"),
        ("kickback",     f"{spec.kickback_bitline_ff:g} fF floating bitline on each input"),
    ]
    lines = [f"{name:<14}{value}" for name, value in rows]
    lines += ["", f"{'corner':<10}{'process':<9}{'vdd V':>7}{'temp C':>8}"]
    for corner in spec.corners:
        lines.append(f"{corner['name']:<10}{corner['process']:<9}{corner['vdd']:>7.2f}{corner['temp']:>8g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="check a spec file against its limits file and print it")
    parser.add_argument("spec")
    arguments = parser.parse_args(argv)
    try:
        spec = load(arguments.spec)
    except SpecError as error:
        print(f"spec: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(spec)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
