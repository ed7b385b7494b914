#----------------------------------------------------------------------
# test_offset_search.py   trip points and history of the offset bench
#----------------------------------------------------------------------

import re

import pytest

import decks

LIMIT_MV = 30
HISTORY_MV = 1
SS_COLD = {"process": "ss", "temp": -40}


def search(tmp_path, lines, vdd=1.8):
    """offset_mv, history_mv and the printed text of one run of the offset bench."""
    output = decks.run(tmp_path, "offset search under test", lines, decks.bench_body("offset", vdd))
    found = {name: re.findall(rf"^{name} = (\S+)", output, re.M) for name in ("offset_mv", "history_mv")}
    assert all(len(values) == 1 for values in found.values()), output[-2000:]
    assert "error:" not in output, output[-2000:]
    return float(found["offset_mv"][0]), float(found["history_mv"][0]), output


def standin(tmp_path, trip, memory=None, shift=0):
    if memory is None:
        lines = [f".include {decks.CASES / 'offset_standin.spice'}", f".param shift={shift}"]
    else:
        lines = [f".include {decks.CASES / 'offset_memory_standin.spice'}", f".param memory={memory}"]
    return search(tmp_path, [*lines, f".param trip={trip}"])


def kit_case(tmp_path, netlist, process="tt", temp=27, vdd=1.8):
    return search(tmp_path, [*decks.kit_lines(process, temp), f".include {netlist}"], vdd)


#----------------------------------------------------------------------
# Trip point
#----------------------------------------------------------------------

@pytest.mark.parametrize("trip", [0.0123, -0.0631, 0.0641, 0.3, -0.7071, 1.5551, -1.599])
def test_search_finds_the_trip_point(tmp_path, trip):
    offset, history, _ = standin(tmp_path, trip)
    assert offset == pytest.approx(trip * 1e3, abs=0.1)
    assert history == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("trip", [1.62, -2.5])
def test_trip_beyond_the_widest_bracket_fails_the_row(tmp_path, trip):
    offset, _, output = standin(tmp_path, trip)
    assert abs(offset) > LIMIT_MV
    assert (offset > 0) == (trip > 0)
    assert "beyond the widest bracket" in output


def test_half_width_input_trips_beyond_the_first_bracket(tmp_path):
    offset, _, _ = kit_case(tmp_path, decks.CASES / "strongarm_sa_unbalanced.spice")
    print(f"half-width trip point {offset:.1f} mV")
    # Minp at half width discharges p slowly, so inp must sit well above inn.
    assert offset > 100


#----------------------------------------------------------------------
# History: trip point after +200 mV less the one after -200 mV, halved
#----------------------------------------------------------------------

@pytest.mark.parametrize("trip, memory", [(0.0123, 0.003), (0.0123, -0.003), (-0.02, 0.0012), (-0.02, -0.0008), (0.0, 0.0)])
def test_history_is_half_the_spread_of_both_trip_points(tmp_path, trip, memory):
    offset, history, _ = standin(tmp_path, trip, memory)
    assert offset == pytest.approx(trip * 1e3, abs=0.1)
    assert history == pytest.approx(memory * 1e3, abs=0.1)
    assert (abs(history) > HISTORY_MV) == (abs(memory) * 1e3 > HISTORY_MV)


@pytest.mark.parametrize("trip, shift, beyond", [(1.59, 0.02, "0.2"), (-1.61, 0.03, "-0.2")])
def test_trip_beyond_the_bracket_after_one_condition_fails_the_row(tmp_path, trip, shift, beyond):
    offset, history, output = standin(tmp_path, trip, shift=shift)
    assert abs(offset) == 1600 and (offset > 0) == (trip > 0)
    clamped = [max(-1.6, min(1.6, value)) for value in (trip + shift, trip)]
    assert history == pytest.approx((clamped[0] - clamped[1]) / 2 * 1e3, abs=0.1)
    assert f"after {beyond} V lies beyond the widest bracket" in output


def test_first_cut_holds_its_history_at_ss_cold(tmp_path):
    netlist = decks.need(decks.ROOT / "build" / "netlist" / "strongarm_sa.spice")
    _, history, _ = kit_case(tmp_path, netlist, vdd=1.62, **SS_COLD)
    print(f"first cut, ss_cold: history {history:.2f} mV")
    assert abs(history) <= HISTORY_MV


def test_weak_reset_without_pq_precharge_fails_the_history_goal(tmp_path):
    _, history, _ = kit_case(tmp_path, decks.CASES / "strongarm_sa_weak_reset.spice", vdd=1.62, **SS_COLD)
    print(f"weak lp/ln reset without p/q precharge, ss_cold: history {history:.2f} mV")
    assert abs(history) > HISTORY_MV
