#----------------------------------------------------------------------
# decks.py   benches run by ngspice outside sign-off, for tests
#----------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from zinlatch import runs, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"


def need(path):
    if not Path(path).exists():
        pytest.fail(f"{path} is missing: run 'make' first, with PDK_ROOT set")
    return Path(path)


def bench_body(name, vdd=1.8):
    """The netlisted bench without xschem's copy of the amplifier, so that a test can give its own."""
    try:
        return runs.bench_body(name, vdd)
    except runs.RunError as error:
        pytest.fail(f"{error}, with PDK_ROOT set")


def kit_lines(process="tt", temp=27):
    """The kit's models at a process corner and its standard cells, for the clock buffer."""
    need(LIBRARY / "libs.tech")
    return runs.model_lines({"process": process, "temp": temp})


def run(folder, title, lines, body):
    """Run one deck in its own folder, with the startup file of the tool's runs, and return what
    ngspice printed. A failed run fails the test."""
    try:
        return spice.run(folder, "\n".join([f"* {title}", *lines, body, ".end"]) + "\n")
    except spice.SpiceError as error:
        pytest.fail(str(error)[-2000:])
