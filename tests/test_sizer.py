#----------------------------------------------------------------------
# test_sizer.py   hand equations, goals and the written sizes
#----------------------------------------------------------------------

import math
import re

import pytest

import decks
from zinlatch import referral, sizer, sizes

CONFIG = decks.ROOT / "specs" / "strongarm_sizer.toml"
SIZED = decks.ROOT / "sizes" / "strongarm_sa.sized.toml"
WEAK_RESET = decks.CASES / "strongarm_sa_weak_reset.toml"


@pytest.fixture(scope="module")
def inputs():
    loaded = sizer.load_inputs(CONFIG, decks.ROOT)
    sizer.prepare(loaded, decks.ROOT)
    return loaded


def config_with(tmp_path, old, new):
    text = CONFIG.read_text()
    assert old in text
    text = text.replace(old, new, 1)
    for key in ("spec", "grid", "devices", "mismatch", "referral", "wiring"):
        text = re.sub(rf'(?m)^({key}\s*= ")(?!/)', rf"\g<1>{decks.ROOT}/", text)
    path = tmp_path / "sizer.toml"
    path.write_text(text)
    return path


#----------------------------------------------------------------------
# Worst corner
#----------------------------------------------------------------------

def test_worst_picks_the_largest_in_both_orders():
    assert sizer.worst({"ss_cold": 410.0, "ss_hot": 440.0}) == ("ss_hot", 440.0)
    assert sizer.worst({"ss_hot": 440.0, "ss_cold": 410.0}) == ("ss_hot", 440.0)


def test_worst_of_nothing_or_of_a_broken_value_fails():
    with pytest.raises(sizer.SizerError):
        sizer.worst({})
    with pytest.raises(sizer.SizerError, match="tt"):
        sizer.worst({"tt": math.nan, "ff_hot": 1.0})


#----------------------------------------------------------------------
# Inputs
#----------------------------------------------------------------------

def test_missing_factor_file_fails(tmp_path):
    path = config_with(tmp_path, 'referral = "data/referral_strongarm_sa.csv"', 'referral = "data/none.csv"')
    with pytest.raises(sizer.SizerError, match="no such file"):
        sizer.load_inputs(path, tmp_path)


def test_garbled_factor_file_fails(tmp_path):
    data = decks.ROOT / "data" / "referral_strongarm_sa.csv"
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(data.read_text().replace(",factor_latch_n,", ",factor_latch_n,x", 1))
    path = config_with(tmp_path, 'referral = "data/referral_strongarm_sa.csv"', f'referral = "{garbled}"')
    with pytest.raises(sizer.SizerError, match="not a number"):
        sizer.load_inputs(path, tmp_path)


def test_unknown_goal_corner_fails(tmp_path):
    path = config_with(tmp_path, 'energy_corner   = "ff_hot"', 'energy_corner   = "nokit_hot"')
    with pytest.raises(sizer.SizerError, match="nokit_hot"):
        sizer.load_inputs(path, tmp_path)


def test_lookup_just_outside_the_grid_fails(inputs):
    corrections = sizer.build_corrections(inputs, pq=True)
    assert sizer.corrected(corrections["tt"], "latch_n", 1.5, 4.0, 6.0) > 0
    for tail, latch, width in ((1.51, 4.0, 6.0), (1.0, 1.99, 3.0), (1.0, 3.0, 6.01)):
        with pytest.raises(sizer.SizerError, match="outside the simulated grid"):
            sizer.corrected(corrections["tt"], "latch_n", tail, latch, width)


def test_input_width_off_the_base_fails_without_pq_switches(inputs):
    corrections = sizer.build_corrections(inputs, pq=False)
    with pytest.raises(sizer.SizerError, match="only 3 um"):
        sizer.corrected(corrections["tt"], "latch_n", 1.0, 3.0, 3.5)


#----------------------------------------------------------------------
# Findings
#----------------------------------------------------------------------

def test_weak_reset_without_pq_switches_is_refused(inputs):
    # T1: the first cut without p/q switches and with 0.42 um lp/ln switches
    with pytest.raises(sizer.SizerError, match=r"history: no lp/ln precharge of the sweep holds 0.5 mV"):
        sizer.judge(inputs, WEAK_RESET)


def test_first_cut_with_pq_switches_meets_the_history_rule(inputs):
    # the first cut keeps its p/q switches and has 0.6 um lp/ln switches
    figures, margins = sizer.judge(inputs, decks.ROOT / "sizes" / "strongarm_sa.toml")
    assert not [row for row, corner, margin in sizer.missed(margins) if row == "history"]


def test_out_of_reach_offset_names_the_row_and_its_best_figure(inputs):
    # T2: a goal that no point of the bounds reaches
    with pytest.raises(sizer.SizerError, match=r"offset row's best sigma under the other goals is \d+\.\d+ mV"):
        sizer.size(inputs, pq=True, sigma_goal=2.0)


def test_input_pair_is_never_one_finger(inputs):
    # T4
    widths = {"tail": 1.0, "input": 0.84, "latch_n": 3.0, "precharge": 1.0, "inverter_p": 1.0}
    assert sizer.sizes_of(inputs, widths, 0.3, True)["input"]["nf"] == 2
    widths["input"] = 8.0
    assert sizer.sizes_of(inputs, widths, 0.3, True)["input"]["nf"] == 2
    widths["input"] = 8.2
    assert sizer.sizes_of(inputs, widths, 0.3, True)["input"]["nf"] == 4
    assert sizes.load(SIZED)["input"]["nf"] >= 2


@pytest.mark.parametrize("count", [1, 3])
def test_sizer_file_with_too_few_or_odd_input_fingers_is_refused(tmp_path, count):
    path = config_with(tmp_path, "input_fingers      = 2", f"input_fingers      = {count}")
    with pytest.raises(sizer.SizerError, match="even count of at least two"):
        sizer.load_inputs(path, tmp_path)


def test_one_finger_input_pair_is_refused(inputs, tmp_path):
    text = (decks.ROOT / "sizes" / "strongarm_sa.base.toml").read_text()
    path = tmp_path / "one_finger.toml"
    path.write_text(text.replace("w     = 3.0\nl     = 0.3\nnf    = 2", "w     = 3.0\nl     = 0.3\nnf    = 1", 1))
    with pytest.raises(sizer.SizerError, match="one finger"):
        sizer.judge(inputs, path)


def test_interpolated_factor_against_a_fresh_simulation_off_the_grid(inputs, tmp_path):
    # T5: tail 1.2 um, latch 2.5 um and input 4 um are not grid points
    corrections = sizer.build_corrections(inputs, pq=True)
    widths = {"tail": 1.2, "input": 4.0, "latch_n": 2.5, "precharge": 0.6, "inverter_p": 2.0}
    figures = sizer.evaluate(inputs, corrections, widths, 0.3, True)
    point = sizer.Point(widths, 0.3, True, figures, {}, 0, "")
    text = sizer.toml_text(point, inputs, {}, header=False)
    found = referral.point(tmp_path, inputs.corners["tt"], text, inputs.wiring, ["latch_n"],
                           with_decision=False, with_start=False)
    predicted = figures["corner"]["tt"]["factors"]["latch_n"]
    assert abs(found["factor_latch_n"]) == pytest.approx(predicted, rel=0.10)


#----------------------------------------------------------------------
# Written sizes
#----------------------------------------------------------------------

def test_sizer_run_twice_gives_the_same_file(tmp_path):
    first, second = tmp_path / "first.toml", tmp_path / "second.toml"
    for path in (first, second):
        assert sizer.main([str(CONFIG), "--pq", "kept", "--best", "--no-check", "--out", str(path)]) == 0
    assert first.read_text() == second.read_text()


def test_committed_sizes_carry_their_generator_and_prediction():
    table = sizes.load(SIZED)
    assert table.generator == "zinlatch.sizer"
    assert "generated by zinlatch.sizer" in SIZED.read_text()
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert table.predicted[f"sigma_mv_{corner}"] <= table.predicted["sigma_goal_mv"] + 1e-9


def test_predicted_delay_against_the_simulation_at_the_final_point():
    # the sizer's own check simulates the delay at the final point
    predicted = sizes.load(SIZED).predicted
    for corner in ("ss_cold", "ss_hot"):
        assert predicted[f"simulated_delay_ps_{corner}"] == pytest.approx(predicted[f"delay_ps_{corner}"], rel=0.30)


def test_predicted_energy_against_the_simulation_at_the_final_point():
    predicted = sizes.load(SIZED).predicted
    for corner in ("ss_cold", "ss_hot"):
        assert predicted[f"simulated_energy_fj_{corner}"] == pytest.approx(predicted[f"energy_fj_{corner}"], rel=0.30)


#----------------------------------------------------------------------
# Hand figures
#----------------------------------------------------------------------

def test_area_estimate_against_a_hand_footprint(inputs):
    # one tail finger and a pair of two-finger input devices
    table = {"tail": {"w": 1.0, "l": 0.15, "nf": 1}, "input": {"w": 2.0, "l": 0.3, "nf": 2}}
    hand = (1.0 + 0.58) * (0.15 + 0.64) + 2 * 2 * (1.0 + 0.58) * (0.3 + 0.64)
    assert sizer.area(inputs, table) == pytest.approx(hand)
    assert inputs.area_factor == pytest.approx(92.16 / sizer.area(inputs, dict(sizes.load(decks.ROOT / "sizes" / "strongarm_sa.toml"))))


def test_load_energy_is_c_v_squared(inputs):
    table = dict(sizes.load(SIZED))
    split = sizer.hand(inputs, table, "ff_hot", 1.98)["energy_split"]
    assert split["load"] == pytest.approx(20e-15 * 1.98 ** 2)
    assert split["enable"] == pytest.approx(sizer.capacitances(inputs, table, "ff_hot")["clk"] * 1.98 ** 2)
