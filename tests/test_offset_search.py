#----------------------------------------------------------------------
# test_offset_search.py   bracket and bisection of the offset bench
#----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "offset.spice"
CASES = ROOT / "tests" / "cases"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
LIMIT_MV = 30


def bench_body():
    """The netlisted offset bench without xschem's copy of the amplifier."""
    if not DECK.is_file():
        pytest.fail(f"{DECK} is missing: run 'make benches' first")
    text = DECK.read_text()
    return re.sub(r"(?ms)^\.subckt strongarm_sa\b.*?^\.ends\b[^\n]*\n", "", text).replace("\n.end\n", "\n")


def search(tmp_path, lines):
    deck = tmp_path / "offset.sp"
    deck.write_text("* offset search under test\n" + "\n".join(lines) + "\n" + bench_body() + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"HOME": str(tmp_path)}, timeout=600)
    found = re.findall(r"^offset_mv = (\S+)", done.stdout, re.M)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:]
    return float(found[0]), done.stdout


def standin(tmp_path, trip):
    return search(tmp_path, [f".include {CASES / 'offset_standin.spice'}", f".param trip={trip}"])


@pytest.mark.parametrize("trip", [0.0123, -0.0631, 0.0641, 0.3, -0.7071, 1.5551, -1.599])
def test_search_finds_the_trip_point(tmp_path, trip):
    offset, _ = standin(tmp_path, trip)
    assert offset == pytest.approx(trip * 1e3, abs=0.1)


@pytest.mark.parametrize("trip", [1.62, -2.5])
def test_trip_beyond_the_widest_bracket_fails_the_row(tmp_path, trip):
    offset, output = standin(tmp_path, trip)
    assert abs(offset) > LIMIT_MV
    assert (offset > 0) == (trip > 0)
    assert "beyond the widest bracket" in output


def test_half_width_input_trips_beyond_the_first_bracket(tmp_path):
    if not (LIBRARY / "libs.tech").is_dir():
        pytest.fail(f"no process kit at {LIBRARY}")
    offset, _ = search(tmp_path, [
        f".lib {LIBRARY}/libs.tech/combined/sky130.lib.spice tt",
        f".include {LIBRARY}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {CASES / 'strongarm_sa_unbalanced.spice'}",
        ".temp 27",
    ])
    # Minp at half width discharges p slowly, so inp must sit well above inn.
    print(f"half-width trip point {offset:.1f} mV")
    assert offset > 100
