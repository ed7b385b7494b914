#----------------------------------------------------------------------
# test_wiring.py   wiring capacitance of the extracted cell
#----------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from zinlatch import wiring

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "wiring_small.spice"
COMMITTED = ROOT / "data" / "wiring_strongarm_sa.csv"

# hand sums of the case, fF: every capacitor on the net, then the part to other signal nets
HAND = {
    "p":    (1.0 + 0.5 + 0.2 + 0.01,        0.5 + 0.2),
    "q":    (0.5 + 0.2,                     0.5 + 0.2),
    "lp":   (0.3 + 0.05 + 0.4,              0.3 + 0.05),
    "ln":   (0.3 + 0.05 + 0.7,              0.3 + 0.05),
    "tail": (1.2 + 0.25,                    0.25),
    "clk":  (0.25 + 2.0,                    0.25),
    "inp":  (0.1 + 0.3,                     0.1),
    "inn":  (0.1 + 0.35,                    0.1),
    "outp": (0.6 + 0.08,                    0.08),
    "outn": (0.08 + 0.45,                   0.08),
    "vdd":  (0.4 + 2.0 + 0.45 + 5.0,        0.4 + 2.0 + 0.45),
    "vss":  (1.0 + 0.7 + 1.2 + 0.3 + 0.35 + 0.6 + 5.0, 1.0 + 0.7 + 1.2 + 0.3 + 0.35 + 0.6),
}


def edited(tmp_path, old, new):
    path = tmp_path / "cells.spice"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def without(tmp_path, keep):
    path = tmp_path / "cells.spice"
    path.write_text("".join(line for line in CASE.read_text().splitlines(True) if keep(line)))
    return path


def femto(figures):
    return {net: (total * 1e15, signal * 1e15) for net, (total, signal) in figures.items()}


#----------------------------------------------------------------------
# Extracted netlist
#----------------------------------------------------------------------

def test_case_matches_the_hand_sums():
    figures = femto(wiring.measure(CASE))
    assert set(figures) == set(HAND)
    for net, (total, signal) in HAND.items():
        assert figures[net][0] == pytest.approx(total, abs=1e-9), net
        assert figures[net][1] == pytest.approx(signal, abs=1e-9), net


@pytest.mark.parametrize("line", ["Cw1 p__label0xt1 q__label1xn0 0.5f", "Cw1 q__label1xn0 p__label0xt1 0.5f"])
def test_coupling_counts_fully_on_both_nets_in_either_order(tmp_path, line):
    figures = femto(wiring.measure(edited(tmp_path, "Cw1 p__label0xt1 q__label1xn0 0.5f", line)))
    assert figures["p"] == pytest.approx(HAND["p"])
    assert figures["q"] == pytest.approx(HAND["q"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no such file"):
        wiring.measure(tmp_path / "none.spice")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="Cw6"):
        wiring.measure(edited(tmp_path, "Cw6 ln vss 0.7f", "Cw6 ln vss 0.7x"))


def test_capacitor_without_value_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="Cw6"):
        wiring.measure(edited(tmp_path, "Cw6 ln vss 0.7f", "Cw6 ln vss"))


def test_negative_capacitor_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="Cw6"):
        wiring.measure(edited(tmp_path, "Cw6 ln vss 0.7f", "Cw6 ln vss -0.7f"))


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no subcircuit strongarm_sa"):
        wiring.measure(edited(tmp_path, ".subckt strongarm_sa", ".subckt strongarm_sb"))


def test_unterminated_subcircuit_fails(tmp_path):
    path = without(tmp_path, lambda line: not line.startswith(".ends strongarm_sa"))
    with pytest.raises(wiring.WiringError, match="no .ends"):
        wiring.measure(path)


def test_net_missing_from_the_netlist_fails(tmp_path):
    path = without(tmp_path, lambda line: line.startswith(".subckt") or "outn" not in line)
    path.write_text(path.read_text().replace(" outn vdd", " vdd", 1))
    with pytest.raises(wiring.WiringError, match="'outn' is not in subcircuit"):
        wiring.measure(path)


def test_net_without_capacitor_fails(tmp_path):
    path = without(tmp_path, lambda line: not (line.startswith("C") and "outn" in line))
    with pytest.raises(wiring.WiringError, match="no capacitor touches net 'outn'"):
        wiring.measure(path)


def test_unknown_net_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="a_12_34#"):
        wiring.measure(edited(tmp_path, "Cw6 ln vss 0.7f", "Cw6 ln a_12_34# 0.7f"))


#----------------------------------------------------------------------
# Data file
#----------------------------------------------------------------------

def test_written_file_reads_back_with_its_header(tmp_path):
    out = tmp_path / "wiring.csv"
    wiring.write(CASE, out)
    text = out.read_text()
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *wiring.LAYOUT_SOURCES],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    assert "generated by python3 -m zinlatch.wiring" in text
    assert f"# source {CASE}," in text
    assert f"layout commit {commit} " in text
    assert wiring.read(out) == pytest.approx({net: total for net, (total, _) in HAND.items()}, abs=1e-4)


def test_committed_file_reads():
    figures = wiring.read(COMMITTED)
    assert set(wiring.NETS) <= set(figures)


def written(tmp_path, old, new):
    out = tmp_path / "wiring.csv"
    wiring.write(CASE, out)
    text = out.read_text()
    assert old in text
    out.write_text(text.replace(old, new, 1))
    return out


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no such file"):
        wiring.read(tmp_path / "none.csv")


def test_read_garbled_header_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="first row"):
        wiring.read(written(tmp_path, "net,wiring_ff", "net;wiring_ff"))


def test_read_garbled_value_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="'lp'"):
        wiring.read(written(tmp_path, "lp,0.7500", "lp,0.75x0"))


def test_read_short_row_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="fields"):
        wiring.read(written(tmp_path, "lp,0.7500,0.3500", "lp,0.7500"))


def test_read_unknown_net_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="unknown net 'lx'"):
        wiring.read(written(tmp_path, "lp,0.7500", "lx,0.7500"))


def test_read_duplicate_net_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="'q' is listed twice"):
        wiring.read(written(tmp_path, "p,1.7100", "q,1.7100"))


def test_read_missing_net_fails(tmp_path):
    out = written(tmp_path, "tail,1.4500,0.2500\n", "")
    with pytest.raises(wiring.WiringError, match="no row for net 'tail'"):
        wiring.read(out)


def test_read_negative_value_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="'ln' has a negative"):
        wiring.read(written(tmp_path, "ln,1.0500", "ln,-1.0500"))


def test_read_coupling_above_total_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="'q' couples"):
        wiring.read(written(tmp_path, "q,0.7000,0.7000", "q,0.7000,0.7001"))
