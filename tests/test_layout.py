#----------------------------------------------------------------------
# test_layout.py   layout generator: its sizes, refusals and range
#----------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

import decks
from zinlatch import sizes

ROOT = decks.ROOT
SCRIPT = ROOT / "layout" / "strongarm_sa.tcl"
RANGE = ("layout_smallest.toml", "layout_largest.toml", "layout_no_pq.toml")


def magic(tmp_path, sizes_path):
    """Run the generator in tmp_path on a sizes file; (exit status, log, GDS written)."""
    rcfile = decks.need(decks.LIBRARY / "libs.tech" / "magic" / "sky130A.magicrc")
    environment = dict(os.environ, SIZES=str(sizes_path))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=None)
    gds = tmp_path / "build" / "gds" / "strongarm_sa.gds"
    return result.returncode, result.stdout + result.stderr, gds.is_file() and gds.stat().st_size > 0


def project_copy(tmp_path):
    """A copy of the project without its build, for runs that write build/."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    return copy


def edited(tmp_path, old, new):
    text = (ROOT / "sizes" / "strongarm_sa.toml").read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


#----------------------------------------------------------------------
# The drawn point
#----------------------------------------------------------------------

def test_views_are_drawn_from_the_sizers_point():
    drawn = sizes.load(ROOT / "sizes" / "strongarm_sa.toml")
    sized = sizes.load(ROOT / "sizes" / "strongarm_sa.sized.toml")
    assert drawn.topology == sized.topology
    assert dict(drawn) == dict(sized)


#----------------------------------------------------------------------
# Refusals
#----------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("w     = 6.00", "w     = 6.002", r"\[input\] w = 6.002 um is off the 5 nm grid"),
    ("w     = 0.42", "w     = 0.415", r"\[latch_p\] finger of 0.415 x 0.15 um is below the kit minimum"),
    ("l     = 0.3", "l     = 0.145", r"\[input\] finger of 3.0 x 0.145 um is below the kit minimum"),
    ("nf    = 2", "nf    = 4", r"\[input\] has nf = 4, the floorplan draws 2"),
    ("pq_precharge = true", 'pq_precharge = true\ntail = "two_step"', r"two-step tail is not drawn"),
    ("w     = 6.00", "w     = four", r"\[input\] w and l must be numbers"),
])
def test_generator_refuses_and_names_the_entry(tmp_path, old, new, message):
    status, log, written = magic(tmp_path, edited(tmp_path, old, new))
    assert status != 0 and not written
    assert re.search(message, log), log[-400:]


def test_generator_refuses_a_missing_sizes_file(tmp_path):
    status, log, written = magic(tmp_path, tmp_path / "none.toml")
    assert status != 0 and not written
    assert "none.toml: no such file" in log


#----------------------------------------------------------------------
# Range
#----------------------------------------------------------------------
# Each sizes file at a corner of the sizer's bounds is drawn in a copy of
# the project and judged by signoff's DRC and LVS there.

@pytest.mark.parametrize("case", RANGE)
def test_generator_range_is_drc_and_lvs_clean(tmp_path, case):
    copy = project_copy(tmp_path)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home))
    sizes_path = f"tests/cases/{case}"
    built = subprocess.run(["make", "views", f"SIZES={sizes_path}"], cwd=copy, env=environment,
                           capture_output=True, text=True, timeout=None)
    assert built.returncode == 0, built.stdout[-600:] + built.stderr[-600:]
    judged = subprocess.run(["signoff", "run", "signoff/strongarm.toml", "--only", "drc,lvs"], cwd=copy,
                            env=environment, capture_output=True, text=True, timeout=None)
    lines = judged.stdout.splitlines()
    assert any(line.startswith("PASS  drc") for line in lines), judged.stdout[-1500:]
    assert any(line.startswith("PASS  lvs") for line in lines), judged.stdout[-1500:]


def test_make_gds_refuses_a_width_off_the_grid(tmp_path):
    copy = project_copy(tmp_path)
    bad = edited(tmp_path, "w     = 6.00", "w     = 6.002")
    made = subprocess.run(["make", "gds", f"SIZES={bad}"], cwd=copy, capture_output=True, text=True, timeout=None)
    assert made.returncode != 0
    assert "[input] w = 6.002 um is off the 5 nm grid" in made.stdout + made.stderr
    assert not (copy / "build" / "gds" / "strongarm_sa.gds").exists()
