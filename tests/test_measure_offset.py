import pytest

import spice

COVER = "tests/cases/measure_offset_cover.sp"
DRIFT = "tests/cases/measure_offset_drift.sp"


@pytest.mark.parametrize("vos, step, cover", [("12m", "1.05m", 36.2812), ("-12m", "1.05m", -36.2812),
                                              ("12m", "-1.05m", -36.2812), ("-20m", "0.525m", -120.9373)])
def test_cover_is_a_share_of_half_the_span(tmp_path, vos, step, cover):
    found, errors = spice.measure(COVER, tmp_path, vos=vos, step=step)
    assert not errors
    assert found["cover_pct"] == [pytest.approx(cover, abs=1e-3)]


def test_cover_refers_the_offset_and_span_to_the_input(tmp_path):
    found, errors = spice.measure(COVER, tmp_path, vos="-7m", gain=20)
    assert not errors
    assert found["offset_mv"] == [pytest.approx(-7, abs=1e-6)]
    assert found["half_span_mv"] == [pytest.approx(33.075, abs=1e-6)]
    assert found["cover_pct"] == [pytest.approx(-100 * 7 / 33.075, abs=1e-4)]


@pytest.mark.parametrize("level, expected", [("-0.2", -200), ("0.35", 350)])
def test_load_level_is_the_mean_against_vmid(tmp_path, level, expected):
    found, errors = spice.measure(COVER, tmp_path, level=level, vos="30m")
    assert not errors
    assert found["load_level_mv"] == [pytest.approx(expected, abs=1e-3)]


def test_load_level_without_vmid_fails(tmp_path):
    found, errors = spice.measure(COVER, tmp_path, edits=[("vmid vmid 0 1.65", "vmid vother 0 1.65")])
    assert errors and "load_level_mv" not in found


def test_cover_without_trim_loads_fails(tmp_path):
    found, errors = spice.measure(COVER, tmp_path, edits=[("bp lp 0", "bp lq 0")])
    assert errors and "cover_pct" not in found


# the comparator's sign at each code is that of the offset less the code's correction
@pytest.mark.parametrize("vos, code", [("12m", 43), ("-12m", 20), ("0.3m", 32), ("-0.3m", 31), ("40m", 63), ("-40m", 0),
                                       ("11.3m", 42), ("11.9m", 43)])
def test_search_ends_on_the_code_of_the_controller(tmp_path, vos, code):
    found, errors = spice.measure(DRIFT, tmp_path, vos=vos)
    assert not errors
    assert found["final_code"] == [pytest.approx(code, abs=1e-9)]


@pytest.mark.parametrize("drift, cold, hot", [("50u", -3.425, 2.825), ("-50u", 3.275, -2.975)])
def test_drift_read_cold_then_hot(tmp_path, drift, cold, hot):
    # code 43 leaves -0.075 mV at 27 C once the half-step unit is out
    found, errors = spice.measure(DRIFT, tmp_path, drift=drift)
    assert not errors
    assert found["final_code"] == [pytest.approx(43, abs=1e-9)]
    assert found["trimmed_mv"] == [pytest.approx(-0.075, abs=1e-6)]
    assert found["drift_mv"] == [pytest.approx(cold, abs=1e-6), pytest.approx(hot, abs=1e-6)]
    assert found["gm_uav"] == [pytest.approx(10, abs=1e-9)] * 3


def test_drift_is_referred_through_the_transconductance(tmp_path):
    found, errors = spice.measure(DRIFT, tmp_path, gm="5u", drift="20u")
    assert not errors
    assert found["drift_mv"] == [pytest.approx(-0.075 - 1.34, abs=1e-6), pytest.approx(-0.075 + 1.16, abs=1e-6)]
    assert found["gm_uav"] == [pytest.approx(5, abs=1e-9)] * 3


def test_drift_without_trim_loads_fails(tmp_path):
    # ngspice's errors void the run, though the search goes on to a code
    found, errors = spice.measure(DRIFT, tmp_path, edits=[("bm lm 0", "bm ln 0")])
    assert any("xdut.lm" in error for error in errors)


def test_drift_without_outputs_fails(tmp_path):
    found, errors = spice.measure(DRIFT, tmp_path, edits=[("voutm outm 0 0", "voutn outm 0 0")])
    assert errors and "drift_mv" not in found


CURR = "tests/cases/measure_curr_offset.sp"


@pytest.mark.parametrize("offset, output, referred", [("10n", 10, -5), ("-10n", -10, 5)])
def test_curr_offset_is_the_output_over_the_gain(tmp_path, offset, output, referred):
    found, errors = spice.measure(CURR, tmp_path, ioff=offset)
    assert not errors
    assert found["final_code"] == [pytest.approx(43, abs=1e-9)]
    assert found["gain"] == [pytest.approx(-2, abs=1e-9)]
    assert found["curr_offset_out_na"] == [pytest.approx(output, abs=1e-6)]
    assert found["curr_offset_na"] == [pytest.approx(referred, abs=1e-6)]


def test_curr_offset_takes_the_gain_of_the_run(tmp_path):
    found, errors = spice.measure(CURR, tmp_path, gainc=-1)
    assert not errors
    assert found["gain"] == [pytest.approx(-1, abs=1e-9)]
    assert found["curr_offset_na"] == [pytest.approx(-10, abs=1e-6)]


def test_curr_offset_is_read_at_the_code_of_the_search(tmp_path):
    # 11 codes above 32 add 11 nA at the outputs
    found, errors = spice.measure(CURR, tmp_path, istep="1n")
    assert not errors
    assert found["curr_offset_out_na"] == [pytest.approx(21, abs=1e-6)]
    assert found["curr_offset_na"] == [pytest.approx(-10.5, abs=1e-6)]


def test_curr_offset_is_read_at_27_c(tmp_path):
    # the case starts at -40 C, where 1 nA/K would add -67 nA at the outputs
    found, errors = spice.measure(CURR, tmp_path, tempco="1n")
    assert not errors
    assert found["curr_offset_out_na"] == [pytest.approx(10, abs=1e-6)]


def test_curr_offset_without_outputs_fails(tmp_path):
    found, errors = spice.measure(CURR, tmp_path, edits=[("voutm outm lm 0", "voutn outm lm 0")])
    assert errors and "curr_offset_na" not in found


def test_curr_offset_without_the_sensors_to_lift_fails(tmp_path):
    found, errors = spice.measure(CURR, tmp_path, edits=[("rinm sinm inm 1k", "rsensor sinm inm 1k")])
    assert errors
