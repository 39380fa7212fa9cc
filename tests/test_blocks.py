import pytest

import spice

CORNERS = ["tt", "ss_cold", "ff_hot"]


@pytest.mark.parametrize("corner", CORNERS)
def test_tgate(tmp_path, corner):
    found = spice.run("tests/cases/tgate_check.sp", ["tgate"], tmp_path, corner)
    assert found["r_on_max_kohm"] < 20
    assert found["leak_up_pa"] < 100 and found["leak_down_pa"] < 100
    assert abs(found["injection_fc"]) < 5


@pytest.mark.parametrize("corner", CORNERS)
def test_level_shifters(tmp_path, corner):
    found = spice.run("tests/cases/level_check.sp", ["supply_detect", "level_up", "level_down"], tmp_path, corner)
    assert found["up_low_without_vddd"] < 0.05 and found["up_low_after_vddd"] < 0.05
    assert found["upb_high_without_vddd"] > 0.95 and found["upb_high_after_vddd"] > 0.95
    assert found["up_high"] > 0.95
    assert found["up_rise_ns"] < 1000 and found["up_fall_ns"] < 1000
    assert found["up_static_high_na"] < 20 and found["up_static_low_na"] < 20
    assert found["up_release_us"] < 100
    assert 0.4 < found["detect_rise_v"] < 0.9
    assert found["down_rise_ns"] < 1000 and found["down_fall_ns"] < 1000


@pytest.mark.parametrize("corner", CORNERS)
def test_comparator(tmp_path, corner):
    found = spice.run("tests/cases/comparator_check.sp", ["comparator", "level_down"], tmp_path, corner)
    assert found["held_high_before"] > 0.9 and found["held_high_after"] > 0.9
    assert found["held_low_before"] < 0.1 and found["held_low_after"] < 0.1
    assert found["decide_rise_ns"] < 2000 and found["decide_fall_ns"] < 2000
    assert found["idd_on_ua"] < 2


@pytest.mark.parametrize("corner", CORNERS)
def test_trim_dac(tmp_path, corner):
    found = spice.run("tests/cases/trim_dac_check.sp", ["trim_dac"], tmp_path, corner)
    assert found["unit_na"] == pytest.approx(168 / 64, rel=0.01)
    assert found["dnl_max_lsb"] < 0.3 and found["inl_max_lsb"] < 0.5
    assert abs(found["rout_error_pct"]) < 0.1
    assert found["idd_na"] < 500
