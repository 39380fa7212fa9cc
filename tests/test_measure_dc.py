import pytest

import spice

VM_DC = "tests/cases/measure_vm_dc.sp"
CM_DC = "tests/cases/measure_cm_dc.sp"
TRIM_DAC = "tests/cases/measure_trim_dac.sp"


@pytest.mark.parametrize("gm, rx, error_pct", [(5e-6, 400e3, 0.0), (5.1e-6, 410e3, 4.55), (2.4e-6, 400e3, -52.0)])
def test_transconductance_against_replica(tmp_path, gm, rx, error_pct):
    found, errors = spice.measure(VM_DC, tmp_path, gm=gm, rx=rx)
    assert not errors
    assert found["gm_uav"] == [pytest.approx(gm * 1e6, rel=1e-4)]
    assert found["gm_error_pct"] == [pytest.approx(error_pct, abs=1e-3)]


def test_inverted_transconductance_reads_negative(tmp_path):
    found, errors = spice.measure(VM_DC, tmp_path, gm=-5e-6)
    assert not errors
    assert found["gm_uav"] == [pytest.approx(-5.0, rel=1e-4)]
    assert found["gm_error_pct"] == [pytest.approx(-200.0, abs=1e-3)]


def test_missing_replica_fails(tmp_path):
    found, errors = spice.measure(VM_DC, tmp_path, edits=[("vrx rxa 0 1", "vreplica rxa 0 1")])
    assert errors and "gm_error_pct" not in found


@pytest.mark.parametrize("gain", [-2.0, -1.96, 2.0, -4.0])
def test_current_gain(tmp_path, gain):
    found, errors = spice.measure(CM_DC, tmp_path, gain=gain)
    assert not errors
    assert found["gain"] == [pytest.approx(gain, rel=1e-5)]


def test_missing_output_fails(tmp_path):
    found, errors = spice.measure(CM_DC, tmp_path, edits=[("voutm outm 0 0", "vsink outm 0 0")])
    assert errors and "gain" not in found


@pytest.mark.parametrize("idd, total", [("35u", 35.2), ("17.5u", 17.7)])
def test_current_mode_supply_current(tmp_path, idd, total):
    found, errors = spice.measure(CM_DC, tmp_path, idd=idd)
    assert not errors
    assert found["idd_curr_ua"] == [pytest.approx(total, abs=1e-6)]


def test_current_mode_supply_current_without_vddd_fails(tmp_path):
    found, errors = spice.measure(CM_DC, tmp_path, edits=[("vddd vddd 0 1.2", "vlogic vddd 0 1.2")])
    assert errors and "idd_curr_ua" not in found


def test_trim_span_and_uniform_step(tmp_path):
    found, errors = spice.measure(TRIM_DAC, tmp_path, step="1.05m")
    assert not errors
    assert found["span_mv"] == [pytest.approx(66.15, abs=1e-3)]
    assert found["step_mv"] == [pytest.approx(1.05, abs=1e-4)]
    assert found["first_mv"] == [pytest.approx(33.6, abs=1e-3)]
    assert found["last_mv"] == [pytest.approx(-32.55, abs=1e-3)]


@pytest.mark.parametrize("code", [1, 5, 32, 60, 63])
@pytest.mark.parametrize("jump, largest", [(0.8e-3, 1.8), (-3e-3, 2.0)])
def test_largest_step_anywhere(tmp_path, code, jump, largest):
    found, errors = spice.measure(TRIM_DAC, tmp_path, jump=jump, jumpcode=code)
    assert not errors
    assert found["step_mv"] == [pytest.approx(largest, abs=1e-4)]
    assert found["span_mv"] == [pytest.approx(63 + jump * 1e3, abs=1e-3)]


def test_falling_trim_reads_positive_span(tmp_path):
    found, errors = spice.measure(TRIM_DAC, tmp_path, step="-1m")
    assert not errors
    assert found["span_mv"] == [pytest.approx(63, abs=1e-3)]
    assert found["first_mv"] == [pytest.approx(-32, abs=1e-3)] and found["last_mv"] == [pytest.approx(31, abs=1e-3)]


def test_missing_code_source_fails(tmp_path):
    found, errors = spice.measure(TRIM_DAC, tmp_path, edits=[("vcode code 0 0", "vword code 0 0")])
    assert errors


def test_dead_outputs_fail(tmp_path):
    found, errors = spice.measure(TRIM_DAC, tmp_path, gm=0)
    assert errors and "span_mv" not in found and "step_mv" not in found
