#----------------------------------------------------------------------
# test_feasibility.py   seed-set statistics of the schematic runs
#----------------------------------------------------------------------

import math

import pytest

from zinlatch import feasibility


def test_statistics_against_a_hand_calculation():
    # mean 2, deviations -3 -1 +1 +3, sum of squares 20 over n - 1 = 3
    mean, sigma, bound = feasibility.statistics([-1.0, 1.0, 3.0, 5.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(math.sqrt(20 / 3))
    assert bound == pytest.approx(2.0 + 3 * math.sqrt(20 / 3))


def test_bound_takes_the_magnitude_of_a_negative_mean():
    _, sigma, bound = feasibility.statistics([-5.0, -3.0, 1.0, -1.0])
    assert bound == pytest.approx(2.0 + 3 * sigma)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [math.inf, 1.0]])
def test_too_few_or_broken_samples_fail(values):
    with pytest.raises(feasibility.FeasibilityError):
        feasibility.statistics(values)


def test_seed_sets_are_signoffs_and_the_fresh_set():
    assert list(feasibility.SEED_SETS["signoff"]) == list(range(1, 41))
    assert list(feasibility.SEED_SETS["fresh"]) == list(range(101, 141))


#----------------------------------------------------------------------
# Generated page
#----------------------------------------------------------------------

def report(split=None, factors=None):
    entry = {"decision": {"figures": {"delay_ps": 242.9, "energy_fj": 377.0}}, "nominal": {"history_mv": 0.0},
             "samples": {}}
    if split is not None:
        entry["split"] = split
    if factors is not None:
        entry["factors"] = factors
    return {"sizes": "sizes/x.toml", "wiring": "data/w.csv", "grid": None, "split_level_mv": 5.0, "load_ff": 20.0,
            "corners": {"ff_hot": entry}}


def test_page_lists_the_split_and_the_factors():
    page = feasibility.rst(report({"load_fj": 78.408, "total_fj": 374.6, "clkd_rise_ps": 96.7, "clkd_start_v": 0.0},
                                  {"factor_input": -1.0, "factor_latch_n": -0.628}), "t", "c")
    assert "   * - Load, 20 fF\n     - 78.4 fJ" in page
    assert "   * - clkd after the enable's rise\n     - 96.7 ps" in page
    assert "   * - clkd at the start of the run\n     - 0.00 V" in page
    assert "     - 1.000\n     - 0.628\n" in page


def test_page_says_where_a_run_failed_or_was_not_made():
    page = feasibility.rst(report({"error": "ngspice exited 1"}), "t", "c")
    assert "The probed run failed: ngspice exited 1" in page
    assert page.count("not run") >= 2
