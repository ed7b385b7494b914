#----------------------------------------------------------------------
# test_bench_conditions.py   spec file edits reaching the built benches
#----------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

import decks
from zinlatch import benches, conditions, runs, sizes, spec

COPIED = ("Makefile", "xschem", "zinlatch", "specs", "signoff/strongarm.limits.toml")
NETLIST = decks.ROOT / "build" / "netlist" / "strongarm_sa.spice"
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy of the project's sources, without its build folder."""
    root = tmp_path_factory.mktemp("project")
    for name in COPIED:
        source, target = decks.ROOT / name, root / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, target)
    return root


def make_benches(root, *arguments):
    return subprocess.run(["make", "--no-print-directory", "benches", *arguments], cwd=root, capture_output=True,
                          text=True, timeout=None)


def edit_spec(root, old, new):
    path = root / "specs" / "strongarm.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def cell():
    return runs.SUBCKT.search(decks.need(NETLIST).read_text())[0]


def decision_tt(folder, benches_folder):
    """Figures of the decision bench at tt on the schematic, as built in benches_folder."""
    body = runs.bench_body("decision", TT["vdd"], benches_folder)
    decks.run(folder, "decision bench at tt, schematic", [*decks.kit_lines(), cell()], body)
    delay, energy = conditions.decision_levels(benches_folder / "conditions.spice")
    lines, notes = benches.decision_report(folder, TT["vdd"], delay, energy)
    assert notes == []
    return dict(lines)


def pull_up_current(folder):
    """Drain current (A) of the output inverter's PMOS at tt, gate at 0 V and drain at vdd/2."""
    inverter = sizes.load(decks.ROOT / "sizes" / "strongarm_sa.toml")["inverter_p"]
    assert inverter["nf"] == 1
    lines = [f"Xp out 0 vdd vdd sky130_fd_pr__pfet_01v8 L={inverter['l']} W={inverter['w']} nf=1",
             f"Vdd vdd 0 {TT['vdd']}", f"Vout out 0 {TT['vdd'] / 2}",
             ".control", "op", "echo pull_up = $&i(vout)", ".endc"]
    printed = decks.run(folder, "pull-up current at tt", decks.kit_lines(), "\n".join(lines))
    return float(re.search(r"^pull_up = (\S+)$", printed, re.MULTILINE)[1])


#----------------------------------------------------------------------
# Load
#----------------------------------------------------------------------

# The extra 10 fF is charged to the 50 % point by the winning side's
# output PMOS, so the delay rises by about 10 fF * vdd/2 over its current.
def test_load_of_30_fF_reaches_the_decision_deck_and_slows_the_decision(project, tmp_path):
    built = project / "build" / "benches"
    assert make_benches(project).returncode == 0
    plain = decision_tt(tmp_path / "20fF", built)

    edit_spec(project, "output_ff = 20", "output_ff = 30")
    made = make_benches(project)
    assert made.returncode == 0, made.stderr
    assert "xschem" in made.stdout
    body = runs.bench_body("decision", TT["vdd"], built)
    assert re.findall(r"(?m)^Cout[pn] out[pn] 0 \{cload\}", body) and ".param cload=30f\n" in body
    loaded = decision_tt(tmp_path / "30fF", built)

    hand = 10e-15 * TT["vdd"] / 2 / pull_up_current(tmp_path / "pull_up")
    rise = (loaded["delay_ps"] - plain["delay_ps"]) * 1e-12
    print(f"tt delay {plain['delay_ps']:.1f} ps at 20 fF, {loaded['delay_ps']:.1f} ps at 30 fF: "
          f"rise {rise * 1e12:.1f} ps against {hand * 1e12:.1f} ps by hand")
    assert hand / 2 < rise < 2 * hand
    edit_spec(project, "output_ff = 30", "output_ff = 20")


#----------------------------------------------------------------------
# Common mode
#----------------------------------------------------------------------

def test_common_mode_50_mV_below_vdd_reaches_the_offset_deck(project, tmp_path):
    edit_spec(project, "common_below_vdd_mv     = 25", "common_below_vdd_mv     = 50")
    made = make_benches(project)
    assert made.returncode == 0, made.stderr
    body = runs.bench_body("offset", TT["vdd"], project / "build" / "benches")
    control = re.compile(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n")
    assert len(control.findall(body)) == 1
    body = control.sub(lambda _: ".control\nop\nlet common = (v(inp) + v(inn)) / 2\necho common = $&common\n.endc\n", body)
    printed = decks.run(tmp_path, "offset bench operating point at tt", [*decks.kit_lines(), cell()], body)
    assert float(re.search(r"^common = (\S+)$", printed, re.MULTILINE)[1]) == pytest.approx(TT["vdd"] - 0.05, abs=1e-9)
    edit_spec(project, "common_below_vdd_mv     = 50", "common_below_vdd_mv     = 25")


# The spec file puts a decision of vdiff at vdd - vdiff/2, and the bench
# holds vdd - common_below_vdd_mv at every level (an open item).
@pytest.mark.parametrize("differential_mv", [
    50,
    pytest.param(5, marks=pytest.mark.xfail(strict=True, reason="listed miss: the decision bench runs 5 mV at "
                                            "vdd - 25 mV, not vdd - 2.5 mV (strongarm:spec:energy in signoff/pending)")),
])
def test_decision_deck_common_mode_is_that_of_the_spec(tmp_path, differential_mv):
    loaded = spec.load(decks.ROOT / "specs" / "strongarm.toml")
    body = decks.bench_body("decision", TT["vdd"]).replace(".param vid=0\n", f".param vid={differential_mv / 1e3:g}\n")
    control = re.compile(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n")
    assert len(control.findall(body)) == 1
    body = control.sub(lambda _: ".control\nop\nlet common = (v(inp) + v(inn)) / 2\necho common = $&common\n.endc\n", body)
    printed = decks.run(tmp_path, "decision bench operating point at tt", [*decks.kit_lines(), cell()], body)
    common = float(re.search(r"^common = (\S+)$", printed, re.MULTILINE)[1])
    assert common == pytest.approx(loaded.common_mode_v(TT["vdd"], differential_mv), abs=1e-9)


#----------------------------------------------------------------------
# Spec files that stop the benches
#----------------------------------------------------------------------

@pytest.mark.parametrize("edit, spec_name, words", [
    (None, "specs/none.toml", ["specs/none.toml", "no such spec file"]),
    (("output_ff = 20", 'output_ff = "twenty"'), "specs/garbled.toml", ["specs/garbled.toml", "load.output_ff"]),
    (("duty_pct  = 50", "duty_pct  = 99"), "specs/garbled.toml", ["specs/garbled.toml", "enable.duty_pct"]),
    (("[load]", "[load"), "specs/garbled.toml", ["specs/garbled.toml", "line"]),
    (("clkbuf_4", "clkbuf_8"), "specs/garbled.toml", ["specs/garbled.toml", "enable.driver", "decision.spice"]),
])
def test_missing_or_garbled_spec_stops_the_benches(project, edit, spec_name, words):
    if edit:
        text = (project / "specs" / "strongarm.toml").read_text()
        assert edit[0] in text
        (project / spec_name).write_text(text.replace(edit[0], edit[1], 1))
    made = make_benches(project, f"SPEC={spec_name}")
    assert made.returncode != 0
    for word in words:
        assert word in made.stderr, made.stderr
    left = "decision.spice" if edit and "clkbuf_8" in edit[1] else "conditions.spice"
    assert not (project / "build" / "benches" / left).exists()
    (project / spec_name).unlink(missing_ok=True)
