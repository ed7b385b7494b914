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
