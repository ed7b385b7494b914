#----------------------------------------------------------------------
# test_energy_hand.py   decision bench energy against hand figures
#----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from zinlatch import benches, estimate, sizes

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "decision.spice"
NETLIST = ROOT / "build" / "netlist" / "strongarm_sa.spice"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
VDD = 1.8
LOAD = 20e-15


def run(folder, load):
    for needed in (DECK, NETLIST, LIBRARY / "libs.tech"):
        if not needed.exists():
            pytest.fail(f"{needed} is missing: run 'make' first, with PDK_ROOT set")
    body = re.sub(r"(?ms)^\.subckt strongarm_sa\b.*?^\.ends\b[^\n]*\n", "", DECK.read_text()).replace("\n.end\n", "\n")
    body = re.sub(r"(?m)^(Cout[pn] \S+ \S+) 20f", rf"\1 {load:g}", body)
    folder.mkdir()
    (folder / "bench.sp").write_text("\n".join([
        "* decision bench at tt, schematic",
        f".lib {LIBRARY}/libs.tech/combined/sky130.lib.spice tt",
        f".include {LIBRARY}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".include {NETLIST}",
        ".temp 27",
        body,
        ".end",
    ]))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"HOME": str(folder)}, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    lines, _ = benches.decision_report(folder, VDD)
    return dict(lines)


def test_load_and_enable_energy_match_hand_figures(tmp_path):
    loaded = run(tmp_path / "loaded", LOAD)
    bare = run(tmp_path / "bare", 1e-18)

    # one 20 fF load is charged each decision
    hand_load = estimate.load_energy(LOAD, VDD) * 1e15
    assert loaded["energy_p50_fj"] - bare["energy_p50_fj"] == pytest.approx(hand_load, rel=0.10)

    # enable charge: oxide capacitance of the tail and the four precharge gates
    hand_enable = estimate.enable_energy(sizes.load(ROOT / "sizes" / "strongarm_sa.toml"), VDD) * 1e15
    assert loaded["clock_energy_fj"] == pytest.approx(hand_enable, rel=0.25)

    # the worse of the two levels is the one printed
    assert loaded["energy_fj"] == max(loaded[f"energy_{tag}_fj"] for tag in ("p50", "n50", "p5", "n5"))
