#----------------------------------------------------------------------
# test_mismatch.py   pair mismatch readings, fit and data file
#----------------------------------------------------------------------

import csv
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from zinlatch import mismatch, spice
from zinlatch.mismatch import MismatchError

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "data" / "mismatch_sky130.csv"

NFET, PFET = "nfet_01v8", "pfet_01v8"
SIGNS = {NFET: +1, PFET: -1}
GATE = np.linspace(0.0, 1.8, 1801)

# seeds of the runs here, apart from the fit's and the second count's
SEED = 7001
OTHER_SEED = 7002


def approx(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


#----------------------------------------------------------------------
# Synthetic wrdata files
#----------------------------------------------------------------------

JOIN_V = 0.1        # exponential to square law, above the threshold
STRONG_SLOPE = 0.04


def smoothstep(x, start, stop):
    t = np.clip((x - start) / (stop - start), 0.0, 1.0)
    return t * t * (3 - 2 * t)


def drain_current(gate, threshold, beta, slope, width=1.0, length=0.3):
    """Exactly 100 nA x W/L at the threshold with the device's own subthreshold slope, and beta
    times a fixed square law from 0.25 V above it."""
    target = 100e-9 * width / length
    x = gate - threshold
    weak = np.exp(np.minimum(x, 0.3) / slope)
    strong = np.where(x <= JOIN_V, np.exp(np.minimum(x, JOIN_V) / STRONG_SLOPE),
                      math.exp(JOIN_V / STRONG_SLOPE) * (1 + (x - JOIN_V) / (2 * STRONG_SLOPE)) ** 2)
    blend = smoothstep(x, 0.02, 0.25)
    return target * ((1 - blend) * weak + blend * beta * strong)


def wrdata(path, gate, currents, sign=+1, names=None):
    """A file laid out as the deck's wrdata writes it, with the pfet's voltages and currents negative."""
    names = names or ["v-sweep", "v(g)", *(f"i(vm{index})" for index in range(len(currents)))]
    columns = np.column_stack([sign * gate, sign * gate, *(sign * np.asarray(item) for item in currents)])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in columns]
    path.write_text("\n".join(lines) + "\n")
    return path


def devices_file(path, devices, sign=+1, gate=GATE):
    """A wrdata file of devices given as (threshold, beta, subthreshold slope)."""
    return wrdata(path, gate, [drain_current(gate, *device) for device in devices], sign)


#----------------------------------------------------------------------
# Threshold and beta reading
#----------------------------------------------------------------------

# Pairs of unequal subthreshold slope read a threshold difference that
# depends on the current level, so a wrong 100 nA x W/L shows up here.

# first device, second device: threshold (V), beta, subthreshold slope (V)
NFET_PAIRS = [
    ((0.4512, 1.00, 0.040), (0.4381, 1.00, 0.040)),
    ((0.4381, 1.00, 0.040), (0.4512, 1.00, 0.040)),
    ((0.4423, 0.97, 0.036), (0.4567, 1.03, 0.044)),
    ((0.4567, 1.03, 0.044), (0.4423, 0.97, 0.036)),
    ((0.4700, 1.05, 0.044), (0.4650, 0.99, 0.036)),
]
PFET_PAIRS = [tuple((threshold + 0.41, beta, slope) for threshold, beta, slope in pair) for pair in NFET_PAIRS]


@pytest.mark.parametrize("device, pairs", [(NFET, NFET_PAIRS), (PFET, PFET_PAIRS)])
def test_extract_recovers_known_shifts(tmp_path, device, pairs):
    devices = [item for pair in pairs for item in pair]
    for item in devices:
        assert np.all(np.diff(drain_current(GATE, *item)) > 0), item
    path = devices_file(tmp_path / "pairs.dat", devices, SIGNS[device])
    if device == PFET:
        assert "-1.80000000e+00" in path.read_text().splitlines()[-1]

    result = mismatch.extract(path, device, 1.0, 0.3, 42, pairs=len(pairs))

    expected_vt = [first[0] - second[0] for first, second in pairs]
    expected_beta = [2 * (first[1] - second[1]) / (first[1] + second[1]) for first, second in pairs]
    assert (result.device, result.width, result.length, result.seed) == (device, 1.0, 0.3, 42)
    assert result.delta_vt == pytest.approx(expected_vt, abs=0.1e-3)
    assert result.delta_beta == pytest.approx(expected_beta, abs=1e-3)
    assert np.sign(result.delta_vt).tolist() == [1, -1, -1, 1, 1]
    assert np.sign(result.delta_beta[2:]).tolist() == [-1, 1, 1]


#----------------------------------------------------------------------
# Refused wrdata files
#----------------------------------------------------------------------

TWO_PAIRS = [(0.45, 1.0, 0.04), (0.46, 1.0, 0.04), (0.44, 1.0, 0.04), (0.47, 1.0, 0.04)]


def extract_two_pairs(path, pairs=2):
    return mismatch.extract(path, NFET, 1.0, 0.3, 1, pairs=pairs)


def refused(path, words, pairs=2):
    with pytest.raises(MismatchError, match=re.escape(str(path)) + ".*" + words):
        extract_two_pairs(path, pairs)


def test_extract_reads_the_base_file(tmp_path):
    result = extract_two_pairs(devices_file(tmp_path / "pairs.dat", TWO_PAIRS))
    assert result.delta_vt == pytest.approx([-0.01, -0.03], abs=0.1e-3)


def test_extract_refuses_missing_file(tmp_path):
    refused(tmp_path / "pairs.dat", "no such file")


def test_extract_refuses_empty_file(tmp_path):
    path = tmp_path / "pairs.dat"
    path.write_text("")
    refused(path, "empty")


def test_extract_refuses_garbled_row(tmp_path):
    path = devices_file(tmp_path / "pairs.dat", TWO_PAIRS)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(path, "not a row of numbers")


def test_extract_refuses_other_columns(tmp_path):
    path = devices_file(tmp_path / "pairs.dat", TWO_PAIRS)
    refused(path, "6 drain currents", pairs=3)

    currents = [drain_current(GATE, *item) for item in TWO_PAIRS]
    names = ["v-sweep", "v(d)", "i(vm0)", "i(vm1)", "i(vm2)", "i(vm3)"]
    refused(wrdata(tmp_path / "renamed.dat", GATE, currents, names=names), "not the gate and 4 drain currents")


def test_extract_refuses_sweep_short_of_top(tmp_path):
    path = devices_file(tmp_path / "pairs.dat", TWO_PAIRS, gate=GATE[:-1])
    refused(path, "does not run from 0 to 1.8 V")


def test_extract_refuses_sweep_that_starts_above_zero(tmp_path):
    path = devices_file(tmp_path / "pairs.dat", TWO_PAIRS, gate=GATE[200:])
    refused(path, "does not run from 0")


def test_extract_refuses_device_without_threshold_current(tmp_path):
    devices = [*TWO_PAIRS[:3], (2.5, 1.0, 0.04)]
    refused(devices_file(tmp_path / "pairs.dat", devices), "device 3 does not cross 3.33e-07 A once")


def test_extract_refuses_current_that_falls_back(tmp_path):
    currents = [drain_current(GATE, *item) for item in TWO_PAIRS]
    currents[1][470:480] = 1e-9
    refused(wrdata(tmp_path / "pairs.dat", GATE, currents), "device 1 does not cross")


def test_extract_refuses_no_current_at_top(tmp_path):
    currents = [drain_current(GATE, *item) for item in TWO_PAIRS]
    currents[2][-1] = 0.0
    refused(wrdata(tmp_path / "pairs.dat", GATE, currents), "no current at the top")


def test_extract_refuses_zero_current_below_crossing(tmp_path):
    currents = [drain_current(GATE, *item) for item in TWO_PAIRS]
    currents[0][GATE < 0.4505] = 0.0
    refused(wrdata(tmp_path / "pairs.dat", GATE, currents), "device 0")


def test_threshold_near_top_of_sweep(tmp_path):
    inside = [*TWO_PAIRS[:3], (1.199, 1.0, 0.04)]
    assert extract_two_pairs(devices_file(tmp_path / "inside.dat", inside)).delta_vt[1] == pytest.approx(
        0.44 - 1.199, abs=0.1e-3)

    outside = [*TWO_PAIRS[:3], (1.201, 1.0, 0.04)]
    refused(devices_file(tmp_path / "outside.dat", outside), "within 0.6 V of the top")


#----------------------------------------------------------------------
# Fit
#----------------------------------------------------------------------

# coefficients of a four-term law for the synthetic counts: A (mV um), B, C (um), D (um^2)
LAW = (4.7, 0.23, 0.065, 0.053)
FLAT = (7.0, 0.0, 0.0, 0.0)

# relative errors put on the sixteen points
ERRORS = [0.03, -0.05, 0.08, -0.02, 0.01, -0.06, 0.04, 0.0, -0.03, 0.05, -0.01, 0.02, -0.04, 0.06, -0.07, 0.03]


def counted(width, length, sigma_vt_mv, sigma_beta_pct, device=NFET, pairs=3):
    """A count whose spreads are exactly the ones given."""
    if pairs == 1:
        return mismatch.Count(device, width, length, 0, np.array([sigma_vt_mv * 1e-3]), np.array([sigma_beta_pct / 100]))
    return mismatch.Count(device, width, length, 0, sigma_vt_mv * 1e-3 * np.array([-1.0, 1.0, 0.0]),
                          sigma_beta_pct / 100 * np.array([0.0, 1.0, -1.0]))


def on_law(vt, a_beta, points=mismatch.POINTS, device=NFET, errors=None, high_beta=None):
    counts = []
    for index, (width, length) in enumerate(points):
        error = errors[index] if errors else 0.0
        scale = 1.2 if index == high_beta else 1.0
        counts.append(counted(width, length, (1 + error) * mismatch.vt_law(vt, width, length),
                              scale * a_beta / math.sqrt(width * length), device))
    return counts


def law_fit(vt, device=NFET):
    return mismatch.Fit(device, *vt, 0.1, 0.05, 16, 3200, (0.42, 4.0), (0.15, 1.0))


def sum_of_squares(vt, counts):
    return sum((mismatch.vt_law(vt, item.width, item.length) / item.sigma_vt_mv - 1) ** 2 for item in counts)


def test_count_spreads():
    item = counted(1.0, 0.3, 12.5, 0.8)
    assert item.sigma_vt_mv == approx(12.5, rel=1e-12)
    assert item.sigma_beta_pct == approx(0.8, rel=1e-12)
    assert len(item.delta_vt) == 3


# At 0.42 x 0.15 um: 4.7 / sqrt(0.063) = 18.7252 mV, and the factors are
# 1 + 0.23/0.42 = 1.54762, 1 + 0.065/0.15 = 1.43333, 1 + 0.053/0.063 = 1.84127,
# which give 76.4815 mV. At 4 x 1 um: 2.35 x 1.0575 x 1.065 x 1.01325 = 2.68173 mV.
def test_law_by_hand():
    fit = law_fit(LAW)
    assert fit.sigma_vt_mv(0.42, 0.15) == approx(76.4815, rel=1e-5)
    assert fit.sigma_vt_mv(4.0, 1.0) == approx(2.68173, rel=1e-5)
    assert fit.sigma_vt_mv(0.42, 0.15) == approx(18.7252 * 1.54762 * 1.43333 * 1.84127, rel=1e-4)


def test_device_pair_averages_its_fingers():
    fit = law_fit(LAW)
    assert fit.device_pair_sigma_mv(0.84, 0.15, 2) == approx(76.4815 / math.sqrt(2), rel=1e-5)
    assert fit.device_pair_sigma_mv(1.5, 0.3, 2) == approx(fit.sigma_vt_mv(0.75, 0.3) / math.sqrt(2), rel=1e-12)
    assert fit.device_pair_sigma_mv(3.0, 0.3, 4) == approx(fit.sigma_vt_mv(0.75, 0.3) / 2, rel=1e-12)
    assert fit.device_pair_sigma_mv(3.0, 0.3, 1) == approx(fit.sigma_vt_mv(3.0, 0.3), rel=1e-12)

    # four 0.75 um fingers match worse than one 3 um finger of the same area
    assert fit.device_pair_sigma_mv(3.0, 0.3, 4) > fit.device_pair_sigma_mv(3.0, 0.3, 1)


def test_finger_at_the_edges_of_the_range():
    fit = law_fit(LAW)
    for width, length in ((0.42, 0.15), (4.0, 1.0), (1.26 / 3, 0.15)):
        assert fit.sigma_vt_mv(width, length) > 0
    assert fit.device_pair_sigma_mv(1.26, 0.3, 3) > 0

    with pytest.raises(MismatchError, match="W = 0.4199 um is outside the fit's 0.42 to 4 um"):
        fit.sigma_vt_mv(0.4199, 0.3)
    with pytest.raises(MismatchError, match="W = 0.4199 um is outside"):
        fit.device_pair_sigma_mv(0.8398, 0.3, 2)
    with pytest.raises(MismatchError, match="W = 4.001 um is outside"):
        fit.sigma_vt_mv(4.001, 0.3)
    with pytest.raises(MismatchError, match="L = 0.1499 um is outside the fit's 0.15 to 1 um"):
        fit.sigma_vt_mv(1.0, 0.1499)
    with pytest.raises(MismatchError, match="L = 1.001 um is outside"):
        fit.device_pair_sigma_mv(1.0, 1.001, 1)
    with pytest.raises(MismatchError, match="L = 0.1499 um"):
        fit.band_vt_mv(1.0, 0.1499)


@pytest.mark.parametrize("fingers", [0, 1.5, True, -2])
def test_device_pair_refuses_fingers(fingers):
    with pytest.raises(MismatchError, match="nf must be a whole number"):
        law_fit(LAW).device_pair_sigma_mv(3.0, 0.3, fingers)


# Relative-error least squares of y = A x on (1, 1) and (1, 2): minimising
# (1 - A)^2 + ((2 - A)/2)^2 gives A = 1.2, where ordinary least squares gives 1.5.
def test_through_origin_by_hand():
    a, residual = mismatch.through_origin([1.0, 2.0, 4.0], [3.0, 6.0, 12.0])
    assert a == approx(3.0, rel=1e-12)
    assert residual == pytest.approx([0, 0, 0], abs=1e-12)

    a, residual = mismatch.through_origin([1.0, 1.0], [1.0, 2.0])
    assert a == approx(1.2, rel=1e-12)
    assert residual == pytest.approx([1 / 1.2 - 1, 2 / 1.2 - 1], abs=1e-12)
    assert mismatch.through_origin([1.0, 1.0], [2.0, 1.0])[0] == approx(1.2, rel=1e-12)


def test_through_origin_refuses():
    with pytest.raises(MismatchError, match="two or more"):
        mismatch.through_origin([1.0], [2.0])
    with pytest.raises(MismatchError, match="positive sigma"):
        mismatch.through_origin([1.0, 2.0], [2.0, 0.0])
    with pytest.raises(MismatchError, match="positive sigma"):
        mismatch.through_origin([1.0, 2.0], [2.0, -4.0])


@pytest.mark.parametrize("vt", [LAW, FLAT])
def test_fit_of_points_on_the_law(vt):
    result, residual_vt, residual_beta = mismatch.fit(on_law(vt, 0.2))
    assert result.vt == pytest.approx(vt, rel=1e-8, abs=1e-9)
    assert result.a_beta == approx(0.2, rel=1e-12)
    assert result.residual_sd == pytest.approx(0, abs=1e-9)
    assert residual_vt == pytest.approx([0] * 16, abs=1e-9)
    assert residual_beta == pytest.approx([0] * 16, abs=1e-12)
    assert (result.device, result.points, result.pairs) == (NFET, 16, 48)
    assert (result.widths, result.lengths) == ((0.42, 4.0), (0.15, 1.0))
    assert result.sigma_beta_pct(4.0, 1.0) == approx(0.1, rel=1e-12)


# Second calculation of the fit: at the least-squares coefficients no step
# of one coefficient lowers the sum of squared relative errors, and the
# residuals are the measured sigma over the law, less one.
def test_fit_is_a_least_squares_minimum():
    counts = on_law(LAW, 0.2, errors=ERRORS)
    result, residual_vt, _ = mismatch.fit(counts)
    best = sum_of_squares(result.vt, counts)
    for index in range(4):
        for step in (-1e-4, 1e-4):
            moved = list(result.vt)
            moved[index] += step * max(abs(moved[index]), 0.01)
            assert sum_of_squares(moved, counts) > best, (index, step)
    for item, residual in zip(counts, residual_vt):
        assert residual == approx(item.sigma_vt_mv / mismatch.vt_law(result.vt, item.width, item.length) - 1,
                                  rel=1e-12)
    assert result.residual_sd == approx(math.sqrt(np.sum(residual_vt ** 2) / 12), rel=1e-12)
    assert result.vt != pytest.approx(LAW, rel=1e-3)


# With seven points on A/sqrt(WL) and one 20 % high, x/y is 1/A seven times
# and 1/(1.2 A) once, so A_fit = A (7 + 1/1.2)/(7 + 1/1.44) = 282/277 A. The
# seven points then sit 5/282 low and the high one 1.2 x 277/282 - 1 = 42/235 high.
def test_beta_fit_with_one_point_high_by_hand():
    result, residual_vt, residual_beta = mismatch.fit(on_law(LAW, 0.2, mismatch.POINTS[:8], high_beta=2))
    assert result.a_beta == approx(0.2 * 282 / 277, rel=1e-12)
    assert residual_beta == pytest.approx([-5 / 282, -5 / 282, 42 / 235, *[-5 / 282] * 5], abs=1e-12)
    assert result.vt == pytest.approx(LAW, rel=1e-6)


def test_fit_is_the_same_in_reverse_order():
    counts = on_law(LAW, 0.2, errors=ERRORS)
    forward, forward_vt, forward_beta = mismatch.fit(counts)
    backward, backward_vt, backward_beta = mismatch.fit(counts[::-1])
    assert backward.vt == pytest.approx(forward.vt, rel=1e-7)
    assert backward.a_beta == approx(forward.a_beta, rel=1e-12)
    assert backward.residual_sd == approx(forward.residual_sd, rel=1e-7)
    assert (backward.widths, backward.lengths) == (forward.widths, forward.lengths)
    assert backward_vt[::-1] == pytest.approx(forward_vt, abs=1e-8)
    assert backward_beta[::-1] == pytest.approx(forward_beta, abs=1e-12)


def test_fit_refuses_too_few_repeated_or_mixed():
    assert mismatch.fit(on_law(LAW, 0.2, mismatch.POINTS[:8]))[0].points == 8
    with pytest.raises(MismatchError, match="8 or more distinct"):
        mismatch.fit(on_law(LAW, 0.2, mismatch.POINTS[:7]))

    repeated = on_law(LAW, 0.2, mismatch.POINTS[:8]) + on_law(LAW, 0.2, mismatch.POINTS[:1])
    with pytest.raises(MismatchError, match="8 of 9 counts"):
        mismatch.fit(repeated)

    mixed = on_law(LAW, 0.2, mismatch.POINTS[:8]) + on_law(LAW, 0.1, mismatch.POINTS[8:], device=PFET)
    with pytest.raises(MismatchError, match="one device"):
        mismatch.fit(mixed)


def test_fit_refuses_points_of_one_length():
    points = [(width, 0.3) for width in (0.42, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)]
    with pytest.raises(MismatchError, match="do not fix the 4 coefficients"):
        mismatch.fit(on_law(LAW, 0.2, points))


def test_fit_refuses_a_law_that_rises_with_width():
    with pytest.raises(MismatchError, match="fit of nfet_01v8: sigma.*does not fall with W and with L"):
        mismatch.fit(on_law((4.7, -0.2, 0.0, 0.0), 0.2))


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_fit_refuses_count_of_one_pair():
    counts = on_law(LAW, 0.2, mismatch.POINTS[:8])
    counts[3] = counted(*mismatch.POINTS[3], 10.0, 0.3, pairs=1)
    with pytest.raises(MismatchError):
        mismatch.fit(counts)


# sigma A/sqrt(WL) (1 + B/W) falls with W only while B > -W/3, and likewise
# C > -L/3 and D > -WL/3, so at 0.42 x 0.15 um the limits are -0.14 um,
# -0.05 um and -0.021 um^2.
@pytest.mark.parametrize("inside, outside", [
    ((4.7, -0.139, 0, 0), (4.7, -0.141, 0, 0)),
    ((4.7, 0, -0.0499, 0), (4.7, 0, -0.0501, 0)),
    ((4.7, 0, 0, -0.0209), (4.7, 0, 0, -0.0211)),
])
def test_check_law_just_past_each_slope_limit(inside, outside):
    mismatch.check_vt_law(inside, (0.42, 4.0), (0.15, 1.0), "case")
    with pytest.raises(MismatchError, match="case: sigma.*does not fall"):
        mismatch.check_vt_law(outside, (0.42, 4.0), (0.15, 1.0), "case")


@pytest.mark.parametrize("vt", [(0.0, 0, 0, 0), (-4.7, 0, 0, 0), (4.7, -0.43, 0, 0), (4.7, 0, 0, -0.064),
                                (math.nan, 0, 0, 0)])
def test_check_law_refuses_sigma_that_is_not_positive(vt):
    with pytest.raises(MismatchError, match="case: sigma.*is not positive over W 0.42 to 4 um"):
        mismatch.check_vt_law(vt, (0.42, 4.0), (0.15, 1.0), "case")


#----------------------------------------------------------------------
# Prediction band
#----------------------------------------------------------------------

def test_band_by_hand():
    fit = mismatch.Fit(NFET, 7.5, 0, 0, 0, a_beta=0.1, residual_sd=0.05, points=16, pairs=3200,
                       widths=(0.42, 4.0), lengths=(0.15, 1.0))
    t = stats.t.ppf(0.975, 12)
    assert t == pytest.approx(2.179, abs=0.001)
    centre = 7.5 / math.sqrt(0.75 * 0.3)
    spread = t * 0.05 * math.sqrt(1 + 4 / 16)
    assert centre == approx(15.8114, rel=1e-5)
    assert spread == approx(0.121799, rel=1e-4)
    low, high = fit.band_vt_mv(0.75, 0.3)
    assert low == approx(centre * (1 - spread), rel=1e-12)
    assert high == approx(centre * (1 + spread), rel=1e-12)
    assert (low, high) == (approx(13.8856, rel=1e-4), approx(17.7372, rel=1e-4))

    wider = fit.band_vt_mv(0.75, 0.3, level=0.99)
    assert wider[1] == approx(centre * (1 + stats.t.ppf(0.995, 12) * 0.05 * math.sqrt(1.25)), rel=1e-12)


def test_band_lower_end_stops_at_zero():
    t = stats.t.ppf(0.975, 12)
    edge = 1 / (t * math.sqrt(1 + 4 / 16))

    def band(residual_sd):
        fit = mismatch.Fit(NFET, 7.5, 0, 0, 0, 0.1, residual_sd, 16, 3200, (0.42, 4.0), (0.15, 1.0))
        return fit.band_vt_mv(1.0, 1.0)

    low, high = band(1.01 * edge)
    assert low == 0.0
    assert high == approx(7.5 * 2.01, rel=1e-12)

    low, high = band(0.99 * edge)
    assert low == approx(7.5 * 0.01, rel=1e-9)

    assert band(0.6)[0] == 0.0
    assert band(5.0)[0] == 0.0


#----------------------------------------------------------------------
# Data file
#----------------------------------------------------------------------

PFET_FIT = "fit,pfet_01v8,,,3200,,,,3.2,,,,,8.15504,0.029240,-0.006867,-0.009325,0.0562\n"


def edited(tmp_path, old, new):
    path = tmp_path / "mismatch.csv"
    text = DATA.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))
    return path


def read_refused(path, words):
    with pytest.raises(MismatchError, match=re.escape(str(path)) + ".*" + words):
        mismatch.read(path)


def test_write_then_read(tmp_path):
    results = []
    for device, vt, a_beta in ((NFET, LAW, 0.2), (PFET, (8.2, 0.03, -0.007, -0.009), 0.1)):
        counts = on_law(vt, a_beta, device=device, errors=ERRORS)
        results.append((*mismatch.fit(counts), counts))
    path = tmp_path / "mismatch_round.csv"
    mismatch.write(path, results)

    fits = mismatch.read(path)
    assert set(fits) == {NFET, PFET}
    for result, *_ in results:
        back = fits[result.device]
        assert back.vt == pytest.approx(result.vt, abs=5e-6)
        assert back.a_beta == pytest.approx(result.a_beta, abs=5e-5)
        assert back.residual_sd == pytest.approx(result.residual_sd, abs=5e-4)
        assert (back.points, back.pairs) == (16, 48)
        assert (back.widths, back.lengths) == ((0.42, 4.0), (0.15, 1.0))
        assert back.band_vt_mv(0.75, 0.3) == pytest.approx(result.band_vt_mv(0.75, 0.3), rel=2e-2)
        assert back.sigma_vt_mv(0.75, 0.3) == pytest.approx(result.sigma_vt_mv(0.75, 0.3), rel=1e-5)


def test_read_refuses_missing_file(tmp_path):
    read_refused(tmp_path / "none.csv", "no such file")


def test_read_refuses_empty_file(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text("")
    read_refused(path, "the header is not")


def test_read_refuses_wrong_header(tmp_path):
    read_refused(edited(tmp_path, ",a_beta_pct_um\n", ",a_beta_pct\n"), "the header is not")


def test_read_refuses_wrong_field_count(tmp_path):
    read_refused(edited(tmp_path, "238.7,-1.000,,,,,\n", "238.7,-1.000,,,,\n"), r":\d+: row has 17 fields, not 18")


@pytest.mark.parametrize("key, old", [("a_vt_mv_um", "8.15504"), ("b_vt_um", "0.029240"), ("c_vt_um", "-0.006867"),
                                      ("d_vt_um2", "-0.009325"), ("a_beta_pct_um", "0.0562")])
def test_read_refuses_missing_coefficient(tmp_path, key, old):
    missing = PFET_FIT.replace(f",{old}", ",", 1)
    read_refused(edited(tmp_path, PFET_FIT, missing), rf":\d+: {key} '' is not a number")


def test_read_refuses_coefficient_that_is_not_a_number(tmp_path):
    read_refused(edited(tmp_path, ",8.15504,", ",8.15x04,"), r":\d+: a_vt_mv_um '8.15x04' is not a number")
    read_refused(edited(tmp_path, ",8.15504,", ",nan,"), r":\d+: a_vt_mv_um 'nan' is not finite")


def test_read_refuses_point_field_that_is_not_a_number(tmp_path):
    read_refused(edited(tmp_path, ",77.6557,", ",77.6x57,"), "sigma_dvt_mv '77.6x57' is not a number")
    read_refused(edited(tmp_path, "point,pfet_01v8,4,1,200,", "point,pfet_01v8,4,1,2x0,"), "pairs '2x0' is not a whole")


def test_read_refuses_unknown_kind_or_device(tmp_path):
    read_refused(edited(tmp_path, "point,nfet_01v8,0.42,0.15,", "spot,nfet_01v8,0.42,0.15,"), "unknown kind 'spot'")
    read_refused(edited(tmp_path, "point,nfet_01v8,0.42,0.15,", "point,nokit_nfet,0.42,0.15,"),
                 "unknown device 'nokit_nfet'")


def test_read_refuses_device_without_fit(tmp_path):
    read_refused(edited(tmp_path, PFET_FIT, ""), "no fit of pfet_01v8")


def test_read_refuses_fit_of_seven_points(tmp_path):
    lines = DATA.read_text().splitlines(keepends=True)
    pfet_points = [line for line in lines if line.startswith("point,pfet_01v8,")]
    assert len(pfet_points) == 16

    eight = tmp_path / "eight.csv"
    kept = [line.replace(",3200,", ",1600,") if line == PFET_FIT else line
            for line in lines if line not in pfet_points[:8]]
    eight.write_text("".join(kept))
    fit = mismatch.read(eight)[PFET]
    assert (fit.points, fit.pairs, fit.widths) == (8, 1600, (1.5, 4.0))

    seven = tmp_path / "seven.csv"
    seven.write_text("".join(line for line in kept if line != pfet_points[8]))
    read_refused(seven, "the fit of pfet_01v8 has 7 points, not 8 or more")


def test_read_refuses_pairs_that_are_not_the_points(tmp_path):
    read_refused(edited(tmp_path, PFET_FIT, PFET_FIT.replace(",3200,", ",3000,")), "counts 3000 pairs, its points 3200")


def test_read_refuses_coefficients_that_are_not_the_points(tmp_path):
    read_refused(edited(tmp_path, ",8.15504,", ",8.16504,"), r":\d+: fit_dvt_mv 28.2527 is not the coefficients'")


def test_read_refuses_law_that_rises(tmp_path):
    read_refused(edited(tmp_path, ",0.029240,", ",-0.200000,"), "the fit of pfet_01v8: sigma.*does not fall")


@pytest.mark.parametrize("a_beta", ["-0.0562", "nan"])
def test_read_refuses_bad_beta_coefficient(tmp_path, a_beta):
    read_refused(edited(tmp_path, ",0.0562\n", f",{a_beta}\n"), "pfet_01v8|a_beta_pct_um")


def test_read_refuses_second_fit_of_one_device(tmp_path):
    read_refused(edited(tmp_path, PFET_FIT, PFET_FIT + PFET_FIT.replace("8.15504", "9.99999")), "second fit of pfet_01v8")


#----------------------------------------------------------------------
# Runs on the kit
#----------------------------------------------------------------------

@pytest.fixture(scope="module")
def nfet_count(tmp_path_factory):
    return mismatch.count(NFET, 1.0, 0.3, SEED, tmp_path_factory.mktemp("nfet_count"), pairs=10)


def test_count_repeats_with_its_seed(nfet_count, tmp_path):
    again = mismatch.count(NFET, 1.0, 0.3, SEED, tmp_path / "again", pairs=10)
    other = mismatch.count(NFET, 1.0, 0.3, OTHER_SEED, tmp_path / "other", pairs=10)
    assert len(nfet_count.delta_vt) == 10
    assert np.array_equal(again.delta_vt, nfet_count.delta_vt)
    assert np.array_equal(again.delta_beta, nfet_count.delta_beta)
    assert np.all(np.abs(other.delta_vt - nfet_count.delta_vt) > 1e-6)
    assert 2 < nfet_count.sigma_vt_mv < 50


def test_count_refuses_unknown_kit(tmp_path):
    with pytest.raises(spice.SpiceError, match="kit 'nokit'"):
        mismatch.count(NFET, 1.0, 0.3, SEED, tmp_path / "nokit", kit="nokit", pairs=10)


def test_count_refuses_unknown_device(tmp_path):
    with pytest.raises(MismatchError, match="no device 'nokit_nfet'"):
        mismatch.count("nokit_nfet", 1.0, 0.3, SEED, tmp_path / "nodevice", pairs=10)
    assert not (tmp_path / "nodevice").exists()


def model_thresholds(device, width, length, seed, pairs, folder):
    """The model's own vth of every device of the count's deck, at the same seed and instance order."""
    subcircuit, sign = mismatch.DEVICES[device]
    text = mismatch.deck(device, width, length, seed, spice.kit_library("sky130A"), pairs)
    assert "\nvg g 0 0\n" in text and text.count(".control") == 1
    head = text.split(".control")[0].replace("\nvg g 0 0\n", f"\nvg g 0 {sign * 0.5}\n")
    names = [f"@m.x{index}.m{subcircuit}[vth]" for index in range(2 * pairs)]
    printed = spice.run(folder, head + "\n".join([".control", "op", *(f"print {name}" for name in names),
                                                  ".endc", ".end"]) + "\n")
    values = []
    for name in names:
        found = re.search(re.escape(name) + r"\s*=\s*(\S+)", printed)
        assert found, f"{folder}: no {name} in the output"
        values.append(float(found.group(1)))
    return np.array(values)


# ngspice gives the pfet's vth as a magnitude (BSIM4 works in the nfet
# convention inside), so both devices are compared as magnitudes.
@pytest.mark.parametrize("device", [NFET, PFET])
def test_threshold_difference_against_model_vth(device, nfet_count, tmp_path):
    item = nfet_count if device == NFET else mismatch.count(device, 1.0, 0.3, SEED, tmp_path / "count", pairs=10)
    vth = np.abs(model_thresholds(device, 1.0, 0.3, SEED, 10, tmp_path / "vth"))
    model = vth[0::2] - vth[1::2]
    ratio = item.delta_vt / model
    print(f"{device}: extract / model delta VT {np.array2string(ratio, precision=4)}")
    assert np.any(model > 0) and np.any(model < 0)
    assert np.all(np.abs(ratio - 1) < 0.1)


#----------------------------------------------------------------------
# Committed fit and the second count
#----------------------------------------------------------------------

def committed_points():
    lines = [line for line in DATA.read_text().splitlines() if not line.startswith("#")]
    return [row for row in csv.DictReader(lines) if row["kind"] == "point"]


def test_committed_file_holds_both_fits():
    fits = mismatch.read(DATA)
    assert set(fits) == {NFET, PFET}
    assert fits[NFET].vt == (4.73589, 0.228552, 0.065151, 0.052694)
    assert fits[PFET].vt == (8.15504, 0.029240, -0.006867, -0.009325)
    for fit in fits.values():
        assert (fit.points, fit.pairs) == (16, 3200)
        assert (fit.widths, fit.lengths) == ((0.42, 4.0), (0.15, 1.0))

    rows = committed_points()
    assert sorted((float(row["w_um"]), float(row["l_um"])) for row in rows) == sorted(mismatch.POINTS * 2)
    seeds = {int(row["seed"]) for row in rows}
    assert seeds == {*range(1000, 1016), *range(1100, 1116)}
    assert not seeds & {mismatch.CHECK_SEED, mismatch.CHECK_SEED + 1}
    assert mismatch.CHECK_POINT not in mismatch.POINTS


# Second calculation of the committed figures: the residual column is the
# measured over the fitted sigma, and a new fit of the written sigmas
# gives the written coefficients.
def test_committed_fit_repeats_from_its_points():
    fits = mismatch.read(DATA)
    for device in (NFET, PFET):
        rows = [row for row in committed_points() if row["device"] == device]
        width, length, sigma = (np.array([float(row[key]) for row in rows]) for key in ("w_um", "l_um", "sigma_dvt_mv"))
        vt, residual = mismatch.fit_vt(width, length, sigma)
        assert vt == pytest.approx(fits[device].vt, rel=2e-5, abs=2e-5)
        assert [float(row["residual_dvt_pct"]) for row in rows] == pytest.approx(100 * residual, abs=0.051)
        assert 100 * math.sqrt(np.sum(residual ** 2) / 12) == pytest.approx(100 * fits[device].residual_sd, abs=0.051)
        for row in rows:
            measured, fitted = float(row["sigma_dvt_mv"]), float(row["fit_dvt_mv"])
            assert float(row["residual_dvt_pct"]) == pytest.approx(100 * (measured / fitted - 1), abs=0.051)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_committed_residuals_within_ten_percent(device):
    rows = [row for row in committed_points() if row["device"] == device]
    assert len(rows) == 16
    misses = [(row["w_um"], row["l_um"], row["residual_dvt_pct"]) for row in rows
              if abs(float(row["residual_dvt_pct"])) > 10]
    assert not misses


def test_committed_fit_falls_with_width_and_length():
    for fit in mismatch.read(DATA).values():
        for length in (0.15, 0.3, 1.0):
            sigmas = [fit.sigma_vt_mv(width, length) for width in np.geomspace(0.42, 4.0, 50)]
            assert np.all(np.diff(sigmas) < 0)
        for width in (0.42, 0.75, 4.0):
            sigmas = [fit.sigma_vt_mv(width, length) for length in np.geomspace(0.15, 1.0, 50)]
            assert np.all(np.diff(sigmas) < 0)


# The kit's nfet_01v8 draws 3.356 mV um of threshold mismatch a device
# (sw_mm_vth0_sky130_fd_pr__nfet_01v8) and scales it by the size factor of
# its delvto, 4.15 at W = 0.42 um, L = 0.15 um and 1.35 at 1 um x 1 um.
# That expression is read here only to hold the runs against it, and the
# fit never uses it.
@pytest.mark.parametrize("width, length", [
    pytest.param(*point, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the nfet count at 1.5 x 1 um reads 5.33 mV, 11.4 % above the kit's "
                            "expression, which is 2.3 standard errors of a count of 200 pairs"))
    if point == (1.5, 1.0) else point for point in mismatch.POINTS])
def test_committed_nfet_points_follow_the_kit_size_factor(width, length):
    rows = [row for row in committed_points()
            if row["device"] == NFET and (float(row["w_um"]), float(row["l_um"])) == (width, length)]
    assert len(rows) == 1
    factor = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    expected = math.sqrt(2) * 3.356 * factor / math.sqrt(width * length)
    assert float(rows[0]["sigma_dvt_mv"]) == approx(expected, rel=0.1)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_band_at_check_point_excludes_half_the_fit(device):
    fit = mismatch.read(DATA)[device]
    low, _ = fit.band_vt_mv(*mismatch.CHECK_POINT)
    assert low > 0.5 * fit.sigma_vt_mv(*mismatch.CHECK_POINT)


@pytest.mark.xfail(strict=True, reason="listed miss: the tt_mm models vary only the threshold, so delta beta "
                                       "follows delta VT (correlation 0.95 to 1.00 in size at 31 of the 32 "
                                       "points) and A_beta is no beta mismatch coefficient")
def test_committed_beta_spread_is_its_own():
    correlations = [abs(float(row["correlation"])) for row in committed_points()]
    assert max(correlations) < 0.9


def test_second_count_inside_the_band(tmp_path, capsys):
    assert mismatch.main(["--check", str(DATA), "--runs", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert len(lines) == 2
    for device, line in zip((NFET, PFET), lines):
        assert line.startswith(f"{device} W=0.75 L=0.3: sigma(delta VT) ")
        assert line.endswith(": inside")


# Off the fit's points: the fingers of the sizer's point (input 2.3 x 0.3,
# NMOS latch 3.4 x 0.15) and a wide pfet, 200 new pairs each. A count of
# 200 pairs has about 5 % of standard error.
@pytest.mark.parametrize("device, width, length, seed", [
    (NFET, 2.3, 0.3, 8102),
    (NFET, 3.4, 0.15, 8103),
    (PFET, 3.0, 0.3, 8101),
])
def test_count_off_the_fit_points_within_ten_percent(tmp_path, device, width, length, seed):
    fit = mismatch.read(DATA)[device]
    count = mismatch.count(device, width, length, seed, tmp_path, pairs=200)
    assert count.sigma_vt_mv == approx(fit.sigma_vt_mv(width, length), rel=0.10)
