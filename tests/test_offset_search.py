#----------------------------------------------------------------------
# test_offset_search.py   bracket and bisection of the offset bench
#----------------------------------------------------------------------

import re

import pytest

import decks

LIMIT_MV = 30


def search(tmp_path, lines):
    output = decks.run(tmp_path, "offset search under test", lines, decks.bench_body("offset"))
    found = re.findall(r"^offset_mv = (\S+)", output, re.M)
    assert len(found) == 1, output[-2000:]
    return float(found[0]), output


def standin(tmp_path, trip):
    return search(tmp_path, [f".include {decks.CASES / 'offset_standin.spice'}", f".param trip={trip}"])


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
    offset, _ = search(tmp_path, [*decks.kit_lines(), f".include {decks.CASES / 'strongarm_sa_unbalanced.spice'}"])
    print(f"half-width trip point {offset:.1f} mV")
    # Minp at half width discharges p slowly, so inp must sit well above inn.
    assert offset > 100
