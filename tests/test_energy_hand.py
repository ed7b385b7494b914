#----------------------------------------------------------------------
# test_energy_hand.py   decision bench energy against hand figures
#----------------------------------------------------------------------

import pytest

import decks
from zinlatch import benches, estimate, sizes

VDD = 1.8
LOAD = 20e-15


def run(folder, load):
    netlist = decks.need(decks.ROOT / "build" / "netlist" / "strongarm_sa.spice")
    body = decks.bench_body("decision")
    assert body.count(".param cload=20f\n") == 1
    body = body.replace(".param cload=20f\n", f".param cload={load:g}\n")
    decks.run(folder, "decision bench at tt, schematic", [*decks.kit_lines(), f".include {netlist}"], body)
    lines, _ = benches.decision_report(folder, VDD, (0.05, -0.05), (0.05, -0.05, 0.005, -0.005))
    return dict(lines)


def test_load_and_enable_energy_match_hand_figures(tmp_path):
    loaded = run(tmp_path / "loaded", LOAD)
    bare = run(tmp_path / "bare", 1e-18)

    # one 20 fF load is charged each decision
    hand_load = estimate.load_energy(LOAD, VDD) * 1e15
    assert loaded["energy_p50_fj"] - bare["energy_p50_fj"] == pytest.approx(hand_load, rel=0.10)

    # enable charge: oxide capacitance of the tail and the four precharge gates
    hand_enable = estimate.enable_energy(sizes.load(decks.ROOT / "sizes" / "strongarm_sa.toml"), VDD) * 1e15
    assert loaded["clock_energy_fj"] == pytest.approx(hand_enable, rel=0.25)

    # the worse of the two levels is the one printed
    assert loaded["energy_fj"] == max(loaded[f"energy_{tag}_fj"] for tag in ("p50", "n50", "p5", "n5"))
