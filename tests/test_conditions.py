#----------------------------------------------------------------------
# test_conditions.py   bench conditions written from the spec file
#----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from zinlatch import conditions, spec, spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "strongarm.toml"
LIMITS_LINE = 'limits = "../signoff/strongarm.limits.toml'
COMMAND = "python3 -m zinlatch.conditions spec.toml --out conditions.spice"


def edited(tmp_path, *edits):
    """A copy of the committed spec with each (old, new) edit, its limits file named by an absolute path."""
    text = SPEC.read_text().replace(LIMITS_LINE, f'limits = "{ROOT}/signoff/strongarm.limits.toml')
    for old, new in edits:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


def written(path):
    return conditions.text(spec.load(path), COMMAND)


def refused(path, *words):
    with pytest.raises(conditions.ConditionsError) as caught:
        written(path)
    for word in words:
        assert word in str(caught.value), str(caught.value)


#----------------------------------------------------------------------
# Committed spec
#----------------------------------------------------------------------

def test_committed_spec_gives_the_conditions_the_benches_held():
    values = conditions.values(written(SPEC))
    assert values["cload"] == "20f" and values["vcm_below"] == "0.025"
    assert values["t_period"] == "4n" and values["t_high"] == "2n" and values["t_edge"] == "20p"
    assert [values[f"dec_level_{index}"] for index in range(1, 5)] == ["0.05", "-0.05", "0.005", "-0.005"]
    assert values["off_periods"] == "1"


def schedule(folder, text, periods=1):
    """Times (s) of both benches as ngspice evaluates them from the include."""
    text = text.replace(".param off_periods=1\n", f".param off_periods={periods}\n")
    lines = ["* schedule of the benches", text,
             "Vflip flip 0 {t_dec_flip}", "Vswitch switch 0 {t_off_switch}", "Rflip flip 0 1k", "Rswitch switch 0 1k",
             ".control", "op",
             "echo dec_flip = $&v(flip)", "echo off_switch = $&v(switch)",
             "echo dec_stop = $&t_dec_stop", "echo off_edge = $&t_off_edge",
             "echo off_stop = $&t_off_stop", "echo off_read = $&t_off_read", ".endc", ".end"]
    printed = spice.run(folder, "\n".join(lines) + "\n")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.MULTILINE)}


def test_committed_spec_gives_the_times_the_benches_held(tmp_path):
    times = schedule(tmp_path / "one", written(SPEC))
    held = {"dec_flip": 4e-9, "dec_stop": 13e-9, "off_switch": 3.3e-9, "off_edge": 4.3e-9, "off_stop": 6.3e-9,
            "off_read": 6.25e-9}
    assert times == pytest.approx(held, abs=1e-15)


def test_two_conditioning_periods_move_the_offset_bench_by_one_period(tmp_path):
    times = schedule(tmp_path / "two", written(SPEC), periods=2)
    moved = {"dec_flip": 4e-9, "dec_stop": 13e-9, "off_switch": 7.3e-9, "off_edge": 8.3e-9, "off_stop": 10.3e-9,
             "off_read": 10.25e-9}
    assert times == pytest.approx(moved, abs=1e-15)


def test_period_and_duty_move_the_read_window(tmp_path):
    times = schedule(tmp_path, written(edited(tmp_path, ("period_ns = 4", "period_ns = 10"), ("duty_pct  = 50", "duty_pct  = 30"))))
    assert times["off_stop"] == pytest.approx(0.3e-9 + 10e-9 + 3e-9, abs=1e-15)
    assert times["off_read"] == pytest.approx(0.3e-9 + 10e-9 + 3e-9 - 50e-12, abs=1e-15)
    assert times["off_switch"] == pytest.approx(0.3e-9 + 10e-9 - 3.5e-9, abs=1e-15)
    assert times["dec_stop"] == pytest.approx(31e-9, abs=1e-15)


#----------------------------------------------------------------------
# Levels
#----------------------------------------------------------------------

def test_levels_are_each_differential_once_at_both_signs_in_either_order():
    assert conditions.levels_v([50, 5]) == [0.05, -0.05, 0.005, -0.005]
    assert conditions.levels_v([5, 50, 5]) == [0.05, -0.05, 0.005, -0.005]


def test_delay_and_energy_levels_follow_the_spec(tmp_path):
    path = edited(tmp_path, ("delay_differentials_mv  = [50]", "delay_differentials_mv  = [30, 10]"))
    include = tmp_path / "conditions.spice"
    include.write_text(written(path))
    delay, energy = conditions.decision_levels(include)
    assert delay == [0.03, -0.03, 0.01, -0.01]
    assert energy == [0.05, -0.05, 0.005, -0.005]
    values = conditions.read(include)
    run = conditions.level_list(values, "dec_level")
    assert run == [0.05, -0.05, 0.03, -0.03, 0.01, -0.01, 0.005, -0.005]


#----------------------------------------------------------------------
# Spec files that the benches can't honour
#----------------------------------------------------------------------

# An evaluation of 70 ps holds the enable's 20 ps edge and the read 50 ps before it falls.
def test_evaluation_just_long_enough_is_taken_and_just_short_is_refused(tmp_path):
    written(edited(tmp_path, ("period_ns = 4", "period_ns = 0.2"), ("duty_pct  = 50", "duty_pct  = 35.5")))
    refused(edited(tmp_path, ("period_ns = 4", "period_ns = 0.2"), ("duty_pct  = 50", "duty_pct  = 35")),
            "enable.period_ns and enable.duty_pct", "70 ps of evaluation")


# A precharge of 100 ps holds the input's 50 ps step clear of both edges.
def test_precharge_just_long_enough_is_taken_and_just_short_is_refused(tmp_path):
    written(edited(tmp_path, ("duty_pct  = 50", "duty_pct  = 97.5")))
    refused(edited(tmp_path, ("duty_pct  = 50", "duty_pct  = 97.6")), "enable.period_ns and enable.duty_pct",
            "96 ps of precharge")


def test_differential_above_twice_the_common_mode_is_refused(tmp_path):
    written(edited(tmp_path, ("energy_differentials_mv = [50, 5]", "energy_differentials_mv = [50, 5]")))
    refused(edited(tmp_path, ("energy_differentials_mv = [50, 5]", "energy_differentials_mv = [5, 50.2]")),
            "input.energy_differentials_mv", "50.2 mV", "above vdd")
    refused(edited(tmp_path, ("delay_differentials_mv  = [50]", "delay_differentials_mv  = [51]")),
            "input.delay_differentials_mv")


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def test_command_line_writes_the_include_with_its_command(tmp_path):
    out = tmp_path / "benches" / "conditions.spice"
    assert conditions.main([str(SPEC), "--out", str(out)]) == 0
    text = out.read_text()
    assert f"generated by 'python3 -m zinlatch.conditions {SPEC} --out {out}'" in text
    assert f"* spec file {SPEC}" in text


@pytest.mark.parametrize("edit, words", [
    (None, ["none.toml", "no such spec file"]),
    (("output_ff = 20", "output_ff = [20"), ["spec.toml"]),
    (("output_ff = 20", 'output_ff = "20"'), ["spec.toml", "load.output_ff"]),
    (("period_ns = 4", "period_ns = 0.1"), ["spec.toml", "enable.period_ns"]),
    (("common_below_vdd_mv     = 25\n", ""), ["spec.toml", "no key input.common_below_vdd_mv"]),
])
def test_command_line_refuses_a_missing_or_garbled_spec_naming_file_and_key(tmp_path, capsys, edit, words):
    path = edited(tmp_path, edit) if edit else tmp_path / "none.toml"
    out = tmp_path / "conditions.spice"
    assert conditions.main([str(path), "--out", str(out)]) == 1
    message = capsys.readouterr().err
    for word in words:
        assert word in message, message
    assert not out.exists()


#----------------------------------------------------------------------
# Enable driver
#----------------------------------------------------------------------

DECK = """* decision bench
xclk clk_in 0 0 vbuf vbuf clk_drive sky130_fd_sc_hd__clkbuf_4
xdut clk inp inn outp outn vdd 0 strongarm_sa
"""


def test_bench_with_the_spec_driver_is_taken(tmp_path):
    deck = tmp_path / "decision.spice"
    deck.write_text(DECK)
    conditions.check_driver(spec.load(SPEC), deck)
    assert conditions.main([str(SPEC), "--check-driver", str(deck)]) == 0


@pytest.mark.parametrize("deck_text, driver, words", [
    (DECK.replace("clkbuf_4", "clkbuf_8"), None, "driven by sky130_fd_sc_hd__clkbuf_8, where enable.driver"),
    (DECK, "sky130_fd_sc_hd__clkbuf_8", "driven by sky130_fd_sc_hd__clkbuf_4, where enable.driver"),
    (DECK.replace("xclk", "xbuf"), None, "0 enable drivers"),
    (DECK + "xclk a 0 0 vbuf vbuf b sky130_fd_sc_hd__clkbuf_8\n", None, "2 enable drivers"),
])
def test_bench_with_another_driver_or_none_is_refused(tmp_path, deck_text, driver, words):
    deck = tmp_path / "decision.spice"
    deck.write_text(deck_text)
    path = edited(tmp_path, ('driver    = "sky130_fd_sc_hd__clkbuf_4"', f'driver    = "{driver}"')) if driver else SPEC
    with pytest.raises(conditions.ConditionsError, match=words):
        conditions.check_driver(spec.load(path), deck)


def test_driver_check_of_a_missing_bench_fails(tmp_path, capsys):
    assert conditions.main([str(SPEC), "--check-driver", str(tmp_path / "none.spice")]) == 1
    assert "no such bench" in capsys.readouterr().err


#----------------------------------------------------------------------
# Reading an include back
#----------------------------------------------------------------------

def test_reading_refuses_a_garbled_line_a_repeat_or_a_missing_file(tmp_path):
    path = tmp_path / "conditions.spice"
    path.write_text(".param cload=20f\n.param vcm_below 0.025\n")
    with pytest.raises(conditions.ConditionsError, match=":2: not a .param"):
        conditions.read(path)
    path.write_text(".param cload=20f\n.param cload=30f\n")
    with pytest.raises(conditions.ConditionsError, match="cload is set twice"):
        conditions.read(path)
    with pytest.raises(conditions.ConditionsError, match="no conditions file"):
        conditions.read(tmp_path / "none.spice")


@pytest.mark.parametrize("values, words", [
    ({"delay_levels": "2", "delay_level_1": "0.05"}, "no delay_level_2"),
    ({"delay_levels": "1", "delay_level_1": "0.05", "delay_level_2": "-0.05"}, "delay_level_2 lies beyond"),
    ({"delay_levels": "1", "delay_level_1": "fifty"}, "delay_level"),
    ({"delay_levels": "1", "delay_level_1": "0"}, "other than zero"),
    ({"delay_levels": "0"}, "one or more"),
    ({}, "no delay_levels"),
])
def test_level_list_refuses_what_it_cannot_read(values, words):
    with pytest.raises(conditions.ConditionsError, match=words):
        conditions.level_list(values, "delay_level")


#----------------------------------------------------------------------
# No copy of a condition in the benches
#----------------------------------------------------------------------

BENCHES = sorted((ROOT / "xschem" / "tb").glob("*.sch"))


def forms(value, unit_suffixes):
    """SPICE spellings of value: plain, in engineering suffixes, and in exponent form."""
    spelled = {f"{value:g}", f"{value:e}", f"{value:.1e}"}
    for suffix, scale in unit_suffixes:
        spelled.add(f"{value / scale:g}{suffix}")
    return spelled


def typed_conditions(loaded):
    """{condition: spellings} of the spec file's load, common mode, period and high time."""
    suffixes = (("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
    period = loaded.enable_period_ns * 1e-9
    high = period * loaded.enable_duty_pct / 100
    return {
        "load": forms(loaded.load_output_ff * 1e-15, suffixes),
        "common mode": forms(loaded.input_common_below_vdd_mv * 1e-3, suffixes),
        "period": forms(period, suffixes),
        "high time": forms(high, suffixes) | forms(high - conditions.EDGE_S, suffixes),
    }


def literals(text, spellings):
    """Spellings that stand as a number of their own in text."""
    return sorted(spelled for spelled in spellings
                  if re.search(rf"(?<![\w.]){re.escape(spelled)}(?![\w.])", text, re.IGNORECASE))


def test_no_bench_types_a_condition_of_the_spec():
    assert len(BENCHES) >= 2
    typed = typed_conditions(spec.load(SPEC))
    found = [f"{path.name}: {condition} {spelled}" for path in BENCHES for condition, spellings in typed.items()
             for spelled in literals(path.read_text(), spellings)]
    assert found == []


@pytest.mark.parametrize("old, new, condition", [
    ('value="\\{cload\\}"', "value=20f", "load"),
    ("vdd - vcm_below", "vdd - 0.025", "common mode"),
    ("\\{t_period\\})", "4n)", "period"),
    ("\\{t_high - t_edge\\}", "1.98n", "high time"),
])
def test_a_typed_condition_put_back_in_a_bench_is_found(old, new, condition):
    text = (ROOT / "xschem" / "tb" / "decision.sch").read_text()
    assert old in text
    typed = typed_conditions(spec.load(SPEC))
    assert literals(text.replace(old, new, 1), typed[condition])
