#----------------------------------------------------------------------
# test_runs.py   schematic runs outside sign-off
#----------------------------------------------------------------------

import re

import pytest

import decks
from zinlatch import runs, spec

SIZES = decks.ROOT / "sizes" / "strongarm_sa.first_cut.toml"
CORNERS = {corner["name"]: corner for corner in spec.load(decks.ROOT / "specs" / "strongarm.toml").corners}

SUBCKT = """.subckt strongarm_sa clk inp inn outp outn vdd vss
XMinp p inp tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=3 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
"""


def fingers(text, name):
    return [line for line in text.splitlines() if line.startswith(f"X{name}_f")]


def value(line, key):
    return float(re.search(rf"\b{key}=(\S+)", line)[1])


#----------------------------------------------------------------------
# Fingers, gate sources and wiring
#----------------------------------------------------------------------

def test_each_finger_is_its_own_instance_with_an_even_share_of_diffusion():
    split = runs.split_fingers(SUBCKT)
    inputs = fingers(split, "Minp")
    assert len(inputs) == 4

    # four fingers of 0.75 um: two drain strips and three source strips of 0.29 um
    assert all(value(line, "W") == pytest.approx(0.75) for line in inputs)
    assert sum(value(line, "ad") for line in inputs) == pytest.approx(2 * 0.75 * 0.29)
    assert sum(value(line, "as") for line in inputs) == pytest.approx(3 * 0.75 * 0.29)
    assert all(" nf=1 " in line for line in inputs)
    assert len(fingers(split, "Mtail")) == 1


def test_gate_source_sits_in_series_with_every_finger_of_one_device():
    split = runs.split_fingers(SUBCKT, {"Minp": "step"})
    assert all(line.split()[2] == "inp_inp_offset" for line in fingers(split, "Minp"))
    assert "Vgate_inp inp_inp_offset inp {step}" in split
    assert all(line.split()[2] == "clk" for line in fingers(split, "Mtail"))


def test_gate_source_on_an_unknown_device_fails():
    with pytest.raises(runs.RunError, match="Mnone"):
        runs.split_fingers(SUBCKT, {"Mnone": "step"})


def test_wiring_adds_grounded_capacitors_inside_the_copy():
    text = runs.with_wiring(SUBCKT, {"p": 2.5, "tail": 1.0, "vdd": 8.0})
    assert "Cwire_p p vss 2.5f" in text and "Cwire_tail tail vss 1f" in text
    assert "Cwire_vdd" not in text
    assert text.index("Cwire_p") < text.index(".ends")


def test_wiring_of_an_unknown_or_negative_net_fails():
    with pytest.raises(runs.RunError, match="lq"):
        runs.with_wiring(SUBCKT, {"lq": 1.0})
    with pytest.raises(runs.RunError, match="negative"):
        runs.with_wiring(SUBCKT, {"p": -0.1})


#----------------------------------------------------------------------
# Decks
#----------------------------------------------------------------------

def test_models_with_and_without_a_mismatch_draw():
    nominal = runs.model_lines(CORNERS["ss_cold"])
    drawn = runs.model_lines(CORNERS["ss_cold"], seed=7)
    assert nominal[0].endswith(" ss") and ".temp -40" in nominal
    assert drawn[0].endswith(" ss_mm") and ".option seed=7" in drawn


@pytest.mark.parametrize("seed", [0, -3, 1.5, "7"])
def test_bad_seed_fails(seed):
    with pytest.raises(runs.RunError, match="seed"):
        runs.model_lines(CORNERS["tt"], seed=seed)


def test_missing_bench_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    with pytest.raises(runs.RunError, match="make benches"):
        runs.bench_body("offset", 1.8)


def test_offset_without_its_figures_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runs.spice, "run", lambda folder, deck: "offset_mv = 1.5\n")
    monkeypatch.setattr(runs, "bench_body", lambda name, vdd: "* bench\n")
    with pytest.raises(runs.RunError, match="history_mv"):
        runs.offset(tmp_path, CORNERS["tt"], SUBCKT)


def test_offset_beyond_the_widest_bracket_fails(monkeypatch, tmp_path):
    printed = "note: the trip point after 0.2 V lies beyond the widest bracket of 1.6 V\noffset_mv = 1600\nhistory_mv = 0\n"
    monkeypatch.setattr(runs.spice, "run", lambda folder, deck: printed)
    monkeypatch.setattr(runs, "bench_body", lambda name, vdd: "* bench\n")
    with pytest.raises(runs.RunError, match="widest bracket"):
        runs.offset(tmp_path, CORNERS["tt"], SUBCKT)


def test_netlist_of_the_first_cut_holds_every_device(tmp_path):
    text = runs.netlist(SIZES, tmp_path)
    names = re.findall(r"(?m)^(XM\w+)", text)
    assert len(names) == 15
    assert len(re.findall(r"(?m)^XM\w+_f\d", runs.split_fingers(text))) == 1 + 8 + 4 + 2 + 4 + 4 + 2
