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


def test_sizes_load():
    table = sizes.load(SIZES)
    assert set(table) == set(sizes.ROLES)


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


def test_symbol_pins_follow_the_port_order():
    pins = re.findall(r"\{name=(\w+) dir=(\w+)\}", writer.symbol("sizes/strongarm_sa.toml"))
    assert pins == list(sizes.PORTS)
