#----------------------------------------------------------------------
# test_referral.py   simulated factors on the sizer's grid
#----------------------------------------------------------------------

import pytest

import decks
from zinlatch import referral, spec, wiring

DATA = decks.ROOT / "data" / "referral_strongarm_sa.csv"
GRID = decks.ROOT / "specs" / "strongarm_grid.toml"
CORNERS = {corner["name"]: corner for corner in spec.load(decks.ROOT / "specs" / "strongarm.toml").corners}


def edited(tmp_path, old, new, source=DATA):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


#----------------------------------------------------------------------
# Factor file
#----------------------------------------------------------------------

def test_committed_file_reads():
    table = referral.read(DATA)
    centre = ("nopq", 1.0, 3.0, 3.0, 1.0, 1.0, "tt")
    assert {"factor_input", "factor_latch_n", "factor_latch_p", "factor_precharge", "delay_ps", "energy_fj",
            "pq_start_v"} <= set(table[centre])


def test_missing_file_fails(tmp_path):
    with pytest.raises(referral.ReferralError, match="no such file"):
        referral.read(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    lines = DATA.read_text().splitlines()
    row = next(line for line in lines if ",factor_input," in line)
    with pytest.raises(referral.ReferralError, match="not a number"):
        referral.read(edited(tmp_path, row, row.rsplit(",", 1)[0] + ",0.9x"))


def test_wrong_header_fails(tmp_path):
    with pytest.raises(referral.ReferralError, match="header"):
        referral.read(edited(tmp_path, "topology,tail_w", "topology,tail"))


def test_unknown_quantity_fails(tmp_path):
    with pytest.raises(referral.ReferralError, match="quantity"):
        referral.read(edited(tmp_path, ",factor_input,", ",factor_tail,"))


def test_repeated_row_fails(tmp_path):
    lines = DATA.read_text().splitlines()
    row = next(line for line in lines if ",factor_input," in line)
    path = tmp_path / "repeated.csv"
    path.write_text(DATA.read_text() + row + "\n")
    with pytest.raises(referral.ReferralError, match="repeated"):
        referral.read(path)


def test_short_row_fails(tmp_path):
    lines = DATA.read_text().splitlines()
    row = next(line for line in lines if ",factor_input," in line)
    with pytest.raises(referral.ReferralError, match="fields"):
        referral.read(edited(tmp_path, row, row.rsplit(",", 1)[0]))


#----------------------------------------------------------------------
# Grid file
#----------------------------------------------------------------------

def test_grid_with_falling_widths_fails(tmp_path):
    with pytest.raises(referral.ReferralError, match="tail_w"):
        referral.load_grid(edited(tmp_path, "tail_w  = [0.7, 1.0, 1.5]", "tail_w  = [1.0, 0.7, 1.5]", GRID))


def test_grid_below_the_kit_width_fails(tmp_path):
    with pytest.raises(referral.ReferralError, match="latch_w"):
        referral.load_grid(edited(tmp_path, "latch_w = [2.0, 3.0, 4.0]", "latch_w = [0.41, 3.0, 4.0]", GRID))


def test_grid_with_a_narrow_pq_switch_fails(tmp_path):
    with pytest.raises(referral.ReferralError, match="precharge_pq_w"):
        referral.load_grid(edited(tmp_path, "precharge_pq_w = 0.42", "precharge_pq_w = 0.41", GRID))


def test_pq_point_without_the_switch_width_fails():
    base = (decks.ROOT / "sizes" / "strongarm_sa.base.toml").read_text()
    with pytest.raises(referral.ReferralError, match="width"):
        referral.variant(base, 1.0, 3.0, True)


def test_grid_without_its_base_fails(tmp_path):
    with pytest.raises(referral.ReferralError, match="base"):
        referral.load_grid(edited(tmp_path, 'base    = "../sizes/strongarm_sa.base.toml"', "", GRID))


TWO_STEP_GRID = decks.ROOT / "specs" / "strongarm_grid_two_step.toml"


def test_two_step_grid_runs_only_its_topology_with_its_stand_ins():
    grid = referral.load_grid(TWO_STEP_GRID)
    assert grid["topologies"] == ["pq"] and grid["wiring_standin"] == {"clkb": 1.0, "clkd": 1.0}
    base = (decks.ROOT / "sizes" / "strongarm_sa.base_two_step.toml").read_text()
    work = referral.jobs_list(grid, base, spec.load(decks.ROOT / "specs" / "strongarm.toml").corners)
    assert {key[0] for key, *_ in work} == {"pq"}
    assert all('tail = "two_step"' in text for _, _, text, _, _ in work)


def test_grid_without_topologies_keeps_both():
    assert referral.load_grid(GRID)["topologies"] == ["pq", "nopq"]


@pytest.mark.parametrize("value", ['["pq", "pq"]', '["two_step"]', "[]", '"pq"'])
def test_unknown_or_repeated_topology_fails(tmp_path, value):
    path = edited(tmp_path, 'topologies = ["pq"]', f"topologies = {value}", TWO_STEP_GRID)
    with pytest.raises(referral.ReferralError, match="topologies"):
        referral.load_grid(path)


@pytest.mark.parametrize("value", ["-0.1", "true", '"1 fF"'])
def test_bad_stand_in_fails(tmp_path, value):
    path = edited(tmp_path, "clkd = 1.0", f"clkd = {value}", TWO_STEP_GRID)
    with pytest.raises(referral.ReferralError, match="wiring_standin"):
        referral.load_grid(path)


def test_stand_in_for_an_extracted_net_fails():
    grid = {"wiring_standin": {"p": 1.0}}
    with pytest.raises(referral.ReferralError, match="'p'"):
        referral.wiring_with_standin({"p": 2.76, "q": 2.77}, grid)
    assert referral.wiring_with_standin({"p": 2.76}, {"wiring_standin": {"clkd": 1}}) == {"p": 2.76, "clkd": 1.0}


#----------------------------------------------------------------------
# Simulated factor against the hand figure
#----------------------------------------------------------------------

def test_input_pair_is_referred_one_to_one_in_the_committed_file():
    # a gate source on one input device is an input signal of the same size
    table = referral.read(DATA)
    factors = [abs(entry["factor_input"]) for entry in table.values() if "factor_input" in entry]
    assert len(factors) >= 90
    assert min(factors) > 0.85 and max(factors) < 1.2


#----------------------------------------------------------------------
# Factor arithmetic
#----------------------------------------------------------------------

def test_factor_is_the_shift_per_volt_of_both_signs(monkeypatch, tmp_path):
    # trip points of -5.7 and +5.9 mV for +10 and -10 mV at the gate: -0.58 V/V
    def offset(folder, corner, cell, seed=None, parameters=None):
        return {"offset_mv": -5.7 if parameters["gate_offset"] > 0 else 5.9, "history_mv": 0.0}

    monkeypatch.setattr(referral.runs, "offset", offset)
    factor = referral.pair_factor(tmp_path, CORNERS["tt"], lambda device=None: "", "latch_n")
    assert factor == pytest.approx(-0.58)


def test_start_level_without_its_line_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(referral.spice, "run", lambda folder, deck: "pq_start = 1.1\n")
    with pytest.raises(referral.ReferralError, match="pq_start_v"):
        referral.start_level(tmp_path, CORNERS["tt"], "")


def test_variant_replaces_the_grid_widths_and_the_topology():
    base = (decks.ROOT / "sizes" / "strongarm_sa.base.toml").read_text()
    import tomllib
    without = tomllib.loads(referral.variant(base, 0.7, 4.0, False, input_w=6.0))
    assert without["tail"]["w"] == 0.7 and without["latch_n"]["w"] == 4.0 and without["input"]["w"] == 6.0
    assert without["topology"]["pq_precharge"] is False and "precharge_pq" not in without
    kept = tomllib.loads(referral.variant(base, 1.0, 4.5, True, 0.6, inverter_w=4.5, pq_width=0.42))
    assert kept["precharge_pq"]["w"] == 0.42 and kept["precharge"]["w"] == 0.6
    assert kept["latch_n"]["nf"] == 2 and kept["inverter_p"]["nf"] == 2
