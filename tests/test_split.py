#----------------------------------------------------------------------
# test_split.py   probed energy split of the decision bench
#----------------------------------------------------------------------

import numpy as np
import pytest

import decks
from zinlatch import benches, runs, spec, spice, split
from zinlatch import wiring as wiring_table

SIZES = decks.ROOT / "sizes" / "strongarm_sa.first_cut.toml"
TWO_STEP = decks.CASES / "strongarm_sa_two_step.toml"
SPEC = decks.ROOT / "specs" / "strongarm.toml"
GRID = decks.ROOT / "specs" / "strongarm_grid_two_step.toml"
WIRING = decks.ROOT / "data" / "wiring_strongarm_sa.csv"
CORNERS = {corner["name"]: corner for corner in spec.load(SPEC).corners}
LOAD_F = 20e-15
VDD = 1.8
LEVEL = 0.005
CATEGORIES = ("load", "inverters", "lp_ln", "p_q", "tail_channels", "tail_precharge", "regeneration", "enable")

FET = ("sky130_fd_pr__{}fet_01v8 L=0.15 W={} nf={} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\n"
       "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' "
       "sa=0 sb=0 sd=0 mult=1 m=1")

# instance  drain  gate  source  body  kind  W  nf
DEVICES = (
    ("XMtail",  "tail", "clk", "vss",  "vss", "n", 1,   1),
    ("XMinp",   "p",    "inp", "tail", "vss", "n", 3,   2),
    ("XMinn",   "q",    "inn", "tail", "vss", "n", 3,   2),
    ("XMnlp",   "lp",   "ln",  "p",    "vss", "n", 3,   2),
    ("XMnln",   "ln",   "lp",  "q",    "vss", "n", 3,   2),
    ("XMpclp",  "lp",   "clk", "vdd",  "vdd", "p", 1.2, 2),
    ("XMpcln",  "ln",   "clk", "vdd",  "vdd", "p", 1.2, 2),
)


def subckt(skip=()):
    lines = [".subckt strongarm_sa clk inp inn outp outn vdd vss"]
    for name, drain, gate, source, body, kind, width, fingers in DEVICES:
        if name not in skip:
            lines.append(f"{name} {drain} {gate} {source} {body} " + FET.format(kind, width, fingers))
    return "\n".join(lines + [".ends"]) + "\n"


def fingers(text, name):
    return [line.split() for line in text.splitlines() if line.startswith(f"X{name}_f")]


def wave_of(path):
    names, rows = spice.read_wrdata(path)
    return dict(zip(names, rows.T))


#----------------------------------------------------------------------
# Probes
#----------------------------------------------------------------------

def test_probe_nets_replace_the_group_terminals():
    text, _ = split.probe(runs.split_fingers(subckt()))
    assert all(words[1] == "p_input" for words in fingers(text, "Minp"))
    assert all(words[1] == "q_input" for words in fingers(text, "Minn"))
    assert all(words[3] == "p_latch_n" for words in fingers(text, "Mnlp"))
    assert all(words[1] == "tail_tail" and words[3] == "vss" for words in fingers(text, "Mtail"))

    # both switches and both fingers of each on one net, bodies left on vdd
    precharge = fingers(text, "Mpclp") + fingers(text, "Mpcln")
    assert len(precharge) == 4
    assert all(words[3] == "vdd_precharge" and words[4] == "vdd" for words in precharge)


def test_one_source_per_group_and_net_inside_the_cell():
    text, probes = split.probe(runs.split_fingers(subckt()))
    sources = [line for line in text.splitlines() if line.startswith("Vprobe_")]
    assert sorted(sources) == sorted([
        "Vprobe_tail_tail tail tail_tail 0",
        "Vprobe_input_p p p_input 0",
        "Vprobe_input_q q q_input 0",
        "Vprobe_latch_n_p p_latch_n p 0",
        "Vprobe_latch_n_q q_latch_n q 0",
        "Vprobe_precharge_vdd vdd vdd_precharge 0",
    ])
    assert text.index("Vprobe_") < text.index(".ends")
    assert probes["precharge"] == ["i(v.xdut.vprobe_precharge_vdd)"]
    assert sorted(probes["input"]) == ["i(v.xdut.vprobe_input_p)", "i(v.xdut.vprobe_input_q)"]


def test_group_absent_from_the_topology_is_not_probed():
    text, probes = split.probe(runs.split_fingers(subckt(skip=("XMpclp", "XMpcln"))))
    assert "precharge" not in probes and "precharge_pq" not in probes
    assert "vdd_precharge" not in text


@pytest.mark.parametrize("device", ["XMinp", "XMtail"])
def test_cell_without_input_or_tail_fails(device):
    with pytest.raises(split.SplitError, match=device[1:]):
        split.probe(runs.split_fingers(subckt(skip=(device,))))


def test_cell_with_unsplit_fingers_fails():
    with pytest.raises(split.SplitError, match="XMinp_f"):
        split.probe(subckt())


def test_deck_runs_one_level_and_writes_the_probes():
    decks.bench_body("decision")
    text, probes = split.probe(runs.split_fingers(subckt()))
    deck = split.deck(CORNERS["tt"], text, LEVEL, split.vectors(probes, clkd=False))
    assert "foreach" not in deck and deck.count(".control") == 1
    assert "alterparam vid = 0.005" in deck and "tran 5p $&t_dec_stop 0 10p" in deck
    assert "i(v.xdut.vprobe_input_q)" in deck.split("wrdata")[1]


#----------------------------------------------------------------------
# Waveform files
#----------------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(split.SplitError, match="none"):
        split.figures(tmp_path / "none", VDD, LEVEL, LOAD_F, {}, False)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "garbled"
    path.write_text(" ".join(("time", *split.vectors({}, False))) + "\n0 1.8 0.7 x\n")
    with pytest.raises(split.SplitError, match="garbled"):
        split.figures(path, VDD, LEVEL, LOAD_F, {}, False)


def write_wave(path, columns, rises):
    time = np.arange(0, 13e-9, 10e-12)
    clk = sum(VDD * (np.clip((time - rise) / 20e-12, 0, 1) - np.clip((time - rise - 2e-9) / 20e-12, 0, 1)) for rise in rises)
    rows = np.column_stack([time, clk] + [np.zeros_like(time)] * (len(columns) - 2))
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, rows, fmt="%.10e")
    return path


def test_missing_probe_column_fails(tmp_path):
    probes = {"input": ["i(v.xdut.vprobe_input_p)"]}
    path = write_wave(tmp_path / "wave", ("time", *split.vectors({}, False)), (1e-9, 5e-9, 9e-9))
    with pytest.raises(split.SplitError, match=r"vprobe_input_p"):
        split.figures(path, VDD, LEVEL, LOAD_F, probes, False)


def test_enable_rising_twice_fails(tmp_path):
    path = write_wave(tmp_path / "wave", ("time", *split.vectors({}, False)), (1e-9, 5e-9))
    with pytest.raises(split.SplitError, match="rises 2 times"):
        split.figures(path, VDD, LEVEL, LOAD_F, {}, False)


def test_command_line_fails_with_the_reason(tmp_path, capsys):
    assert split.main([str(tmp_path / "none.toml"), "--spec", str(SPEC), "--wiring", str(WIRING),
                       "--work", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().err.startswith("split: ")


#----------------------------------------------------------------------
# First cut at tt, 5 mV
#----------------------------------------------------------------------

@pytest.fixture(scope="module")
def first_cut(tmp_path_factory):
    decks.kit_lines()
    decks.bench_body("decision")
    folder = tmp_path_factory.mktemp("split")
    cell = runs.with_wiring(runs.split_fingers(runs.netlist(SIZES, folder / "netlist")), wiring_table.read(WIRING))
    found = split.split(folder / "split", CORNERS["tt"], cell, LEVEL, LOAD_F)
    plain, _ = runs.decision(folder / "decision", CORNERS["tt"], cell)
    return found, plain, folder / "split" / split.WAVE


def test_categories_and_other_sum_to_total(first_cut):
    found, _, _ = first_cut
    assert sum(found[f"{name}_fj"] for name in CATEGORIES) + found["other_fj"] == pytest.approx(found["total_fj"], abs=1e-9)
    assert abs(found["other_fj"]) < 0.02 * found["total_fj"]


def test_total_agrees_with_the_plain_bench(first_cut):
    found, plain, _ = first_cut
    assert found["total_fj"] == pytest.approx(plain["energy_p5_fj"], rel=5e-3)


def test_load_and_enable(first_cut):
    found, _, path = first_cut
    assert found["load_fj"] == pytest.approx(20e-15 * 1.8 ** 2 * 1e15)
    bench = benches.decision(wave_of(path), VDD, LEVEL)
    assert found["enable_fj"] == pytest.approx(bench["clock_energy"] * 1e15)
    assert "delay_stage_fj" not in found and "clkd_rise_ps" not in found


def test_every_category_that_moves_charge_is_positive(first_cut):
    found, _, _ = first_cut
    for name in ("load", "inverters", "lp_ln", "p_q", "tail_channels", "regeneration"):
        assert found[f"{name}_fj"] > 0, name


def test_every_probe_draws_forward_over_the_window(first_cut):
    _, _, path = first_cut
    wave = wave_of(path)
    rising = [moment for moment, sense in benches.crossings(wave["time"], wave["v(clk)"], VDD / 2) if sense > 0]
    period = rising[2] - rising[1]
    start = rising[2] - period / 4
    probes = [name for name in wave if name.startswith("i(v.xdut.vprobe_")]
    assert len(probes) == 9
    for name in probes:
        assert benches.integral(wave["time"], wave[name], start, start + period) > 0, name


#----------------------------------------------------------------------
# Two-step tail at tt, from the command line
#----------------------------------------------------------------------

def test_two_step_delay_stage(tmp_path, capsys):
    decks.kit_lines()
    decks.bench_body("decision")
    arguments = [str(TWO_STEP), "--spec", str(SPEC), "--corner", "tt", "--level", str(LEVEL), "--wiring", str(WIRING),
                 "--grid", str(GRID), "--work", str(tmp_path / "two_step")]
    assert split.main(arguments) == 0, capsys.readouterr().err
    found = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert found["delay_stage_fj"] > 0
    assert 0 < found["clkd_rise_ps"] < 400
    parts = sum(found[f"{name}_fj"] for name in (*CATEGORIES, "delay_stage", "other"))
    assert parts == pytest.approx(found["total_fj"], rel=1e-5)
