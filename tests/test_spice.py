#----------------------------------------------------------------------
# test_spice.py   the tool's ngspice runner
#----------------------------------------------------------------------

import pytest

from zinlatch import spice


def test_run_prints_and_holds_one_thread(tmp_path):
    printed = spice.run(tmp_path, "* runner check\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint i(v1)\n"
                                  "echo threads $num_threads\n.endc\n.end\n")
    assert "threads 1" in printed
    assert "i(v1) = -1.00000e-03" in printed
    assert (tmp_path / "ngspice.log").read_text() == printed


def test_reported_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="reported"):
        spice.run(tmp_path, "* runner check\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrdata x.dat i(vnone)\n.endc\n.end\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on the PATH"):
        spice.run(tmp_path, "* runner check\n.end\n")


def test_wrong_kit_fails():
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.kit_library("nokit")


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.kit_library("sky130A")


def test_kit_library_is_the_combined_one():
    assert spice.kit_library("sky130A").parts[-3:] == ("libs.tech", "combined", "sky130.lib.spice")


#----------------------------------------------------------------------
# wrdata files
#----------------------------------------------------------------------

HEADER = " frequency       i(vm0)          i(vm1)\n"
ROW = " 1.0e+03  2.0e-06  3.0e-06\n"


def test_wrdata_reads(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(HEADER + ROW + ROW.replace("2.0e-06", "4.0e-06"))
    header, rows = spice.read_wrdata(path)
    assert header == ["frequency", "i(vm0)", "i(vm1)"]
    assert rows.shape == (2, 3) and rows[1, 1] == 4e-6


def test_repeated_header_only_where_allowed(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(HEADER + ROW + HEADER + ROW)
    assert spice.read_wrdata(path, repeated_headers=True)[1].shape == (2, 3)
    with pytest.raises(spice.SpiceError, match=":3: not a row of numbers"):
        spice.read_wrdata(path)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (HEADER + " 1.0e+03  2.0e-06\n", ":2: 2 values"),
    (HEADER + " 1.0e+03  nan  3.0e-06\n", "not finite"),
    (HEADER + " 1.0e+03  2.0e-O6  3.0e-06\n", "not a row of numbers"),
])
def test_bad_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such file"):
        spice.read_wrdata(tmp_path / "a.dat")
