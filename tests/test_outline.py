#----------------------------------------------------------------------
# test_outline.py   outline formula against the layout generator
#----------------------------------------------------------------------

import pytest

from test_layout import edited, magic
import decks
from zinlatch import outline, sizes

ROOT = decks.ROOT
CASES = ROOT / "tests" / "cases"


def drawn(tmp_path, sizes_path):
    status, log, written = magic(tmp_path, sizes_path)
    assert status == 0 and written, log[-2000:]
    return outline.printed_outline(log)


def formula(sizes_path):
    return outline.outline(dict(sizes.load(sizes_path)))


#----------------------------------------------------------------------
# Against the generator
#----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["layout_smallest.toml", "layout_largest.toml", "layout_no_pq.toml"])
def test_range_cases_match_the_generator(tmp_path, name):
    width, height = drawn(tmp_path, CASES / name)
    ours = formula(CASES / name)
    assert ours == pytest.approx((width, height), abs=1e-6)
    assert ours[0] * ours[1] == pytest.approx(width * height, rel=0.005)


def test_block_matches_the_generator(tmp_path):
    path = ROOT / "sizes" / "strongarm_sa.toml"
    assert formula(path) == pytest.approx(drawn(tmp_path, path), abs=1e-6)


# The width is the greatest of the quad, the NMOS latch and the PMOS row
# with the inverters. Each case makes another one the greatest.
@pytest.mark.parametrize("old, new", [
    ("w     = 6.00", "w     = 9.60"),
    ("w     = 3.85", "w     = 5.20"),
])
def test_each_row_can_set_the_width(tmp_path, old, new):
    path = edited(tmp_path, old, new)
    block = formula(ROOT / "sizes" / "strongarm_sa.toml")
    width, height = drawn(tmp_path, path)
    ours = formula(path)
    assert ours == pytest.approx((width, height), abs=1e-6)
    assert ours[0] > block[0]


#----------------------------------------------------------------------
# Refusals
#----------------------------------------------------------------------

def test_a_finger_count_the_floorplan_does_not_draw_is_refused():
    table = dict(sizes.load(ROOT / "sizes" / "strongarm_sa.toml"))
    table["latch_n"] = dict(table["latch_n"], nf=2)
    with pytest.raises(outline.OutlineError, match=r"\[latch_n\] has nf = 2"):
        outline.outline(table)


def test_a_missing_role_is_refused():
    table = dict(sizes.load(ROOT / "sizes" / "strongarm_sa.toml"))
    del table["inverter_n"]
    with pytest.raises(outline.OutlineError, match=r"no \[inverter_n\]"):
        outline.outline(table)


@pytest.mark.parametrize("log", ["", "strongarm_sa.tcl: outline 12.5 x 7.74 um\nstrongarm_sa.tcl: outline 12.5 x 7.74 um",
                                 "strongarm_sa.tcl: outline 12.5 x seven um"])
def test_a_missing_or_garbled_outline_line_is_refused(log):
    with pytest.raises(outline.OutlineError):
        outline.printed_outline(log)
