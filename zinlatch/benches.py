#----------------------------------------------------------------------
# benches.py   figures from the waveforms that the benches write
#----------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import conditions, spice

DECISION_COLUMNS = ("time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "i(vdut)", "i(vsense)")


class BenchError(Exception):
    """The waveforms can't be read, or don't hold what the figure needs."""


#----------------------------------------------------------------------
# Waveform files
#----------------------------------------------------------------------

def read_wrdata(path, columns):
    """The columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as arrays."""
    names, rows = spice.read_wrdata(path, BenchError)
    if tuple(names) != tuple(columns):
        raise BenchError(f"{path}: columns {' '.join(names)}, not {' '.join(columns)}")
    if len(rows) < 3:
        raise BenchError(f"{path}: {len(rows)} rows")
    data = np.array(rows).T
    if np.any(np.diff(data[0]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return dict(zip(columns, data))


def crossings(time, value, level):
    """[(time, +1 rising or -1 falling)] where value crosses level, interpolated linearly."""
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], with the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


#----------------------------------------------------------------------
# Decision bench
#----------------------------------------------------------------------

def decision(wave, vdd, level):
    """Delay, energy and the enable's energy of the third period of one run at the input level (V).

    The second period must hold the opposite input, so that the third decision undoes the second.
    """
    time, clk = wave["time"], wave["v(clk)"]
    half = vdd / 2
    edges = crossings(time, clk, half)
    rising = [moment for moment, sense in edges if sense > 0]
    if len(rising) < 3:
        raise BenchError(f"the enable rises {len(rising)} times, where three periods are needed")
    enable, period = rising[2], rising[2] - rising[1]
    falling = [moment for moment, sense in edges if sense < 0]
    releases = [next((moment for moment in falling if moment > rise), None) for rise in rising[1:3]]
    if None in releases:
        raise BenchError("the enable does not fall after its second or third rise")
    release = releases[1]

    # input of the second and third periods, at their enable edges
    signs = [np.sign(np.interp(rise, time, wave["v(inp)"] - wave["v(inn)"])) for rise in rising[1:3]]
    if signs[1] != np.sign(level):
        raise BenchError(f"the third period's input has the sign {signs[1]:+.0f}, not that of {level * 1e3:g} mV")
    if signs[0] == signs[1]:
        raise BenchError(f"the second period has the same sign as the third at {level * 1e3:g} mV")

    # decisions at the end of the second and third evaluations
    winner, loser = ("v(outp)", "v(outn)") if level > 0 else ("v(outn)", "v(outp)")
    final = {name: float(np.interp(release, time, wave[name])) for name in (winner, loser)}
    before = {name: float(np.interp(releases[0], time, wave[name])) for name in (winner, loser)}
    conditioned = before[loser] > half and before[winner] < half
    correct = final[winner] > half and final[loser] < half

    # last 50 % crossing of either output while enabled
    during = [moment for name in (winner, loser) for moment, _ in crossings(time, wave[name], half) if enable < moment < release]
    evaluating = (time >= enable) & (time <= release)
    loser_peak = float(np.max(wave[loser][evaluating]))

    # supply over one period, enable over its rising half
    start = enable - period / 4
    supply = -integral(time, wave["i(vdut)"], start, start + period)
    clock = integral(time, wave["i(vsense)"], start, start + period / 2)
    return {
        "correct": correct,
        "conditioned": conditioned,
        "delay": max(during) - enable if correct and conditioned and during else None,
        "energy": vdd * (supply + clock),
        "clock_energy": vdd * clock,
        "loser_peak": loser_peak,
    }


def chosen(level, levels):
    """True where level is one of levels, to a part in 1e9."""
    return any(math.isclose(level, other, rel_tol=1e-9) for other in levels)


def decision_files(folder, levels):
    """{level in V: path} of the decision bench's waveform files, which must hold every one of levels."""
    found = {}
    for path in sorted(Path(folder).glob("decision_*")):
        match = re.fullmatch(r"decision_([-+]?\d*\.?\d+(?:e[-+]?\d+)?)", path.name)
        if not match:
            raise BenchError(f"{path}: not a decision waveform name")
        found[float(match[1])] = path
    for level in levels:
        if not chosen(level, found):
            raise BenchError(f"{folder}: no waveform at {level * 1e3:g} mV")
    return found


def decision_report(folder, vdd, delay_levels, energy_levels):
    """The figures of the decision bench, as (name, value) lines in print order.

    delay_ps is the slowest decision over delay_levels, and energy_fj the largest over
    energy_levels (V, signed).
    """
    if not delay_levels or not energy_levels:
        raise BenchError("the decision bench needs at least one delay level and one energy level")
    results = {level: decision(read_wrdata(path, DECISION_COLUMNS), vdd, level)
               for level, path in decision_files(folder, [*delay_levels, *energy_levels]).items()}
    lines, notes = [], []
    for level, result in sorted(results.items()):
        tag = f"{'p' if level > 0 else 'n'}{abs(level) * 1e3:g}"
        lines.append((f"energy_{tag}_fj", result["energy"] * 1e15))
        lines.append((f"loser_peak_{tag}_mv", result["loser_peak"] * 1e3))
        if result["delay"] is not None:
            lines.append((f"delay_{tag}_ps", result["delay"] * 1e12))
        if not result["conditioned"]:
            notes.append(f"wrong or unfinished decision in the second period, before {level * 1e3:g} mV")
        if not result["correct"]:
            notes.append(f"wrong or unfinished decision at {level * 1e3:g} mV")

    delays = {level: result["delay"] for level, result in results.items() if chosen(level, delay_levels)}
    failed = sorted(level for level, delay in delays.items() if delay is None)
    if failed:
        notes.append(f"delay_ps is not printed, because the {failed[0] * 1e3:g} mV decision failed")
    else:
        lines.append(("delay_ps", max(delays.values()) * 1e12))
    worst = max((result for level, result in results.items() if chosen(level, energy_levels)), key=lambda result: result["energy"])
    lines += [("energy_fj", worst["energy"] * 1e15), ("clock_energy_fj", worst["clock_energy"] * 1e15)]
    return lines, notes


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="print the figures of a strongarm_sa bench from its waveforms")
    parser.add_argument("bench", choices=["decision"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None)
    parser.add_argument("--conditions", default="build/benches/conditions.spice",
                        help="the conditions include that the bench was built with, for its delay and energy levels")
    arguments = parser.parse_args(argv)
    if arguments.vdd is None:
        parser.error("give --vdd, or run under signoff, which sets SIGNOFF_VDD")
    try:
        delay, energy = conditions.decision_levels(arguments.conditions)
        lines, notes = decision_report(arguments.dir, arguments.vdd, delay, energy)
    except (BenchError, conditions.ConditionsError) as error:
        print(f"decision bench: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
