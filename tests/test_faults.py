#----------------------------------------------------------------------
# test_faults.py   planted fault patches and the faults they build
#----------------------------------------------------------------------

import collections
import json
import os
import re
import shlex
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

import decks
from test_layout import project_copy
from zinlatch import runs, sizes, wiring

ROOT = decks.ROOT
CONFIG = "signoff/strongarm.toml"
FAULTS = {entry["name"]: entry for entry in tomllib.loads((ROOT / CONFIG).read_text())["fault"]}
REPORT = Path("build") / "signoff" / Path(CONFIG).stem / "report.json"
NETLIST = Path("build") / "netlist" / f"{wiring.CELL}.spice"
EXTRACTED = Path("build") / "extracted" / f"{wiring.CELL}.spice"
GDS = Path("build") / "gds" / f"{wiring.CELL}.gds"

HEADER = re.compile(r"Deliberate test bug, for the (\w+) fault\b")
TIMEOUT = 600

# gate   channel
INPUT_PAIR = {
    "inp": {"p", "tail"},
    "inn": {"q", "tail"},
}
# well below the 5 nm grid, um
WIDTH_TOLERANCE = 0.001

Fet = collections.namedtuple("Fet", "name drain gate source model width fingers")

# Hierarchy is flattened and coupling left out, since only the nets are read.
MAGIC_EXTRACT = """\
crashbackups stop
drc off
if {{[catch {{
    gds read {gds}
    load {cell}
    select top cell
    expand
    extract do local
    extract no capacitance
    extract no coupling
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o {netlist}
}} problem]}} {{ puts "extraction failed: $problem" }} else {{ puts "extraction done" }}
quit -noprompt
"""


#----------------------------------------------------------------------
# Tools and runs
#----------------------------------------------------------------------

def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")
    return name


def run(command, folder, environment=None):
    # patch asks on stdin for a file that it cannot find
    tool(command[0])
    return subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=TIMEOUT)


def output_tail(result):
    return (result.stdout + result.stderr)[-2000:]


@pytest.fixture(scope="module")
def environment(tmp_path_factory):
    # xschem writes no netlist where HOME has no .xschem
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    decks.need(decks.LIBRARY / "libs.tech" / "magic" / "sky130A.magicrc")
    return dict(os.environ, HOME=str(home))


#----------------------------------------------------------------------
# Patches
#----------------------------------------------------------------------

def patched_files(text):
    return re.findall(r"^\+\+\+ b/(\S+)", text, re.MULTILINE)


def header_problems(text, name):
    """What keeps a patch's first line from naming it as the deliberate test bug of the fault."""
    found = HEADER.match(text)
    if not found:
        return ["its first line does not say it is a deliberate test bug"]
    problems = []
    if found.group(1) != name:
        problems.append(f"its first line names the fault {found.group(1)}, not {name}")
    if not patched_files(text):
        problems.append("it patches no file")
    return problems


def applies(patch, folder=ROOT):
    """Dry run of a patch without fuzz; fails the test where any hunk is rejected."""
    # A dry run writes nothing, so the project itself stands in for a clean copy.
    checked = run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], folder)
    if checked.returncode != 0:
        pytest.fail(f"{patch.name} does not apply without fuzz:\n{output_tail(checked)}")
    return checked.stdout


def planted(folder, name, environment):
    """A copy of the project with the fault's patch applied and its build run."""
    entry = FAULTS[name]
    patch = ROOT / entry["patch"]
    copy = project_copy(folder)
    applied = run(["patch", "-p1", "-F0", "-i", str(patch)], copy)
    if applied.returncode != 0:
        pytest.fail(f"{patch.name} does not apply without fuzz:\n{output_tail(applied)}")
    for path in patched_files(patch.read_text()):
        if (copy / path).read_bytes() == (ROOT / path).read_bytes():
            pytest.fail(f"{patch.name} left {path} as it was")

    built = run(shlex.split(entry["build"]), copy, environment)
    if built.returncode != 0:
        pytest.fail(f"{entry['build']} failed with {patch.name} applied:\n{output_tail(built)}")
    return copy


def test_configuration_lists_the_faults_built_here():
    assert set(FAULTS) == {"output_short", "half_width_input", "cut_guard_ring"}


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_patch_says_it_is_a_deliberate_test_bug(name):
    text = decks.need(ROOT / FAULTS[name]["patch"]).read_text()
    assert header_problems(text, name) == []


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_patch_applies_without_fuzz(name):
    patch = decks.need(ROOT / FAULTS[name]["patch"])
    output = applies(patch)
    for path in patched_files(patch.read_text()):
        assert f"checking file {path}" in output


#----------------------------------------------------------------------
# Broken patches
#----------------------------------------------------------------------

def with_context_moved(text):
    """The patch with the first context line of its first hunk edited, as a redraw would."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("@@"))
    context = next(index for index, line in enumerate(lines) if index > start and line.startswith(" ") and line.strip())
    lines[context] += "  # moved by a redraw"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_patch_with_one_context_line_moved_is_refused(tmp_path, name):
    broken = tmp_path / f"{name}.patch"
    broken.write_text(with_context_moved((ROOT / FAULTS[name]["patch"]).read_text()))
    with pytest.raises(pytest.fail.Exception, match=f"{name}.patch does not apply without fuzz"):
        applies(broken)


def test_patch_of_a_missing_file_is_refused(tmp_path):
    text = (ROOT / FAULTS["output_short"]["patch"]).read_text()
    broken = tmp_path / "output_short.patch"
    broken.write_text(text.replace("layout/strongarm_sa.tcl", "layout/nothere.tcl"))
    with pytest.raises(pytest.fail.Exception, match="does not apply"):
        applies(broken)


def test_header_without_the_deliberate_bug_line_fails():
    text = (ROOT / FAULTS["cut_guard_ring"]["patch"]).read_text()
    assert header_problems(text.split("\n", 1)[1], "cut_guard_ring") == [
        "its first line does not say it is a deliberate test bug"]


def test_header_naming_another_fault_fails():
    text = (ROOT / FAULTS["output_short"]["patch"]).read_text()
    assert header_problems(text, "cut_guard_ring") == [
        "its first line names the fault output_short, not cut_guard_ring"]


#----------------------------------------------------------------------
# Netlists and the LVS report
#----------------------------------------------------------------------

def fets(path):
    """Every fet of the cell in a SPICE netlist, on nets without Magic's resistor piece suffixes."""
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"{path}: no such file")
    found = []
    for line in runs.joined(path.read_text()):
        if not line.startswith(("X", "x")):
            continue
        try:
            name, nets, model, parameters = runs.instance_fields(line)
            drain, gate, source, _ = map(wiring.net_of, nets)
            found.append(Fet(name, drain, gate, source, model, float(parameters["w"]), int(parameters.get("nf", 1))))
        except (runs.RunError, KeyError, ValueError):
            pytest.fail(f"{path}: not a fet with a width: {line[:100]!r}")
    if not found:
        pytest.fail(f"{path}: no fet")
    return found


def gated_width(found, gate, channel):
    """Total width of the fets gated by gate, um; fails where none is or one lies off the channel."""
    gated = [fet for fet in found if fet.gate == gate]
    if not gated:
        pytest.fail(f"no fet is gated by {gate}")
    for fet in gated:
        if {fet.drain, fet.source} != channel:
            pytest.fail(f"{fet.name}, gated by {gate}, lies between {fet.drain} and {fet.source}")
    return sum(fet.width for fet in gated)


def half_width_problems(found, full):
    widths = {gate: gated_width(found, gate, channel) for gate, channel in INPUT_PAIR.items()}
    problems = []
    if abs(widths["inp"] - full / 2) > WIDTH_TOLERANCE:
        problems.append(f"Minp (gate inp) is {widths['inp']:g} um wide, not {full / 2:g}")
    if abs(widths["inn"] - full) > WIDTH_TOLERANCE:
        problems.append(f"Minn (gate inn) is {widths['inn']:g} um wide, not {full:g}")
    return problems


def signatures(found, renamed=None):
    """Each kind of fet as its gate and channel nets; fets gated by a rail (dummies) are left out."""
    renamed = renamed or {}

    def net(name):
        return renamed.get(name, name)

    return {f"{fet.model.split('__')[-1]} gated by {net(fet.gate)} between "
            + " and ".join(sorted({net(fet.drain), net(fet.source)}))
            for fet in found if fet.gate not in wiring.SUPPLIES}


def short_problems(extracted, schematic):
    """What keeps an extraction from being the schematic with outp and lp joined into one net."""
    nets = {name for fet in extracted for name in (fet.drain, fet.gate, fet.source)}
    kept = [name for name in ("lp", "outp") if name in nets]
    if len(kept) != 1:
        return [f"the extraction has {' and '.join(kept) or 'neither lp nor outp'} as nets of their own"]
    joined = signatures(schematic, {"lp": kept[0], "outp": kept[0]})
    found = signatures(extracted)
    return ([f"no {text}" for text in sorted(joined - found)]
            + [f"{text}, which the schematic lacks" for text in sorted(found - joined)])


def magic_extraction(folder, gds):
    """Magic's own flat extraction of a GDS, with its labels as drawn."""
    rcfile = decks.need(decks.LIBRARY / "libs.tech" / "magic" / "sky130A.magicrc")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "extracted.spice"
    script = folder / "extract.tcl"
    script.write_text(MAGIC_EXTRACT.format(gds=decks.need(gds), cell=wiring.CELL, netlist=netlist.name))
    result = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], folder)
    if "extraction done" not in result.stdout or not netlist.is_file():
        pytest.fail(f"Magic did not extract {gds}:\n{output_tail(result)}")
    return fets(netlist)


def lvs_check(copy):
    """The lvs section of signoff's report in a copy; fails where it is missing or unread."""
    path = copy / REPORT
    if not path.is_file():
        pytest.fail(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        pytest.fail(f"{path}: not JSON ({error})")
    check = report.get("checks", {}).get("lvs") if isinstance(report, dict) else None
    if not isinstance(check, dict) or check.get("status") not in ("pass", "fail") or not check.get("items"):
        pytest.fail(f"{path}: no judged lvs check")
    return check


def cell_item(check):
    items = [item for item in check["items"] if item.get("name") == wiring.CELL]
    if len(items) != 1:
        pytest.fail(f"the lvs check has {len(items)} items for {wiring.CELL}")
    return items[0]


def judge_lvs(copy, environment):
    judged = run(["signoff", "run", CONFIG, "--only", "lvs"], copy, environment)
    return judged, lvs_check(copy)


#----------------------------------------------------------------------
# Half-width input
#----------------------------------------------------------------------

@pytest.fixture(scope="module")
def half_width(tmp_path_factory, environment):
    copy = planted(tmp_path_factory.mktemp("half_width_input"), "half_width_input", environment)
    extracted = run(["signoff", "extract", CONFIG], copy, environment)
    return copy, extracted


def full_width():
    return sizes.load(ROOT / "sizes" / "strongarm_sa.toml")["input"]


def test_half_width_netlist_has_minp_at_half_width_in_one_finger(half_width):
    copy, _ = half_width
    found = fets(copy / NETLIST)
    assert half_width_problems(found, full_width()["w"]) == []
    by_name = {fet.name: fet for fet in found}
    assert by_name["XMinp"].fingers == 1
    assert by_name["XMinn"].fingers == full_width()["nf"]


def test_half_width_extraction_has_minp_at_half_width(half_width):
    copy, extracted = half_width
    assert extracted.returncode == 0, output_tail(extracted)
    assert half_width_problems(fets(copy / EXTRACTED), full_width()["w"]) == []


def test_half_width_layout_stays_lvs_clean(half_width, environment):
    copy, _ = half_width
    judged, check = judge_lvs(copy, environment)
    assert judged.returncode == 0, output_tail(judged)
    assert check["status"] == "pass"
    assert all(item["status"] == "pass" for item in check["items"]), check["items"]
    assert cell_item(check)["status"] == "pass"


def test_clean_netlist_fails_the_half_width_check():
    full = full_width()["w"]
    found = fets(decks.need(ROOT / NETLIST))
    assert half_width_problems(found, full) == [f"Minp (gate inp) is {full:g} um wide, not {full / 2:g}"]


def write_pair(tmp_path, minp, minn):
    path = tmp_path / "pair.spice"
    lines = [f".subckt {wiring.CELL} clk inp inn outp outn vdd vss"]
    lines += [f"X{index} p__a inp__b tail__c vss sky130_fd_pr__nfet_01v8 w={width} l=0.3"
              for index, width in enumerate(minp)]
    lines += [f"X{10 + index} tail__d inn q__e vss sky130_fd_pr__nfet_01v8 w={width} l=0.3"
              for index, width in enumerate(minn)]
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


@pytest.mark.parametrize("minp, minn, problems", [
    ([2.28], [2.28, 2.28], []),
    ([2.285], [2.28, 2.28], ["Minp (gate inp) is 2.285 um wide, not 2.28"]),
    ([2.28, 2.28], [2.28], ["Minp (gate inp) is 4.56 um wide, not 2.28", "Minn (gate inn) is 2.28 um wide, not 4.56"]),
    ([2.28], [2.28], ["Minn (gate inn) is 2.28 um wide, not 4.56"]),
])
def test_half_width_check_at_and_past_its_width(tmp_path, minp, minn, problems):
    assert half_width_problems(fets(write_pair(tmp_path, minp, minn)), 4.56) == problems


def test_half_width_check_fails_without_an_inp_gate(tmp_path):
    path = write_pair(tmp_path, [2.28], [2.28, 2.28])
    path.write_text(path.read_text().replace("inp__b", "vss__b"))
    with pytest.raises(pytest.fail.Exception, match="no fet is gated by inp"):
        half_width_problems(fets(path), 4.56)


def test_half_width_check_fails_on_an_input_off_its_channel(tmp_path):
    path = write_pair(tmp_path, [2.28], [2.28, 2.28])
    path.write_text(path.read_text().replace("p__a", "lp__a"))
    with pytest.raises(pytest.fail.Exception, match="gated by inp, lies between lp and tail"):
        half_width_problems(fets(path), 4.56)


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="nothere.spice: no such file"):
        fets(tmp_path / "nothere.spice")
    path = write_pair(tmp_path, [2.28], [2.28, 2.28])
    path.write_text(path.read_text().replace("w=2.28", "w=wide", 1))
    with pytest.raises(pytest.fail.Exception, match="not a fet with a width"):
        fets(path)


#----------------------------------------------------------------------
# Output short
#----------------------------------------------------------------------
# signoff extract writes no netlist for a layout that fails the match,
# so the short is read from Magic's own extraction of the copy's GDS.

@pytest.fixture(scope="module")
def output_short(tmp_path_factory, environment):
    folder = tmp_path_factory.mktemp("output_short")
    copy = planted(folder, "output_short", environment)
    return copy, magic_extraction(folder / "magic", copy / GDS)


def test_output_short_joins_outp_and_lp(output_short):
    copy, extracted = output_short
    assert short_problems(extracted, fets(copy / NETLIST)) == []


def test_output_short_fails_lvs(output_short, environment):
    copy, _ = output_short
    judged, check = judge_lvs(copy, environment)
    assert judged.returncode != 0
    assert check["status"] == "fail"
    item = cell_item(check)
    assert item["status"] == "fail"
    assert re.search(r"\boutp\b", item["text"]) and re.search(r"\blp\b", item["text"]), item["text"]


def test_clean_layout_keeps_outp_and_lp_apart(tmp_path):
    extracted = magic_extraction(tmp_path, ROOT / GDS)
    schematic = fets(decks.need(ROOT / NETLIST))
    assert signatures(extracted) == signatures(schematic)
    assert short_problems(extracted, schematic) == ["the extraction has lp and outp as nets of their own"]


def test_short_onto_another_net_fails():
    schematic = fets(decks.need(ROOT / NETLIST))
    elsewhere = [fet._replace(**{terminal: "ln" for terminal in ("drain", "gate", "source")
                                 if getattr(fet, terminal) == "outp"}) for fet in schematic]
    problems = short_problems(elsewhere, schematic)
    assert "no pfet_01v8 gated by lp between lp and vdd" in problems
    assert "nfet_01v8 gated by lp between ln and vss, which the schematic lacks" in problems


def test_lvs_report_missing_or_garbled_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="report.json: no such file"):
        lvs_check(tmp_path)
    path = tmp_path / REPORT
    path.parent.mkdir(parents=True)
    path.write_text('{"checks": {"lvs": ')
    with pytest.raises(pytest.fail.Exception, match="not JSON"):
        lvs_check(tmp_path)
    path.write_text(json.dumps({"checks": {"drc": {"status": "pass", "items": [{}]}}}))
    with pytest.raises(pytest.fail.Exception, match="no judged lvs check"):
        lvs_check(tmp_path)
    path.write_text(json.dumps({"checks": {"lvs": {"status": "pass", "items": []}}}))
    with pytest.raises(pytest.fail.Exception, match="no judged lvs check"):
        lvs_check(tmp_path)


#----------------------------------------------------------------------
# Cut guard ring
#----------------------------------------------------------------------

def says_problems(result, says):
    lines = (result.stdout + result.stderr).splitlines()
    problems = [] if result.returncode != 0 else ["the command passed"]
    if not any(says in line and line.startswith("FAIL") for line in lines):
        problems.append(f"no FAIL line says {says!r}")
    return problems


def test_cut_guard_ring_says_guard_ring_open(tmp_path_factory, environment):
    entry = FAULTS["cut_guard_ring"]
    copy = planted(tmp_path_factory.mktemp("cut_guard_ring"), "cut_guard_ring", environment)
    checked = run(shlex.split(entry["command"]), copy, environment)
    assert says_problems(checked, entry["says"]) == [], output_tail(checked)


@pytest.mark.parametrize("status, text, problems", [
    (1, "FAIL  guard ring     guard ring open on tap near (0.21, 2.39) um\n", []),
    (0, "FAIL  guard ring     guard ring open on tap near (0.21, 2.39) um\n", ["the command passed"]),
    (1, "pass  guard ring     closed vss loop\nFAIL  shield outp\n", ["no FAIL line says 'guard ring open'"]),
])
def test_says_check(status, text, problems):
    result = subprocess.CompletedProcess([], status, text, "")
    assert says_problems(result, "guard ring open") == problems
