#----------------------------------------------------------------------
# test_decision.py   delay and energy figures of the decision bench
#----------------------------------------------------------------------

import numpy as np
import pytest

from zinlatch import benches

VDD = 1.8
STEP = 1e-12
EDGE = 20e-12
RISES = (1e-9, 5e-9, 9e-9)
HIGH = 2e-9
DELAY_LEVELS = (0.05, -0.05)
ENERGY_LEVELS = (0.05, -0.05, 0.005, -0.005)


def ramp(time, start, width):
    return np.clip((time - start) / width, 0, 1)


def wave(level, delay=150e-12, loser_peak=0.0, loser_at=60e-12, supply_charge=50e-15, clock_charge=8e-15,
         inputs=(1, -1, 1), decisions=None):
    """Three periods of an ideal amplifier: inputs, outputs, a supply pulse and the enable's charge and discharge.

    inputs and decisions give the sign of each period against the sign of level; decisions follow inputs unless given.
    """
    time = np.arange(0, 13.2e-9, STEP)
    clk = sum(VDD * (ramp(time, rise, EDGE) - ramp(time, rise + HIGH, EDGE)) for rise in RISES)
    enable = RISES[2] + EDGE / 2
    sign = np.sign(level)

    # input flips in the middle of each precharge
    difference = np.full_like(time, inputs[0] * level)
    for flip, (before, after) in zip((4e-9, 8e-9), zip(inputs, inputs[1:])):
        difference += (after - before) * level * ramp(time, flip, 50e-12)
    common = VDD - 0.025

    # winning output of each period, the third with its set delay
    outp, outn = np.zeros_like(time), np.zeros_like(time)
    for rise, decided in zip(RISES, decisions or inputs):
        crossing = rise + EDGE / 2 + (delay if rise == RISES[2] else 150e-12)
        pulse = VDD * (ramp(time, crossing - 25e-12, 50e-12) - ramp(time, rise + HIGH, 50e-12))
        if decided * sign > 0:
            outp += pulse
        else:
            outn += pulse
    bump = loser_peak * np.exp(-((time - enable - loser_at) / 20e-12) ** 2)
    if level > 0:
        outn += bump
    else:
        outp += bump

    supply = np.zeros_like(time)
    current = supply_charge / 200e-12
    supply[(time >= enable) & (time < enable + 200e-12)] = -current
    sense = np.zeros_like(time)
    sense[(time >= RISES[2]) & (time < RISES[2] + EDGE)] = clock_charge / EDGE
    sense[(time >= RISES[2] + HIGH) & (time < RISES[2] + HIGH + EDGE)] = -clock_charge / EDGE
    columns = (time, clk, common + difference / 2, common - difference / 2, outp, outn, supply, sense)
    return dict(zip(benches.DECISION_COLUMNS, columns))


def write(folder, level, data):
    path = folder / f"decision_{level:g}"
    rows = np.column_stack([data[name] for name in benches.DECISION_COLUMNS])
    with open(path, "w") as stream:
        stream.write(" ".join(benches.DECISION_COLUMNS) + "\n")
        np.savetxt(stream, rows, fmt="%.10e")
    return path


def folder_of(tmp_path, **per_level):
    for level in (0.05, -0.05, 0.005, -0.005):
        write(tmp_path, level, wave(level, **per_level.get(str(level), {})))
    return tmp_path


def figures(folder, delay_levels=DELAY_LEVELS, energy_levels=ENERGY_LEVELS):
    lines, notes = benches.decision_report(folder, VDD, delay_levels, energy_levels)
    return dict(lines), notes


#----------------------------------------------------------------------
# Energy against a hand calculation
#----------------------------------------------------------------------

def test_energy_is_vdd_times_supply_and_rising_enable_charge(tmp_path):
    values, _ = figures(folder_of(tmp_path))
    assert values["energy_fj"] == pytest.approx(VDD * (50e-15 + 8e-15) * 1e15, rel=2e-3)
    assert values["clock_energy_fj"] == pytest.approx(VDD * 8e-15 * 1e15, rel=2e-3)


def test_energy_takes_the_worse_level_in_either_order(tmp_path):
    high = {"supply_charge": 70e-15}
    for name, level in (("a", "0.005"), ("b", "-0.05")):
        (tmp_path / name).mkdir()
        values, _ = figures(folder_of(tmp_path / name, **{level: high}))
        assert values["energy_fj"] == pytest.approx(VDD * 78e-15 * 1e15, rel=2e-3)


def test_energy_counts_only_the_energy_levels(tmp_path):
    values, _ = figures(folder_of(tmp_path, **{"0.005": {"supply_charge": 70e-15}}), energy_levels=(0.05, -0.05))
    assert values["energy_fj"] == pytest.approx(VDD * 58e-15 * 1e15, rel=2e-3)
    assert values["energy_p5_fj"] == pytest.approx(VDD * 78e-15 * 1e15, rel=2e-3)


#----------------------------------------------------------------------
# Delay
#----------------------------------------------------------------------

def test_delay_is_the_slower_polarity_in_either_order(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    values, _ = figures(folder_of(tmp_path / "a", **{"0.05": {"delay": 300e-12}}))
    assert values["delay_ps"] == pytest.approx(300, abs=1)
    values, _ = figures(folder_of(tmp_path / "b", **{"-0.05": {"delay": 300e-12}}))
    assert values["delay_ps"] == pytest.approx(300, abs=1)
    assert values["delay_p50_ps"] == pytest.approx(150, abs=1)


def test_delay_counts_every_delay_level_and_no_other(tmp_path):
    folder_of(tmp_path, **{"-0.005": {"delay": 400e-12}})
    values, _ = figures(tmp_path)
    assert values["delay_ps"] == pytest.approx(150, abs=1)
    values, _ = figures(tmp_path, delay_levels=ENERGY_LEVELS)
    assert values["delay_ps"] == pytest.approx(400, abs=1)


def test_delay_waits_for_a_loser_pulse_just_over_half_supply(tmp_path):
    late = {"loser_peak": VDD / 2 + 0.01, "loser_at": 250e-12}
    values, _ = figures(folder_of(tmp_path, **{"0.05": late}))
    assert values["delay_ps"] > 250


def test_delay_ignores_a_loser_pulse_just_under_half_supply(tmp_path):
    late = {"loser_peak": VDD / 2 - 0.01, "loser_at": 250e-12}
    values, _ = figures(folder_of(tmp_path, **{"0.05": late}))
    assert values["delay_ps"] == pytest.approx(150, abs=1)
    assert values["loser_peak_p50_mv"] == pytest.approx((VDD / 2 - 0.01) * 1e3, rel=1e-2)


def test_wrong_decision_prints_no_delay(tmp_path):
    folder_of(tmp_path)
    write(tmp_path, 0.05, wave(0.05, decisions=(1, -1, -1)))
    values, notes = figures(tmp_path)
    assert "delay_ps" not in values
    assert any("wrong" in note and "at 50 mV" in note for note in notes)


def test_wrong_second_decision_prints_no_delay(tmp_path):
    folder_of(tmp_path)
    write(tmp_path, -0.05, wave(-0.05, decisions=(1, 1, 1)))
    values, notes = figures(tmp_path)
    assert "delay_ps" not in values
    assert any("second period, before -50 mV" in note for note in notes)


#----------------------------------------------------------------------
# History of the measured decision
#----------------------------------------------------------------------

@pytest.mark.parametrize("level", [0.05, -0.005])
def test_second_period_of_the_same_sign_fails(tmp_path, level):
    folder_of(tmp_path)
    write(tmp_path, level, wave(level, inputs=(1, 1, 1)))
    with pytest.raises(benches.BenchError, match="second period has the same sign as the third"):
        figures(tmp_path)


def test_third_period_of_the_wrong_sign_fails(tmp_path):
    folder_of(tmp_path)
    write(tmp_path, 0.005, wave(0.005, inputs=(-1, 1, -1)))
    with pytest.raises(benches.BenchError, match="third period's input"):
        figures(tmp_path)


#----------------------------------------------------------------------
# Inputs that must fail
#----------------------------------------------------------------------

def test_missing_level_fails(tmp_path):
    folder_of(tmp_path)
    (tmp_path / "decision_-0.005").unlink()
    with pytest.raises(benches.BenchError, match="-5 mV"):
        figures(tmp_path)


def test_garbled_row_fails(tmp_path):
    folder_of(tmp_path)
    path = tmp_path / "decision_0.05"
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:20] + " x.y"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(benches.BenchError, match="not a row of numbers"):
        figures(tmp_path)


def test_wrong_columns_fail(tmp_path):
    folder_of(tmp_path)
    path = tmp_path / "decision_0.005"
    text = path.read_text().replace("i(vsense)", "i(vclk)", 1)
    path.write_text(text)
    with pytest.raises(benches.BenchError, match="columns"):
        figures(tmp_path)


def test_empty_file_fails(tmp_path):
    folder_of(tmp_path)
    (tmp_path / "decision_0.05").write_text("")
    with pytest.raises(benches.BenchError, match="empty"):
        figures(tmp_path)


def test_two_periods_fail(tmp_path):
    folder_of(tmp_path)
    data = wave(0.05)
    keep = data["time"] < 8e-9
    write(tmp_path, 0.05, {name: values[keep] for name, values in data.items()})
    with pytest.raises(benches.BenchError, match="rises 2 times"):
        figures(tmp_path)


def test_missing_delay_level_fails(tmp_path):
    folder_of(tmp_path)
    with pytest.raises(benches.BenchError, match="no waveform at 20 mV"):
        figures(tmp_path, delay_levels=(0.05, -0.05, 0.02))


def test_no_energy_level_fails(tmp_path):
    folder_of(tmp_path)
    with pytest.raises(benches.BenchError, match="at least one"):
        figures(tmp_path, energy_levels=())


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

CONDITIONS = """* conditions of a test
.csparam delay_levels=2
.csparam delay_level_1=0.05
.csparam delay_level_2=-0.05
.csparam energy_levels=4
.csparam energy_level_1=0.05
.csparam energy_level_2=-0.05
.csparam energy_level_3=0.005
.csparam energy_level_4=-0.005
"""


def test_command_line_reads_its_levels_from_the_conditions(tmp_path, capsys):
    (tmp_path / "waves").mkdir()
    folder_of(tmp_path / "waves", **{"0.005": {"supply_charge": 70e-15}})
    include = tmp_path / "conditions.spice"
    include.write_text(CONDITIONS)
    assert benches.main(["decision", "--dir", str(tmp_path / "waves"), "--vdd", "1.8", "--conditions", str(include)]) == 0
    assert f"energy_fj = {VDD * 78:.6g}" in capsys.readouterr().out
    include.write_text(CONDITIONS.replace(".csparam energy_level_3=0.005\n", ""))
    assert benches.main(["decision", "--dir", str(tmp_path / "waves"), "--vdd", "1.8", "--conditions", str(include)]) == 1
    assert "no energy_level_3" in capsys.readouterr().err


def test_command_line_exits_nonzero_on_missing_folder(tmp_path, capsys):
    include = tmp_path / "conditions.spice"
    include.write_text(CONDITIONS)
    assert benches.main(["decision", "--dir", str(tmp_path / "none"), "--vdd", "1.8", "--conditions", str(include)]) == 1


def test_command_line_exits_nonzero_on_missing_conditions(tmp_path, capsys):
    folder_of(tmp_path)
    assert benches.main(["decision", "--dir", str(tmp_path), "--vdd", "1.8", "--conditions", str(tmp_path / "none")]) == 1
    assert "no conditions file" in capsys.readouterr().err
