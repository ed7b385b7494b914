#----------------------------------------------------------------------
# test_offset_search.py   trip points and history of the offset bench
#----------------------------------------------------------------------

import re

import pytest

import decks
from zinlatch import offset_study

LIMIT_MV = 30
HISTORY_MV = 1
SPAN_V = 0.0128
SS_COLD = {"process": "ss", "temp": -40}


def search(tmp_path, lines, vdd=1.8, body=None):
    """offset_mv, history_mv and the printed text of one run of the offset bench."""
    body = body or decks.bench_body("offset", vdd)
    output = decks.run(tmp_path, "offset search under test", lines, body)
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


def kit_case(tmp_path, netlist, process="tt", temp=27, vdd=1.8, body=None):
    return search(tmp_path, [*decks.kit_lines(process, temp), f".include {netlist}"], vdd, body)


def transients(output):
    found = re.findall(r"^transients = (\S+)", output, re.M)
    assert len(found) == 1, output[-2000:]
    assert int(float(found[0])) == output.count("No. of Data Rows")
    return int(float(found[0]))


#----------------------------------------------------------------------
# Trip point
#----------------------------------------------------------------------

@pytest.mark.parametrize("trip", [0.0123, -0.0631, 0.0641, 0.3, -0.7071, 1.5551, -1.599])
def test_search_finds_the_trip_point(tmp_path, trip):
    offset, history, _ = standin(tmp_path, trip)
    assert offset == pytest.approx(trip * 1e3, abs=0.1)
    assert history == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("trip", [0.01279, -0.01279, 0.01281, -0.01281, 0.000049, -0.000051])
def test_trip_point_within_half_the_resolution(tmp_path, trip):
    offset, _, _ = standin(tmp_path, trip)
    assert abs(offset - trip * 1e3) <= 0.05 + 1e-6


# counted by hand: the centre and the first bracket, 7 halvings of
# 12.8 mV, then the first trip point and 0.4 mV beside it, 2 halvings
def test_sample_inside_the_first_bracket_takes_13_transients(tmp_path):
    _, _, output = standin(tmp_path, 0.0123)
    assert transients(output) == 13


@pytest.mark.parametrize("trip", [0.0131, -0.0131, 0.0503, -0.0503])
def test_trip_beyond_the_first_bracket_on_either_side(tmp_path, trip):
    offset, history, output = standin(tmp_path, trip)
    assert abs(trip) > SPAN_V
    assert offset == pytest.approx(trip * 1e3, abs=0.05)
    assert history == pytest.approx(0, abs=0.05)
    # one more bracket step for each doubling, one more halving for each after the first
    doublings = 1 if abs(trip) < 2 * SPAN_V else 2
    assert transients(output) == 13 + doublings + (doublings - 1)


@pytest.mark.parametrize("trip", [1.2345, -1.2345])
def test_trip_in_the_widest_bracket(tmp_path, trip):
    offset, history, output = standin(tmp_path, trip)
    assert offset == pytest.approx(trip * 1e3, abs=0.05)
    assert history == pytest.approx(0, abs=0.05)
    assert "beyond the widest bracket" not in output
    # the centre, 12.8 mV doubled up to 819.2 mV and then the widest, 1.6 V
    assert transients(output) <= 9 + 13 + 4


def test_second_trip_point_3_mv_away_leaves_the_narrow_bracket(tmp_path):
    offset, history, output = standin(tmp_path, 0.0123, 0.003)
    assert offset == pytest.approx(12.3, abs=0.05)
    assert history == pytest.approx(3.0, abs=0.05)
    assert transients(output) > 13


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


#----------------------------------------------------------------------
# One conditioning period against two
#----------------------------------------------------------------------

# The case without p/q switches and with a weak lp/ln reset keeps the
# most memory, so its periodic state is the slowest to settle.
def test_one_conditioning_period_gives_the_trip_points_of_two_without_pq_switches(tmp_path):
    body = decks.bench_body("offset", 1.62)
    found = {}
    for periods in (1, 2):
        fine = offset_study.form(body, periods, fine=True)
        offset, history, output = kit_case(tmp_path / str(periods), decks.CASES / "strongarm_sa_weak_reset.spice",
                                           vdd=1.62, body=fine, **SS_COLD)
        assert f".param off_periods={periods}\n" in fine
        found[periods] = (offset + history, offset - history)
    print(f"weak reset without p/q, ss_cold: trip points {found[1]} mV after one period, {found[2]} after two")
    assert abs(found[1][0] - found[2][0]) <= 0.05 and abs(found[1][1] - found[2][1]) <= 0.05
