#----------------------------------------------------------------------
# test_spec.py   spec file and its limits file
#----------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from zinlatch import spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "strongarm.toml"
LIMITS = ROOT / "signoff" / "strongarm.limits.toml"
LIMITS_LINE = 'limits = "../signoff/strongarm.limits.toml"'


def edited(tmp_path, old, new):
    """A copy of the committed spec in tmp_path with one edit, its limits file named by an absolute path."""
    path = tmp_path / "spec.toml"
    text = SPEC.read_text()
    assert old in text
    text = text.replace(old, new, 1).replace(LIMITS_LINE, f'limits = "{LIMITS}"')
    path.write_text(text)
    return path


def limits_copy(tmp_path, text):
    """A spec in tmp_path that points at a limits file holding text, by an absolute path."""
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    return edited(tmp_path, LIMITS_LINE, f'limits = "{limits}"')


def limits_edited(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    return limits_copy(tmp_path, text.replace(old, new, 1))


def reversed_corners(text):
    blocks = re.findall(r"\[\[corner\]\]\n(?:\w+ = .*\n)+", text)
    assert len(blocks) == 5
    start = text.index(blocks[0])
    stop = text.index(blocks[-1]) + len(blocks[-1])
    return text[:start] + "\n".join(reversed(blocks)) + text[stop:]


def refused(path, *words):
    with pytest.raises(spec.SpecError) as caught:
        spec.load(path)
    message = str(caught.value)
    for word in words:
        assert word in message, message
    return message


#----------------------------------------------------------------------
# Committed spec
#----------------------------------------------------------------------

def test_committed_spec_matches_its_limits_file():
    loaded = spec.load(SPEC)
    corners = tomllib.loads(LIMITS.read_text())["corner"]

    assert loaded.limits_file.resolve() == LIMITS
    assert loaded.kit == "sky130"
    assert loaded.corners == [{key: corner[key] for key in ("name", "process", "vdd", "temp")} for corner in corners]

    # second figure from the parsed corners, and the hand values
    assert (loaded.supply_min_v, loaded.supply_max_v) == (min(c["vdd"] for c in corners), max(c["vdd"] for c in corners))
    assert (loaded.temperature_min_c, loaded.temperature_max_c) == (min(c["temp"] for c in corners), max(c["temp"] for c in corners))
    assert (loaded.supply_min_v, loaded.supply_max_v, loaded.temperature_min_c, loaded.temperature_max_c) == (1.62, 1.98, -40, 125)


def test_committed_operating_conditions():
    loaded = spec.load(SPEC)
    assert loaded.cell == "strongarm_sa"
    assert loaded.input_delay_differentials_mv == (50,)
    assert loaded.input_energy_differentials_mv == (50, 5)
    assert loaded.input_common_below_vdd_mv == 25
    assert (loaded.enable_period_ns, loaded.enable_duty_pct, loaded.enable_driver) == (4, 50, "sky130_fd_sc_hd__clkbuf_4")
    assert loaded.load_output_ff == 20
    assert loaded.aggressor_chain == ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_16")
    assert (loaded.aggressor_load_ff, loaded.aggressor_grid_ohm) == (200, 5)
    assert loaded.kickback_bitline_ff == 100


def test_common_mode_matches_hand_figures():
    loaded = spec.load(SPEC)

    # bitlines precharged to vdd: vdd - vdiff/2
    assert loaded.common_mode_v(1.8, 50) == pytest.approx(1.775, abs=1e-12)
    assert loaded.common_mode_v(1.8, 5) == pytest.approx(1.7975, abs=1e-12)
    assert loaded.common_mode_v(1.62, 5) == pytest.approx(1.6175, abs=1e-12)

    # every other row: vdd - 25 mV
    assert loaded.common_mode_v(1.8) == pytest.approx(1.775, abs=1e-12)
    assert loaded.common_mode_v(1.98) == pytest.approx(1.955, abs=1e-12)


#----------------------------------------------------------------------
# Spec file refusals
#----------------------------------------------------------------------

def test_missing_spec_file_fails(tmp_path):
    refused(tmp_path / "none.toml", "none.toml", "no such spec file")


def test_garbled_spec_file_fails(tmp_path):
    path = edited(tmp_path, "[enable]", "[enable")
    refused(path, str(path))


@pytest.mark.parametrize("old, new, key", [
    ('kit    = "sky130"', 'kit    = "sky130"\ncorner = "tt"', "unknown key corner"),
    ("duty_pct  = 50", "duty_pct  = 50\nrise_ps   = 20", "unknown key enable.rise_ps"),
    ("[kickback]", "[kickback_extra]\nbitline_ff = 1\n\n[kickback]", "unknown key kickback_extra"),
])
def test_unknown_key_fails(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    refused(path, str(path), key)


@pytest.mark.parametrize("old, new, key", [
    ('kit    = "sky130"', "", "no key kit"),
    ("output_ff = 20", "", "no key load.output_ff"),
    ("[kickback]\nbitline_ff = 100", "", "no key kickback"),
    ("grid_ohm = 5", "", "no key aggressor.grid_ohm"),
])
def test_missing_key_fails(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    refused(path, str(path), key)


@pytest.mark.parametrize("old, new, key", [
    ("output_ff = 20", "output_ff = -20", "load.output_ff"),
    ("output_ff = 20", "output_ff = 0", "load.output_ff"),
    ("output_ff = 20", 'output_ff = "20"', "load.output_ff"),
    ("output_ff = 20", "output_ff = true", "load.output_ff"),
    ("output_ff = 20", "output_ff = nan", "load.output_ff"),
    ("bitline_ff = 100", "bitline_ff = inf", "kickback.bitline_ff"),
    ("duty_pct  = 50", "duty_pct  = 0", "enable.duty_pct"),
    ("duty_pct  = 50", "duty_pct  = 100", "enable.duty_pct"),
    ("energy_differentials_mv = [50, 5]", "energy_differentials_mv = [50, -5]", "input.energy_differentials_mv"),
    ("energy_differentials_mv = [50, 5]", "energy_differentials_mv = []", "input.energy_differentials_mv"),
    ("delay_differentials_mv  = [50]", "delay_differentials_mv  = 50", "input.delay_differentials_mv"),
    ("common_below_vdd_mv     = 25", "common_below_vdd_mv     = -25", "input.common_below_vdd_mv"),
    ('"sky130_fd_sc_hd__buf_16"]', '16]', "aggressor.chain"),
    ('chain    = [', 'chain    = [] #', "aggressor.chain"),
    ('driver    = "sky130_fd_sc_hd__clkbuf_4"', 'driver    = ""', "enable.driver"),
    ("min_c = -40", 'min_c = "cold"', "temperature.min_c"),
    ('cell   = "strongarm_sa"', "cell   = 1", "cell"),
])
def test_wrong_type_or_sign_fails(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    refused(path, str(path), key)


def test_value_in_place_of_a_table_fails(tmp_path):
    path = edited(tmp_path, 'kit    = "sky130"', 'kit    = "sky130"\nload   = 20')
    path.write_text(path.read_text().replace("[load]\noutput_ff = 20", ""))
    refused(path, str(path), "load must be a table")


@pytest.mark.parametrize("duty", ["1", "99"])
def test_duty_just_inside_loads(tmp_path, duty):
    assert spec.load(edited(tmp_path, "duty_pct  = 50", f"duty_pct  = {duty}")).enable_duty_pct == float(duty)


def test_wrong_kit_in_spec_fails(tmp_path):
    path = edited(tmp_path, 'kit    = "sky130"', 'kit    = "nokit"')
    refused(path, str(path), "'nokit'", "'sky130'")


#----------------------------------------------------------------------
# Ranges against the corners
#----------------------------------------------------------------------

@pytest.mark.parametrize("old, new, key", [
    ("max_v = 1.98", "max_v = 1.99", "supply.max_v"),
    ("max_v = 1.98", "max_v = 1.97", "supply.max_v"),
    ("min_v = 1.62", "min_v = 1.61", "supply.min_v"),
    ("min_v = 1.62", "min_v = 1.63", "supply.min_v"),
    ("min_c = -40", "min_c = -41", "temperature.min_c"),
    ("min_c = -40", "min_c = -39", "temperature.min_c"),
    ("max_c = 125", "max_c = 124", "temperature.max_c"),
    ("max_c = 125", "max_c = 126", "temperature.max_c"),
])
def test_range_just_past_the_corners_fails(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    refused(path, str(path), key)


def test_range_at_the_corners_loads(tmp_path):
    path = edited(tmp_path, "max_v = 1.98", "max_v = 1.980")
    path.write_text(path.read_text().replace("max_c = 125", "max_c = 125.0"))
    loaded = spec.load(path)
    assert (loaded.supply_max_v, loaded.temperature_max_c) == (1.98, 125)


@pytest.mark.parametrize("old, new, key", [
    ("vdd = 1.98\ntemp = 125", "vdd = 1.99\ntemp = 125", "supply.max_v"),
    ("vdd = 1.62\ntemp = -40", "vdd = 1.61\ntemp = -40", "supply.min_v"),
    ("vdd = 1.98\ntemp = 125", "vdd = 1.98\ntemp = 126", "temperature.max_c"),
    ("vdd = 1.62\ntemp = -40", "vdd = 1.62\ntemp = -41", "temperature.min_c"),
])
def test_corner_past_the_spec_range_fails(tmp_path, old, new, key):
    refused(limits_edited(tmp_path, old, new), "spec.toml", key, "limits.toml")


def test_inner_corner_moved_still_loads(tmp_path):
    loaded = spec.load(limits_edited(tmp_path, "vdd = 1.80\ntemp = 27", "vdd = 1.85\ntemp = 60"))
    assert loaded.corners[0] == {"name": "tt", "process": "tt", "vdd": 1.85, "temp": 60}
    assert (loaded.supply_min_v, loaded.supply_max_v) == (1.62, 1.98)


def test_reversed_corners_give_the_same_range(tmp_path):
    forward = spec.load(SPEC)
    backward = spec.load(limits_copy(tmp_path, reversed_corners(LIMITS.read_text())))
    assert [corner["name"] for corner in backward.corners] == [corner["name"] for corner in reversed(forward.corners)]
    assert (backward.supply_min_v, backward.supply_max_v, backward.temperature_min_c, backward.temperature_max_c) == \
           (forward.supply_min_v, forward.supply_max_v, forward.temperature_min_c, forward.temperature_max_c)


@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("old, new, key", [
    ("max_v = 1.98", "max_v = 1.97", "supply.max_v"),
    ("min_v = 1.62", "min_v = 1.63", "supply.min_v"),
    ("max_c = 125", "max_c = 124", "temperature.max_c"),
    ("min_c = -40", "min_c = -39", "temperature.min_c"),
])
def test_narrow_range_fails_in_either_corner_order(tmp_path, order, old, new, key):
    text = LIMITS.read_text()
    path = limits_copy(tmp_path, reversed_corners(text) if order == "reversed" else text)
    path.write_text(path.read_text().replace(old, new, 1))
    refused(path, key)


#----------------------------------------------------------------------
# Limits file refusals
#----------------------------------------------------------------------

def test_missing_limits_file_fails(tmp_path):
    path = edited(tmp_path, LIMITS_LINE, 'limits = "none.limits.toml"')
    refused(path, "none.limits.toml", "no such limits file")


def test_garbled_limits_file_fails(tmp_path):
    refused(limits_edited(tmp_path, '[[corner]]\nname = "tt"', '[[corner]\nname = "tt"'), "limits.toml")


@pytest.mark.parametrize("text", ['kind = "analog"\nkit = "sky130"\n', 'kit = "sky130"\ncorner = []\n'])
def test_limits_file_without_corners_fails(tmp_path, text):
    refused(limits_copy(tmp_path, text), "limits.toml", "no corners")


@pytest.mark.parametrize("old, new, words", [
    ("vdd = 1.62\ntemp = 125", 'vdd = "1.62"\ntemp = 125', ("corner ss_hot", "vdd")),
    ("vdd = 1.62\ntemp = 125", "vdd = -1.62\ntemp = 125", ("corner ss_hot", "vdd")),
    ("vdd = 1.80\ntemp = 27\n", "vdd = 1.80\n", ("corner tt", "no key temp")),
    ('name = "ff_hot"\n', "", ("corner 5", "no key name")),
    ('process = "ff"\nvdd = 1.98\ntemp = 125', 'vdd = 1.98\ntemp = 125', ("corner ff_hot", "no key process")),
    ('kit = "sky130"\n', "", ("no key kit",)),
])
def test_garbled_corner_or_kit_in_limits_file_fails(tmp_path, old, new, words):
    refused(limits_edited(tmp_path, old, new), "limits.toml", *words)


def test_wrong_kit_in_limits_file_fails(tmp_path):
    refused(limits_edited(tmp_path, 'kit = "sky130"', 'kit = "nokit"'), "spec.toml", "'nokit'", "limits.toml")


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def test_main_prints_the_spec(capsys):
    assert spec.main([str(SPEC)]) == 0
    out = capsys.readouterr().out
    assert "1.62 to 1.98 V" in out and "-40 to 125 C" in out
    assert re.search(r"(?m)^ff_hot\s+ff\s+1\.98\s+125$", out)


def test_main_refuses_with_the_message(tmp_path, capsys):
    path = edited(tmp_path, "max_v = 1.98", "max_v = 1.99")
    assert spec.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert str(path) in error and "supply.max_v" in error
