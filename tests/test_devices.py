#----------------------------------------------------------------------
# test_devices.py   device figures of the sizer's hand equations
#----------------------------------------------------------------------

import math

import numpy as np
import pytest

import decks
from zinlatch import devices

DATA = decks.ROOT / "data" / "devices_strongarm_sa.csv"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def edited(tmp_path, old, new):
    text = DATA.read_text()
    assert old in text
    path = tmp_path / "devices.csv"
    path.write_text(text.replace(old, new, 1))
    return path


def test_committed_file_holds_every_corner():
    figures = devices.read(DATA, CORNERS)
    assert set(figures) == set(CORNERS)
    assert figures["ss_cold"].get("tail_id") < figures["tt"].get("tail_id")


def test_input_gm_id_against_the_slope_of_the_current():
    # gm/ID from the stored gm against d ln(ID) / dVGS of the stored current
    figures = devices.read(DATA, CORNERS)["tt"]
    vgs, current, gm = figures.curves[0.3]
    middle = len(vgs) // 2
    slope = (math.log(current[middle + 1]) - math.log(current[middle - 1])) / (vgs[middle + 1] - vgs[middle - 1])
    assert figures.input_gm_id(0.3, current[middle]) == pytest.approx(slope, rel=0.10)


def test_gm_id_falls_as_the_current_rises():
    figures = devices.read(DATA, CORNERS)["tt"]
    _, current, _ = figures.curves[0.3]
    low, high = current[len(current) // 4], current[3 * len(current) // 4]
    assert figures.input_gm_id(0.3, low) > figures.input_gm_id(0.3, high)


def test_current_outside_the_sweep_fails():
    figures = devices.read(DATA, CORNERS)["tt"]
    _, current, _ = figures.curves[0.3]
    with pytest.raises(devices.DevicesError, match="outside the sweep"):
        figures.input_gm_id(0.3, current[-1] * 1.01)
    with pytest.raises(devices.DevicesError, match="outside the sweep"):
        figures.input_gm_id(0.3, current[0] * 0.99)


def test_unknown_length_or_figure_fails():
    figures = devices.read(DATA, CORNERS)["tt"]
    with pytest.raises(devices.DevicesError, match="L=0.4"):
        figures.input_gm_id(0.4, 1e-6)
    with pytest.raises(devices.DevicesError, match="tail_gm"):
        figures.get("tail_gm")


def test_missing_file_fails(tmp_path):
    with pytest.raises(devices.DevicesError, match="no such file"):
        devices.read(tmp_path / "none.csv", CORNERS)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(devices.DevicesError, match="not a number"):
        devices.read(edited(tmp_path, "tt,tail_id,nfet_01v8,id,0.15,1.8,0.3,0,", "tt,tail_id,nfet_01v8,id,0.15,1.8,0.3,0,x"), CORNERS)


def test_missing_corner_fails():
    with pytest.raises(devices.DevicesError, match="nokit_corner"):
        devices.read(DATA, [*CORNERS, "nokit_corner"])


def test_wrong_header_fails(tmp_path):
    with pytest.raises(devices.DevicesError, match="header"):
        devices.read(edited(tmp_path, "corner,name,device", "corner,label,device"), CORNERS)
