#----------------------------------------------------------------------
# test_sizes.py   sizes file and the schematic writer
#----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from zinlatch import sizes, writer

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "strongarm_sa.toml"


def edited(tmp_path, old, new):
    path = tmp_path / "sizes.toml"
    text = SIZES.read_text()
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
    assert table.topology == {"pq_precharge": True}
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


def test_first_cut_views_are_unchanged():
    table = sizes.load(SIZES)
    assert writer.schematic(table, "sizes/strongarm_sa.toml") == (ROOT / "xschem" / "strongarm_sa.sch").read_text()
    assert writer.symbol("sizes/strongarm_sa.toml") == (ROOT / "xschem" / "strongarm_sa.sym").read_text()


def test_p_q_switches_sized_by_their_own_role(tmp_path):
    path = edited(tmp_path, "[precharge_pq]\nmodel = \"pfet_01v8\"\nw     = 0.6", "[precharge_pq]\nmodel = \"pfet_01v8\"\nw     = 0.9")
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
    with pytest.raises(sizes.SizesError, match=r"\[topology\] needs exactly"):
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
