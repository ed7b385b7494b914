#----------------------------------------------------------------------
# test_layoutcheck.py   guard ring, shield and symmetry rules
#----------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from zinlatch import layoutcheck, wiring

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("layoutcheck_cells", ROOT / "tests" / "cases" / "layoutcheck_cells.py")
cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cells)

# sensitivity case: 100 aF on p moves the trip point by +2.0 mV and on q by
# -2.0 mV, so 20 mV/fF and a limit of 150 aF; lp and ln give 22 mV/fF and
# 136.4 aF
SENSITIVITY = """# sensitivity case
case,node,added_af,trip_mv
extracted,,0,1.0
probe,p,100,3.0
probe,q,100,-1.0
probe,lp,100,3.2
probe,ln,100,-1.2
coupling_grounded,,0,0.5
"""
LIMIT_PQ_AF = 150.0
LIMIT_LATCH_AF = 3.0 / 22.0 * 1e3


def judged(tmp_path, case):
    path = cells.write(case, tmp_path / f"{case}.gds")
    return layoutcheck.load_gds(path)


def extracted(tmp_path, capacitance=None, name="cells.spice"):
    """A flat cell with a capacitor to vss on every net, fF."""
    values = {net: 1.0 for net in wiring.NETS}
    values.update(capacitance or {})
    lines = [".subckt strongarm_sa clk inp inn outp outn vdd vss"]
    lines += [f"C{index} {net} vss {value:.6f}f" for index, (net, value) in enumerate(values.items())]
    lines += ["Cvdd vdd vss 1f", ".ends"]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def sensitivity(tmp_path, text=SENSITIVITY):
    path = tmp_path / "sensitivity.csv"
    path.write_text(text)
    return path


#----------------------------------------------------------------------
# Guard ring
#----------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    passed, text = layoutcheck.guard_ring(judged(tmp_path, "clean"))
    assert passed, text
    assert "around all 2 diffusion shapes" in text


def test_cut_ring_names_the_gap(tmp_path):
    passed, text = layoutcheck.guard_ring(judged(tmp_path, "cut_ring"))
    assert not passed
    assert text.startswith("guard ring open on tap near (0.34, 2.50) um, a gap of 1.00 um")
    assert "li1 near (0.34, 2.50)" in text and "met1 near (0.34, 2.50)" in text


def test_ring_on_li1_only_fails(tmp_path):
    passed, text = layoutcheck.guard_ring(judged(tmp_path, "li1_only_ring"))
    assert not passed
    assert text == "guard ring open on met1, which holds no vss shape"


def test_diffusion_outside_the_ring_fails(tmp_path):
    layout = cells.cell()
    top = layout.top_cell()
    top.shapes(layout.layer(*cells.DIFF)).insert(cells.db.Box(-2000, 3000, -1000, 4000))
    path = tmp_path / "outside.gds"
    layout.write(str(path))
    passed, text = layoutcheck.guard_ring(layoutcheck.load_gds(path))
    assert not passed
    assert "no closed vss loop around the 1 diffusion shapes" in text


#----------------------------------------------------------------------
# Shields
#----------------------------------------------------------------------

def shield_of(tmp_path, case, output="outp"):
    return {name: (passed, text) for name, passed, text in layoutcheck.shields(judged(tmp_path, case))}[output]


def test_shields_pass_on_both_outputs(tmp_path):
    results = layoutcheck.shields(judged(tmp_path, "clean"))
    assert [(name, passed) for name, passed, _ in results] == [("outp", True), ("outn", True)]
    assert "100.0 % above, 100.0 % below" in results[0][2]


def test_shield_cut_over_15_percent_fails(tmp_path):
    passed, text = shield_of(tmp_path, "shield_cut_15")
    assert not passed
    assert "85.0 % above, 100.0 % below" in text
    assert shield_of(tmp_path, "shield_cut_15", "outn")[0]


def test_shield_coverage_at_89_percent_fails(tmp_path):
    passed, text = shield_of(tmp_path, "shield_89")
    assert not passed
    assert "89.0 % above" in text


def test_shield_coverage_at_91_percent_passes(tmp_path):
    passed, text = shield_of(tmp_path, "shield_91")
    assert passed, text
    assert "91.0 % above" in text


def test_shield_beyond_the_spacing_is_not_counted(tmp_path):
    passed, text = {name: (ok, text) for name, ok, text in
                    layoutcheck.shields(judged(tmp_path, "clean"), spacing=0.15)}["outp"]
    assert not passed
    assert "0.0 % above, 0.0 % below" in text


def test_covered_length_merges_overlaps():
    assert layoutcheck.covered([(0, 4), (2, 6), (8, 12)], 0, 10) == 8
    assert layoutcheck.covered([(8, 12), (2, 6), (0, 4)], 0, 10) == 8
    assert layoutcheck.covered([], 0, 10) == 0


#----------------------------------------------------------------------
# Unreadable layouts
#----------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(layoutcheck.CheckError, match="nothere.gds: no such file"):
        layoutcheck.load_gds(tmp_path / "nothere.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 20)
    with pytest.raises(layoutcheck.CheckError, match="garbled.gds: not a readable GDS file"):
        layoutcheck.load_gds(path)


def test_gds_without_vss_label_fails(tmp_path):
    layout = cells.cell()
    top = layout.top_cell()
    for layer in (cells.LI1_TEXT, cells.MET1_TEXT):
        top.shapes(layout.layer(*layer)).clear()
    path = tmp_path / "unlabelled.gds"
    layout.write(str(path))
    with pytest.raises(layoutcheck.CheckError, match="no net labelled vss"):
        layoutcheck.guard_ring(layoutcheck.load_gds(path))


#----------------------------------------------------------------------
# Symmetry
#----------------------------------------------------------------------

def symmetric(tmp_path, capacitance):
    return {pair: (passed, text) for pair, passed, text in
            layoutcheck.symmetry(extracted(tmp_path, capacitance), sensitivity(tmp_path))}


@pytest.mark.parametrize("first, second", [("p", "q"), ("q", "p")])
def test_pq_difference_just_past_the_limit_fails(tmp_path, first, second):
    found = symmetric(tmp_path, {first: 1.0 + (LIMIT_PQ_AF + 1) * 1e-3, second: 1.0})
    assert not found["p/q"][0]
    assert "against 150.0 aF (3 mV from capacitance alone at 20.00 mV/fF)" in found["p/q"][1]
    assert found["lp/ln"][0]


def test_pq_difference_just_inside_the_limit_passes(tmp_path):
    found = symmetric(tmp_path, {"p": 1.0, "q": 1.0 + (LIMIT_PQ_AF - 1) * 1e-3})
    assert found["p/q"][0], found["p/q"][1]
    assert "difference -149.0 aF" in found["p/q"][1]


@pytest.mark.parametrize("first, second", [("lp", "ln"), ("ln", "lp")])
def test_latch_difference_just_past_the_limit_fails(tmp_path, first, second):
    found = symmetric(tmp_path, {first: 1.0 + (LIMIT_LATCH_AF + 1) * 1e-3, second: 1.0})
    assert not found["lp/ln"][0]
    assert found["p/q"][0]
    inside = symmetric(tmp_path, {first: 1.0 + (LIMIT_LATCH_AF - 1) * 1e-3, second: 1.0})
    assert inside["lp/ln"][0]


def test_sensitivity_in_mv_per_ff():
    assert layoutcheck.pair_sensitivity({"p": 20.0, "q": -20.0}, "p", "q") == 20.0
    assert layoutcheck.pair_sensitivity({"p": -18.0, "q": 22.0}, "p", "q") == -20.0


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(layoutcheck.CheckError, match="nothere.spice: no such file"):
        layoutcheck.symmetry(tmp_path / "nothere.spice", sensitivity(tmp_path))


def test_garbled_extraction_fails(tmp_path):
    path = extracted(tmp_path)
    path.write_text(path.read_text().replace("C0 p vss 1.000000f", "C0 p vss onef"))
    with pytest.raises(layoutcheck.CheckError, match="not a number"):
        layoutcheck.symmetry(path, sensitivity(tmp_path))


@pytest.mark.parametrize("old, new, message", [
    ("probe,lp,100,3.2\n", "", "no probe row for node 'lp'"),
    ("probe,q,100,-1.0", "probe,q,100,minus one", "row 'probe' has a value that is not a number"),
    ("extracted,,0,1.0\n", "", "no row for the extracted cell"),
    ("case,node,added_af,trip_mv", "case,node,trip_mv", "the first row must be"),
    ("probe,q,100,-1.0", "probe,q,100,2.5", "moves the trip point the same way"),
    ("probe,q,100,-1.0", "probe,q,0,-1.0", "is not a probe"),
])
def test_garbled_sensitivity_fails(tmp_path, old, new, message):
    assert old in SENSITIVITY
    with pytest.raises(layoutcheck.CheckError, match=message):
        layoutcheck.symmetry(extracted(tmp_path), sensitivity(tmp_path, SENSITIVITY.replace(old, new)))


def test_missing_sensitivity_fails(tmp_path):
    with pytest.raises(layoutcheck.CheckError, match="nothere.csv: no such file"):
        layoutcheck.symmetry(extracted(tmp_path), tmp_path / "nothere.csv")


#----------------------------------------------------------------------
# Prediction against the offset row
#----------------------------------------------------------------------

def test_predicted_offset_by_hand(tmp_path):
    # 50 aF more on p at 20 mV/fF and 30 aF more on ln at 22 mV/fF
    path = extracted(tmp_path, {"p": 1.05, "ln": 1.03})
    assert layoutcheck.predicted_offset(path, sensitivity(tmp_path)) == pytest.approx(1.0 - 0.66)


@pytest.mark.parametrize("predicted, measured, expected", [
    (1.0, 1.9, True), (1.9, 1.0, True), (1.0, 2.1, False), (2.1, 1.0, False),
    (-1.0, -1.9, True), (-1.0, -2.1, False), (1.0, -1.0, False), (-1.0, 1.0, False), (0.0, 1.0, False),
])
def test_agreement_within_a_factor_of_two(predicted, measured, expected):
    assert layoutcheck.agrees(predicted, measured) is expected


VALUES = """row,where,value,unit,netlist
offset,"tt, 3sigma of 40 samples",{low},mV,layout
offset,"tt, 3sigma of 40 samples",{high},mV,layout
offset,"ff_hot, 3sigma of 40 samples",-30,mV,layout
offset,"ff_hot, 3sigma of 40 samples",40,mV,layout
"""


@pytest.mark.parametrize("low, high", [(-24.0, 36.0), (36.0, -24.0)])
def test_offset_mean_from_the_values_table(tmp_path, low, high):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.format(low=low, high=high))
    assert layoutcheck.offset_mean(path) == pytest.approx((6.0, 10.0))


@pytest.mark.parametrize("text, message", [
    (VALUES.format(low=-24.0, high="n/a"), "not a number"),
    (VALUES.format(low=-24.0, high=36.0).replace('"tt, 3sigma', '"ss_cold, 3sigma'), "0 offset bounds at tt"),
])
def test_garbled_values_table_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(layoutcheck.CheckError, match=message):
        layoutcheck.offset_mean(path)


#----------------------------------------------------------------------
# Command line
#----------------------------------------------------------------------

def run_check(*arguments):
    return subprocess.run([sys.executable, "-m", "zinlatch.layoutcheck", "check", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_passes_on_a_clean_case(tmp_path):
    result = run_check("--gds", cells.write("clean", tmp_path / "clean.gds"),
                       "--extracted", extracted(tmp_path), "--sensitivity", sensitivity(tmp_path))
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert [line.split()[0] for line in lines] == ["pass"] * 5
    assert len(lines) == 5


def test_command_fails_on_a_cut_ring(tmp_path):
    result = run_check("--gds", cells.write("cut_ring", tmp_path / "cut.gds"),
                       "--extracted", extracted(tmp_path), "--sensitivity", sensitivity(tmp_path))
    assert result.returncode == 1
    assert "FAIL  guard ring     guard ring open on tap near" in result.stdout


def test_command_fails_when_inputs_are_missing(tmp_path):
    result = run_check("--gds", tmp_path / "nothere.gds", "--extracted", tmp_path / "nothere.spice",
                       "--sensitivity", sensitivity(tmp_path))
    assert result.returncode == 1
    assert result.stdout.count("FAIL") == 5
    assert "cannot be judged: " in result.stdout and "nothere.gds: no such file" in result.stdout
    assert "nothere.spice: no such file" in result.stdout


#----------------------------------------------------------------------
# The drawn cell
#----------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    result = subprocess.run(["make", "-s", "gds"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    folder = tmp_path_factory.mktemp("drawn")
    layout = cells.db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "strongarm_sa.gds"))
    layout.top_cell().flatten(True)
    return layout, folder


def edited_drawing(drawn, name, edit):
    layout, folder = drawn
    copy = layout.dup()
    edit(copy, copy.top_cell())
    path = folder / f"{name}.gds"
    copy.write(str(path))
    return layoutcheck.load_gds(path)


def test_drawn_cell_passes_ring_and_shields(drawn):
    cell = edited_drawing(drawn, "as_drawn", lambda layout, top: None)
    assert layoutcheck.guard_ring(cell)[0]
    assert all(passed for _, passed, _ in layoutcheck.shields(cell))


def test_drawn_cell_without_a_metal_1_ring_fails(drawn):
    def strip(layout, top):
        met1 = layout.layer(*cells.MET1)
        ring = cells.db.Region(top.shapes(met1)).merged()
        box = ring.bbox()
        frame = cells.db.Region(box) - cells.db.Region(box.enlarged(-300, -300))
        top.shapes(met1).clear()
        top.shapes(met1).insert(ring - frame)
        # the vss pin was on the metal 1 ring, so the li1 ring takes the name
        top.shapes(layout.layer(*cells.LI1_TEXT)).insert(cells.db.Text("vss", cells.db.Trans(box.left + 115, box.center().y)))
    passed, text = layoutcheck.guard_ring(edited_drawing(drawn, "no_met1_ring", strip))
    assert not passed
    assert text.startswith("guard ring open on met1")


def test_drawn_cell_with_a_shield_cut_over_15_percent_fails(drawn):
    def cut(layout, top):
        met2 = layout.layer(*cells.MET2)
        cell = layoutcheck.load_gds(ROOT / "build" / "gds" / "strongarm_sa.gds")
        wire = layoutcheck.net_shapes(cell, "outp", "met2").bbox()
        inner = wire.right
        gap = cells.db.Box(inner - round(0.16 * wire.width()), wire.top, inner + 500, wire.top + 400)
        shapes = cells.db.Region(top.shapes(met2)) - cells.db.Region(gap)
        top.shapes(met2).clear()
        top.shapes(met2).insert(shapes)
    found = {name: (passed, text) for name, passed, text in layoutcheck.shields(edited_drawing(drawn, "cut_shield", cut))}
    assert not found["outp"][0]
    assert "84.0 % above, 100.0 % below" in found["outp"][1]
    assert found["outn"][0]
