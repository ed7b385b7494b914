#----------------------------------------------------------------------
# test_offset_trace.py   variant netlists and figures of the offset trace
#----------------------------------------------------------------------

import math
import re

import pytest

from zinlatch import offset_trace, runs

import decks

HEADER = ".subckt strongarm_sa clk inp inn outp outn vdd vss"


def netlist(tmp_path, body, name="cells.spice"):
    path = tmp_path / name
    path.write_text("* strongarm_sa, extracted by Magic\n" + HEADER + "\n" + body + ".ends strongarm_sa\n")
    return path


#----------------------------------------------------------------------
# Refused netlists
#----------------------------------------------------------------------

def test_missing_netlist_is_refused(tmp_path, capsys):
    path = tmp_path / "nothere.spice"
    assert offset_trace.main([str(path), "--netlists-only", "--out", str(tmp_path / "out")]) == 1
    assert f"{path}: no such file" in capsys.readouterr().err
    assert not (tmp_path / "out" / "netlists").exists()


@pytest.mark.parametrize("line, message", [
    ("Rw1 p p__n1 abc", "line 4: Rw1 has a value that is not a number ('abc')"),
    ("Cw1 p lp", "line 4: Cw1 needs two nodes and a value"),
    ("Cw1 p lp -1e-17", "line 4: Cw1 of -1e-17 is negative or infinite"),
])
def test_garbled_line_is_refused_with_file_and_line(tmp_path, capsys, line, message):
    path = netlist(tmp_path, f"Rw0 p p__n0 10\n{line}\n")
    assert offset_trace.main([str(path), "--netlists-only", "--out", str(tmp_path / "out")]) == 1
    assert f"{path}: {message}" in capsys.readouterr().err


def test_netlist_without_the_cell_is_refused(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nR1 a b 10\n.ends\n")
    with pytest.raises(offset_trace.TraceError, match="other.spice: no subcircuit strongarm_sa"):
        offset_trace.read_extracted(path)


#----------------------------------------------------------------------
# Shorted resistors
#----------------------------------------------------------------------

def test_series_resistors_short_to_about_nothing(tmp_path):
    # 1 mA into a through 100 + 200 ohm to c on ground: 0.3 V before,
    # 2 mOhm and 2 uV after
    cell = ".subckt strongarm_sa a c\nR1 a b 100\nR2 b c 200\n.ends strongarm_sa\n"
    short = offset_trace.shorted(cell).replace("strongarm_sa", "shorted_copy")
    assert [line.split()[3] for line in short.splitlines() if line.startswith("R")] == ["1m", "1m"]
    deck = "\n".join([cell, short, "I1 0 a 1m", "X1 a 0 strongarm_sa", "I2 0 s 1m", "X2 s 0 shorted_copy",
                      ".control", "op", "print v(a) v(s)", ".endc"])
    printed = decks.run(tmp_path / "op", "series resistors before and after shorting", [], deck)
    values = dict(re.findall(r"^v\((\w)\)\s*=\s*(\S+)", printed, re.MULTILINE))
    assert float(values["a"]) / 1e-3 == pytest.approx(300.0, rel=1e-6)
    assert float(values["s"]) / 1e-3 == pytest.approx(2e-3, rel=1e-3)


def test_shorting_leaves_capacitors_and_devices():
    cell = f"{HEADER}\nR1 p p__n1 100\nC1 p vss 1e-15\n.ends strongarm_sa\n"
    assert offset_trace.shorted(cell).splitlines()[1:] == ["R1 p p__n1 1m", "C1 p vss 1e-15", ".ends strongarm_sa"]


#----------------------------------------------------------------------
# Grounded coupling
#----------------------------------------------------------------------

def test_coupling_splits_to_vss_by_hand():
    cell = "\n".join([HEADER, "C1 p__n3 lp__n1 10a", "C2 p vss 5a", "C3 p__n1 p__n2 7a", "C4 q vdd 2a", ".ends"])
    assert offset_trace.regrounded(cell).splitlines()[1:] == [
        "C1a p__n3 vss 10a", "C1b lp__n1 vss 10a", "C2 p vss 5a", "C3 p__n1 p__n2 7a",
        "C4a q vss 2a", "C4b vdd vss 2a", ".ends"]


def test_coupling_between_chosen_groups_only():
    cell = "\n".join([HEADER, "C1 p lp 10a", "C2 p tail 3a", ".ends"])
    assert offset_trace.regrounded(cell, {"p", "q"}, {"lp", "ln"}).splitlines()[1:] == [
        "C1a p vss 10a", "C1b lp vss 10a", "C2 p tail 3a", ".ends"]


#----------------------------------------------------------------------
# Devices by their nets
#----------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic():
    netlist = decks.need(decks.ROOT / "build" / "netlist" / "strongarm_sa.spice")
    return runs.split_fingers(runs.SUBCKT.search(netlist.read_text())[0])


def as_pieces(schematic):
    """The split schematic as an extraction would write it: nets in pieces, devices renumbered in
    reverse, drain and source of the input fingers swapped, and a dummy."""
    devices = [line for line in schematic.splitlines() if line.startswith("XM")]
    lines = ["X0 vss__n1 vss__n2 vss__n3 vss__n4 sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    for number, line in enumerate(reversed(devices), 1):
        name, (drain, gate, source, body), model, _ = runs.instance_fields(line)
        if name.startswith("XMinp"):
            drain, source = source, drain
        lines.append(f"X{number} {drain}__d{number} {gate}__g{number} {source}__s{number} {body} {model} "
                     f"w=1 l=0.15 was={name}")
    return "\n".join([HEADER, *lines, "Cw0 p q 1e-17", ".ends strongarm_sa"]) + "\n"


def test_extraction_is_put_in_the_schematic_draw_order(schematic):
    ordered = offset_trace.in_schematic_order(as_pieces(schematic), schematic)
    # fingers of one device are alike, so either takes either draw
    found = [line.split("was=")[1].rsplit("_f", 1)[0] for line in ordered.splitlines() if line.startswith("X")]
    assert found == [line.split()[0].rsplit("_f", 1)[0] for line in schematic.splitlines() if line.startswith("XM")]
    assert "vss__n1" not in ordered
    assert ordered.splitlines()[-2:] == ["Cw0 p q 1e-17", ".ends strongarm_sa"]


def test_gate_source_on_every_finger_of_the_device(schematic):
    text = offset_trace.with_gate_offset(as_pieces(schematic), schematic, "Minp")
    sources = [line for line in text.splitlines() if line.startswith("Vgate_")]
    assert len(sources) == 2
    for source in sources:
        name, plus, minus, value = source.split()
        assert plus == f"{minus}_offset_{name.removeprefix('Vgate_')}" and value == "{gate_offset}"
        assert f" {plus} " in text and minus.startswith("inp__g")
    assert text.index("Vgate_") < text.index(".ends")


def test_extracted_device_without_counterpart_is_refused(schematic):
    extra = as_pieces(schematic).replace("Cw0", "X99 p q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nCw0")
    with pytest.raises(offset_trace.TraceError, match="extracted device X99, gate on q, has no schematic counterpart"):
        offset_trace.in_schematic_order(extra, schematic)


def test_schematic_device_without_counterpart_is_refused(schematic):
    short = re.sub(r"(?m)^X\d+ .*was=XMtail_f0\n", "", as_pieces(schematic))
    with pytest.raises(offset_trace.TraceError, match="schematic finger XMtail_f0 .* has no extracted device"):
        offset_trace.in_schematic_order(short, schematic)


#----------------------------------------------------------------------
# Figures
#----------------------------------------------------------------------

def test_summary_against_a_hand_calculation():
    # mean 2, squares 20 over n - 1 = 3; the other samples fall exactly
    # where these rise, so r = -1
    figures = offset_trace.summary(0.5, [-1.0, 1.0, 3.0, 5.0], [4.0, 3.0, 2.0, 1.0])
    assert figures["mean_mv"] == pytest.approx(2.0)
    assert figures["sigma_mv"] == pytest.approx(math.sqrt(20 / 3))
    assert figures["bound_mv"] == pytest.approx(2.0 + 3 * math.sqrt(20 / 3))
    assert figures["r_schematic"] == pytest.approx(-1.0)
    assert figures["nominal_mv"] == 0.5


def test_summary_refuses_unequal_sample_counts():
    with pytest.raises(offset_trace.TraceError, match="3 samples against the schematic's 2"):
        offset_trace.summary(0.0, [1.0, 2.0, 3.0], [1.0, 2.0])


@pytest.mark.parametrize("first, second, expected", [(2.0, 1.5, "input"), (1.5, 2.0, "latch_n")])
def test_largest_rise_in_both_orders(first, second, expected):
    parts = {"schematic": {"input": (1, 1, 5.0), "latch_n": (1, 1, 6.0)},
             "as_extracted": {"input": (1, 1, 5.0 + first), "latch_n": (1, 1, 6.0 + second)}}
    pair, rise = offset_trace.largest_rise(parts, "schematic", "as_extracted")
    assert pair == expected and rise == pytest.approx(max(first, second))


@pytest.mark.parametrize("theirs, same", [(11.2759, True), (11.2761, False), (11.2741, True), (11.2739, False)])
def test_seed_check_agrees_within_a_thousandth_of_a_millivolt(theirs, same):
    assert offset_trace.agrees(11.275, theirs) is same


def test_seed_check_without_signoff_folders_fails(tmp_path):
    with pytest.raises(offset_trace.TraceError, match="no such file; run 'signoff sim"):
        offset_trace.seed_check(HEADER + "\n.ends\n", {"name": "tt"}, tmp_path, tmp_path / "work", 1)


def test_seed_check_refuses_another_extraction(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "cells.spice").write_text(f"{HEADER}\nC1 p vss 1f\n.ends strongarm_sa\n")
    with pytest.raises(offset_trace.TraceError, match="signoff ran another extraction"):
        offset_trace.seed_check(f"{HEADER}\nC1 p vss 2f\n.ends strongarm_sa\n", {"name": "tt"}, tmp_path,
                                tmp_path / "work", 1)


def test_sigma_difference_error_by_hand():
    # sigmas 3 and 4 mV over 40 samples each: 5 / sqrt(78)
    assert offset_trace.sigma_difference_error(3.0, 4.0, 40) == pytest.approx(5 / math.sqrt(78))
