#----------------------------------------------------------------------
# test_sizes.py   sizes file and the schematic writer
#----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from zinlatch import sizes, writer

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "strongarm_sa.toml"


def edited(tmp_path, old, new, source=SIZES):
    path = tmp_path / "sizes.toml"
    text = source.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def without_pq(tmp_path):
    text = SIZES.read_text().replace("pq_precharge = true", "pq_precharge = false", 1)
    start, end = text.index("[precharge_pq]"), text.index("[inverter_p]")
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + text[end:])
    return path


def test_sizes_load():
    table = sizes.load(SIZES)
    assert set(table) == set(sizes.ROLES) | {"precharge_pq"}
    assert table.topology == {"pq_precharge": True, "tail": "single", "input_isolation": False}
    assert table.predicted == {}
    assert sizes.devices(table) == sizes.DEVICES


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no such file"):
        sizes.load(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError):
        sizes.load(edited(tmp_path, "[tail]", "[tail"))


def test_missing_role_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match=r"\[latch_p\]"):
        sizes.load(edited(tmp_path, "[latch_p]", "[latch_q]"))


def test_finger_just_under_minimum_width_fails(tmp_path):
    path = edited(tmp_path, 'w     = 0.42', 'w     = 0.419')
    with pytest.raises(sizes.SizesError, match="below 0.42"):
        sizes.load(path)


def test_finger_at_minimum_width_loads(tmp_path):
    assert sizes.load(edited(tmp_path, 'w     = 0.42', 'w     = 0.420'))["inverter_n"]["w"] == 0.42


def test_unknown_model_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="nokit_nfet"):
        sizes.load(edited(tmp_path, 'model = "nfet_01v8"', 'model = "nokit_nfet"'))


def test_schematic_holds_every_device_with_its_size():
    table = sizes.load(SIZES)
    text = writer.schematic(table, "sizes/strongarm_sa.toml")
    for name, role, *_ in sizes.DEVICES:
        size = table[role]
        assert re.search(rf"name={name} W={size['w']:g} L={size['l']:g} nf={size['nf']} ", text), name


def test_committed_views_are_unchanged():
    table = sizes.load(SIZES)
    assert writer.schematic(table, "sizes/strongarm_sa.toml") == (ROOT / "xschem" / "strongarm_sa.sch").read_text()
    assert writer.symbol("sizes/strongarm_sa.toml") == (ROOT / "xschem" / "strongarm_sa.sym").read_text()


def test_p_q_switches_sized_by_their_own_role(tmp_path):
    path = edited(tmp_path, "[precharge_pq]\nmodel = \"pfet_01v8\"\nw     = 0.6", "[precharge_pq]\nmodel = \"pfet_01v8\"\nw     = 0.9",
                  source=ROOT / "sizes" / "strongarm_sa.first_cut.toml")
    text = writer.schematic(sizes.load(path), "sizes.toml")
    for name in ("Mpcp", "Mpcq"):
        assert f"name={name} W=0.9 L=0.15 nf=1 " in text
    for name in ("Mpclp", "Mpcln"):
        assert f"name={name} W=0.6 L=0.15 nf=1 " in text


#----------------------------------------------------------------------
# Topology
#----------------------------------------------------------------------

def test_without_pq_switches_the_schematic_drops_them(tmp_path):
    table = sizes.load(without_pq(tmp_path))
    assert "precharge_pq" not in table
    names = [row[0] for row in sizes.devices(table)]
    assert len(names) == 13 and "Mpcp" not in names and "Mpcq" not in names
    text = writer.schematic(table, "sizes.toml")
    assert "name=Mpcp " not in text and "name=Mpcq " not in text
    for name in names:
        assert f"name={name} " in text


def test_pq_switches_without_their_sizes_fail(tmp_path):
    with pytest.raises(sizes.SizesError, match=r"\[precharge_pq\]"):
        sizes.load(edited(tmp_path, "[precharge_pq]", "[precharge_xx]"))


def test_pq_sizes_without_the_switches_fail(tmp_path):
    with pytest.raises(sizes.SizesError, match="pq_precharge is false"):
        sizes.load(edited(tmp_path, "pq_precharge = true", "pq_precharge = false"))


def test_missing_topology_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match=r"no \[topology\]"):
        sizes.load(edited(tmp_path, "[topology]\npq_precharge = true\n", ""))


@pytest.mark.parametrize("value", ["1", '"true"'])
def test_non_boolean_pq_precharge_fails(tmp_path, value):
    with pytest.raises(sizes.SizesError, match="pq_precharge must be true or false"):
        sizes.load(edited(tmp_path, "pq_precharge = true", f"pq_precharge = {value}"))


def test_unknown_topology_key_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match=r"\[topology\] has the unknown key 'tail_switch'"):
        sizes.load(edited(tmp_path, "pq_precharge = true", "pq_precharge = true\ntail_switch = true"))


def test_predicted_figures_and_generator_load(tmp_path):
    path = edited(tmp_path, 'cell = "strongarm_sa"',
                  'cell = "strongarm_sa"\ngenerator = "sizer"\n\n[predicted]\ndelay_ps = 310.5\ncorner = "ss_hot"')
    table = sizes.load(path)
    assert table.predicted == {"delay_ps": 310.5, "corner": "ss_hot"}
    assert table.generator == "sizer"
    assert writer.schematic(table, "sizes/strongarm_sa.toml") == writer.schematic(sizes.load(SIZES), "sizes/strongarm_sa.toml")


def test_predicted_table_value_fails(tmp_path):
    path = edited(tmp_path, 'cell = "strongarm_sa"', 'cell = "strongarm_sa"\n\n[predicted]\ndelay_ps = [1, 2]')
    with pytest.raises(sizes.SizesError, match=r"\[predicted\] delay_ps"):
        sizes.load(path)


def test_unknown_table_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="unknown table 'spare'"):
        sizes.load(edited(tmp_path, 'cell = "strongarm_sa"', 'cell = "strongarm_sa"\n\n[spare]\nw = 1'))


def test_symbol_pins_follow_the_port_order():
    pins = re.findall(r"\{name=(\w+) dir=(\w+)\}", writer.symbol("sizes/strongarm_sa.toml"))
    assert pins == list(sizes.PORTS)


#----------------------------------------------------------------------
# Two-step tail and input isolation
#----------------------------------------------------------------------

TWO_STEP = ROOT / "sizes" / "strongarm_sa.base_two_step.toml"


def with_isolation(tmp_path, width="1.0"):
    text = SIZES.read_text().replace("pq_precharge = true", "pq_precharge = true\ninput_isolation = true", 1)
    path = tmp_path / "isolation.toml"
    path.write_text(text + f'\n[isolation]\nmodel = "nfet_01v8"\nw     = {width}\nl     = 0.15\nnf    = 1\n')
    return path


def test_two_step_tail_loads_with_its_delay_stage():
    table = sizes.load(TWO_STEP)
    assert table.topology == {"pq_precharge": True, "tail": "two_step", "input_isolation": False}
    assert set(sizes.TWO_STEP_ROLES) <= set(table)
    rows = {row[0]: row[1:] for row in sizes.devices(table)}
    assert len(rows) == 20
    assert rows["Mtail"] == ("tail", "tail", "clk", "vss", "vss")
    assert rows["Mtails"] == ("tail_strong", "tail", "clkd", "vss", "vss")
    assert rows["Mdn1"][1:3] == ("clkb", "clk") and rows["Mdp2"][1:4] == ("clkd", "clkb", "clk")


def test_two_step_schematic_holds_every_device():
    table = sizes.load(TWO_STEP)
    text = writer.schematic(table, "two_step.toml")
    for name, role, *_ in sizes.devices(table):
        size = table[role]
        assert re.search(rf"name={name} W={size['w']:g} L={size['l']:g} nf={size['nf']} ", text), name
    assert "lab=clkd}" in text and "lab=clkb}" in text


def test_two_step_without_a_delay_device_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match=r"\[delay_n2\]"):
        sizes.load(edited(tmp_path, "[delay_n2]", "[delay_nx]", TWO_STEP))


def test_delay_stage_in_a_single_tail_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match=r'\[tail_strong\] is given but \[topology\] tail is not "two_step"'):
        sizes.load(edited(tmp_path, 'tail         = "two_step"', "", TWO_STEP))


@pytest.mark.parametrize("value", ['"three_step"', "true", "2"])
def test_unknown_tail_fails(tmp_path, value):
    with pytest.raises(sizes.SizesError, match="tail must be 'single' or 'two_step'"):
        sizes.load(edited(tmp_path, 'tail         = "two_step"', f"tail = {value}", TWO_STEP))


def test_role_lines_write_the_two_step_file_back(tmp_path):
    table = sizes.load(TWO_STEP)
    path = tmp_path / "again.toml"
    path.write_text("\n".join(['cell = "strongarm_sa"', "", *sizes.role_lines(dict(table))]))
    again = sizes.load(path)
    assert dict(again) == dict(table) and again.topology == table.topology


def test_drawn_point_role_lines_keep_the_single_tail_unwritten():
    lines = sizes.role_lines(dict(sizes.load(SIZES)))
    assert lines[:3] == ["[topology]", "pq_precharge = true", ""]


def test_input_isolation_moves_the_input_drains(tmp_path):
    table = sizes.load(with_isolation(tmp_path))
    rows = {row[0]: row[2:] for row in sizes.devices(table)}
    assert rows["Minp"][0] == "pi" and rows["Minn"][0] == "qi"
    assert rows["Misp"] == ("p", "clk", "pi", "vss") and rows["Misq"] == ("q", "clk", "qi", "vss")
    assert rows["Mnlp"][2] == "p"
    text = writer.schematic(table, "isolation.toml")
    assert "name=Misp W=1 L=0.15 nf=1 " in text and "lab=pi}" in text


def test_isolation_switches_without_the_topology_fail(tmp_path):
    path = with_isolation(tmp_path)
    path.write_text(path.read_text().replace("input_isolation = true\n", "", 1))
    with pytest.raises(sizes.SizesError, match=r"\[isolation\] is given but \[topology\] input_isolation is false"):
        sizes.load(path)


def test_non_boolean_isolation_fails(tmp_path):
    path = with_isolation(tmp_path)
    path.write_text(path.read_text().replace("input_isolation = true", "input_isolation = 1", 1))
    with pytest.raises(sizes.SizesError, match="input_isolation must be true or false"):
        sizes.load(path)
