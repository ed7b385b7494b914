#----------------------------------------------------------------------
# test_sizer.py   hand equations, goals and the written sizes
#----------------------------------------------------------------------

import copy
import dataclasses
import math
import re

import pytest

import decks
from zinlatch import outline, referral, runs, sizer, sizes, split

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


def test_first_cut_with_pq_switches_meets_the_history_rule(inputs, two_step):
    # the first cut keeps its p/q switches and has 0.6 um lp/ln switches; its four input fingers
    # are not drawn by the floorplan, so its area is the footprint estimate
    footprint = dataclasses.replace(inputs, config=dict(inputs.config, area=two_step.config["area"]))
    figures, margins = sizer.judge(footprint, decks.ROOT / "sizes" / "strongarm_sa.first_cut.toml")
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
    # the file's name is in its banner, so both runs write the same name
    first, second = tmp_path / "first" / "sized.toml", tmp_path / "second" / "sized.toml"
    for path in (first, second):
        assert sizer.main([str(CONFIG), "--pq", "kept", "--best", "--no-check", "--out", str(path)]) == 0
    assert first.read_text() == second.read_text()


#----------------------------------------------------------------------
# Recorded delay rounds
#----------------------------------------------------------------------

ROUNDS = decks.ROOT / "data" / "sizer_rounds_strongarm_sa.toml"
DELAY_CORNERS = ("ss_cold", "ss_hot")


def rounds_with(tmp_path, old, new):
    text = ROUNDS.read_text()
    assert old in text
    path = tmp_path / "rounds.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_committed_rounds_read_back_and_match_the_sized_file():
    records = sizer.read_rounds(ROUNDS, DELAY_CORNERS)
    predicted = sizes.load(SIZED).predicted
    assert sorted(records) == list(range(1, len(records) + 1))
    assert predicted["rounds"].count("round ") == len(records) + 1
    for number, record in records.items():
        assert f"round {number}: {record['missed']}" in predicted["rounds"]


def test_rounds_written_read_back_unchanged(tmp_path):
    records = list(sizer.read_rounds(ROUNDS, DELAY_CORNERS).values())
    path = tmp_path / "rounds.toml"
    path.write_text(sizer.rounds_text(records, "specs/strongarm_sizer.toml", "rounds.toml"))
    assert list(sizer.read_rounds(path, DELAY_CORNERS).values()) == records


@pytest.mark.parametrize("old, new, reason", [
    ("[[round]]\nnumber = 2", "[[round]]\nnumber = 3", "not numbered"),
    ("[[round]]\nnumber = 2", '[[round]]\nnumber = "2"', "not a whole number"),
    ("delay_ps_ss_hot = ", "delay_ps_ss_hot = -", "not a positive number"),
    ("delay_ps_ss_cold = ", "delay_ss_cold = ", "holds no delay_ps_ss_cold"),
    ("number = 1\n", "number = 1\nspare = 1\n", "unknown key spare"),
    ("[[round]]", "[[rounds]]", "unknown key rounds"),
    ("number = 1\n", "number = 1\n[", "file of sizer rounds|Invalid|Expected"),
])
def test_garbled_rounds_file_fails(tmp_path, old, new, reason):
    with pytest.raises(sizer.SizerError, match=reason):
        sizer.read_rounds(rounds_with(tmp_path, old, new), DELAY_CORNERS)


def test_missing_rounds_file_fails(tmp_path):
    with pytest.raises(sizer.SizerError, match="no such file of sizer rounds"):
        sizer.read_rounds(tmp_path / "none.toml", DELAY_CORNERS)


# a round at other sizes fails before any simulation; a round that met
# its goals cannot lead to another
@pytest.mark.parametrize("old, new, reason", [
    ("latch_n 3.81/0.15x1", "latch_n 3.80/0.15x1", "round 1 was simulated at"),
    ('missed = "delay: 461 ps simulated at ss_hot against 442.9"', 'missed = ""', "records no delay miss"),
])
def test_replay_of_a_round_that_cannot_stand_fails(tmp_path, capsys, old, new, reason):
    arguments = [str(CONFIG), "--pq", "kept", "--best", "--rounds-from", str(rounds_with(tmp_path, old, new)),
                 "--out", str(tmp_path / "sized.toml"), "--work", str(tmp_path / "work")]
    assert sizer.main(arguments) == 1
    assert reason in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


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

def test_area_estimate_against_a_hand_footprint(two_step):
    # one tail finger and a pair of two-finger input devices
    table = {"tail": {"w": 1.0, "l": 0.15, "nf": 1}, "input": {"w": 2.0, "l": 0.3, "nf": 2}}
    hand = (1.0 + 0.58) * (0.15 + 0.64) + 2 * 2 * (1.0 + 0.58) * (0.3 + 0.64)
    assert sizer.area(two_step, table) == pytest.approx(hand)


def test_area_is_the_drawn_outline(inputs):
    table = dict(sizes.load(SIZED))
    drawn = outline.area(table)
    assert inputs.area_factor == 1.0
    assert sizer.area(inputs, table) <= drawn
    assert drawn - sizer.area(inputs, table) < 100 - inputs.config["goals"]["area_um2"]


@pytest.mark.parametrize("tail, short", [(1.0, False), (2.4, True)])
def test_a_tail_too_wide_for_the_dummies_costs_area(inputs, tail, short):
    table = dict(sizes.load(SIZED))
    table["input"] = dict(table["input"], w=2.0)
    table["tail"] = dict(table["tail"], w=tail)
    width, height, dummy_w = outline.outline(table, snapped=False)
    assert (dummy_w < 0.42) == short
    assert (sizer.area(inputs, table) > width * height + 1) == short


@pytest.mark.parametrize("gaps, goal", [({"ss_cold": 42.0, "ss_hot": 30.0}, 448.0),
                                        ({"ss_cold": 30.0, "ss_hot": 42.0}, 448.0)])
def test_delay_goal_takes_the_larger_gap(gaps, goal):
    extraction = {"delay_row_ps": 500, "delay_margin_ps": 10, "delay_gap_ps": gaps}
    goals = {"delay_corners": ["ss_cold", "ss_hot"]}
    assert sizer.extraction_delay_goal(extraction, goals, "sizer.toml") == pytest.approx(goal)


def test_delay_goal_without_a_corners_gap_is_refused():
    extraction = {"delay_row_ps": 500, "delay_margin_ps": 10, "delay_gap_ps": {"ss_cold": 42.0}}
    with pytest.raises(sizer.SizerError, match="no gap at ss_hot"):
        sizer.extraction_delay_goal(extraction, {"delay_corners": ["ss_cold", "ss_hot"]}, "sizer.toml")


@pytest.mark.parametrize("ratio", [0.49, 2.01, "one"])
def test_sigma_ratio_out_of_range_is_refused(ratio):
    extraction = {"sigma_ratio": {"tt": 1.0, "ss_cold": 1.0, "ff_hot": ratio}}
    with pytest.raises(sizer.SizerError, match="sigma_ratio at ff_hot"):
        sizer.sigma_ratios(extraction, {"offset_corners": ["tt", "ss_cold", "ff_hot"]}, "sizer.toml")


def test_sigma_prediction_carries_the_ratio(inputs):
    plain = copy.deepcopy(inputs)
    plain.config["extraction"]["sigma_ratio"] = {corner: 1.0 for corner in inputs.config["goals"]["offset_corners"]}
    table = dict(sizes.load(SIZED))
    corrections = sizer.build_corrections(inputs, True)
    with_ratio = sizer.evaluate_table(inputs, corrections, table, True)
    without = sizer.evaluate_table(plain, corrections, table, True)
    for corner, ratio in inputs.config["extraction"]["sigma_ratio"].items():
        assert with_ratio["corner"][corner]["sigma_mv"] == pytest.approx(ratio * without["corner"][corner]["sigma_mv"])


def test_delay_goal_set_twice_is_refused(tmp_path):
    path = config_with(tmp_path, "[goals]\n", "[goals]\ndelay_ps = 450\n")
    with pytest.raises(sizer.SizerError, match="may not set delay_ps"):
        sizer.load_inputs(path, decks.ROOT)


def test_load_energy_is_c_v_squared(inputs):
    table = dict(sizes.load(SIZED))
    split = sizer.hand(inputs, table, "ff_hot", 1.98)["energy_split"]
    assert split["load"] == pytest.approx(20e-15 * 1.98 ** 2)
    assert split["enable"] == pytest.approx(sizer.capacitances(inputs, table, "ff_hot")["clk"] * 1.98 ** 2)


def test_hand_model_takes_load_and_delay_input_from_the_spec(inputs):
    table = dict(sizes.load(SIZED))
    plain = sizer.hand(inputs, table, "tt", 1.8)
    other = copy.copy(inputs)
    other.spec = dataclasses.replace(inputs.spec, load_output_ff=30.0, input_delay_differentials_mv=(25.0, 60.0))
    moved = sizer.hand(other, table, "tt", 1.8)
    assert moved["energy_split"]["load"] == pytest.approx(30e-15 * 1.8 ** 2)

    # 10 fF more on the output stage, and the regeneration from 25 mV in place of 50
    node = plain["node"]["out"]
    output = plain["delay_split"]["output"]
    assert moved["delay_split"]["output"] - output == pytest.approx(output * 10e-15 / (node + 20e-15))
    regeneration = plain["delay_split"]["regeneration"]
    assert regeneration > 0
    gm_tau = regeneration / math.log(1.8 / (2 * plain["gain"] * 0.05))
    assert moved["delay_split"]["regeneration"] - regeneration == pytest.approx(gm_tau * math.log(2))


#----------------------------------------------------------------------
# Two-step tail
#----------------------------------------------------------------------

CONFIG_TWO_STEP = decks.ROOT / "specs" / "strongarm_sizer_two_step.toml"
BASE_TWO_STEP = decks.ROOT / "sizes" / "strongarm_sa.base_two_step.toml"
EXTREMES = ("ss_cold", "ff_hot")


@pytest.fixture(scope="module")
def two_step():
    loaded = sizer.load_inputs(CONFIG_TWO_STEP, decks.ROOT)
    sizer.prepare(loaded, decks.ROOT)
    return loaded


@pytest.fixture(scope="module")
def probed(two_step, tmp_path_factory):
    # one probed decision of the grid's base at each extreme corner
    folder = tmp_path_factory.mktemp("two_step")
    cell = runs.with_wiring(runs.split_fingers(runs.netlist(BASE_TWO_STEP, folder / "netlist")), two_step.wiring)
    found = {}
    for corner in EXTREMES:
        drop = abs(two_step.figures[corner].get("pfet_vth"))
        found[corner] = split.split(folder / corner, two_step.corners[corner], cell, 0.005, 20e-15, lp_ln_drop_v=drop)
    return found


def base_hand(two_step, corner):
    table = dict(sizes.load(BASE_TWO_STEP))
    return table, sizer.hand(two_step, table, corner, two_step.corners[corner]["vdd"])


def test_two_step_points_carry_the_base_delay_stage(two_step):
    widths = {"tail": 0.5, "input": 4.0, "latch_n": 3.0, "precharge": 1.0, "inverter_p": 2.0}
    table = sizer.sizes_of(two_step, widths, 0.3, True)
    base = sizes.load(BASE_TWO_STEP)
    for role in sizes.TWO_STEP_ROLES:
        assert table[role] == base[role]
    assert table["tail"]["w"] == 0.5 and sizes.topology_of(table)["tail"] == "two_step"


def test_area_counts_the_strong_tail_and_the_delay_stage_once(two_step):
    entry = {"model": "nfet_01v8", "w": 1.5, "l": 0.15, "nf": 1}
    single = (1.5 + 0.58) * (0.15 + 0.64)
    assert sizer.area(two_step, {"tail_strong": entry}) == pytest.approx(single)
    assert sizer.area(two_step, {"delay_n1": entry}) == pytest.approx(single)
    assert sizer.area(two_step, {"latch_n": entry}) == pytest.approx(2 * single)


def test_two_step_hand_needs_the_delay_stage_wiring(inputs):
    # the single-tail inputs carry no stand-in for clkb and clkd
    with pytest.raises(sizer.SizerError, match="no wiring for clkb"):
        sizer.hand(inputs, dict(sizes.load(BASE_TWO_STEP)), "tt", 1.8)


@pytest.mark.parametrize("corner", EXTREMES)
def test_delayed_enable_against_simulation(two_step, probed, corner):
    # The hand edges, from the saturation currents, came out 0.74 to
    # 1.22 of the probed run's at ss_cold, tt and ff_hot, so a factor of
    # 2 either way leaves the band.
    table, estimate = base_hand(two_step, corner)
    rise, fall = sizer.delay_stage(table, two_step.figures[corner], estimate["node"], two_step.corners[corner]["vdd"])
    assert 0.7 <= probed[corner]["clkd_rise_ps"] / (rise * 1e12) <= 1.6
    assert 0.7 <= probed[corner]["clkd_fall_ps"] / (fall * 1e12) <= 1.6


@pytest.mark.parametrize("corner", EXTREMES)
def test_delayed_enable_is_off_at_the_first_edge(probed, corner):
    # start-up: the DC solution with the enable low leaves clkd low
    assert probed[corner]["clkd_start_v"] < 0.05


@pytest.mark.parametrize("corner", EXTREMES)
def test_two_step_integration_against_simulation(two_step, probed, corner):
    # The hand integration ends when lp and ln have fallen by V_thp. It
    # leaves out the enable's own edge and the further fall of p and q
    # while lp and ln fall, and came out 0.47 (ss_cold) to 0.69
    # (ff_hot) of the probed run; the band excludes half and twice that.
    _, estimate = base_hand(two_step, corner)
    ratio = estimate["delay_split"]["integration"] * 1e12 / probed[corner]["integration_ps"]
    assert 0.36 <= ratio <= 0.92


def test_delay_stage_energy_against_the_probe(two_step, probed):
    # clkb from vdd through the first inverter, clkd from the enable
    # through the second
    _, estimate = base_hand(two_step, "ff_hot")
    found = probed["ff_hot"]
    assert estimate["energy_split"]["delay_stage"] * 1e15 == pytest.approx(
        found["delay_stage_fj"] + found["delay_stage_enable_fj"], rel=0.25)


def test_strong_tail_crowbar_against_the_probe(two_step, probed):
    # The probe's charge through the tails in precharge also holds the
    # weak tail's share, about 2 fJ on a single tail.
    _, estimate = base_hand(two_step, "ff_hot")
    assert estimate["energy_split"]["crowbar"] * 1e15 == pytest.approx(probed["ff_hot"]["tail_precharge_fj"], rel=0.35)
