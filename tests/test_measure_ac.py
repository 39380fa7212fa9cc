import math

import pytest

import spice

AC = "tests/cases/measure_vm_ac.sp"
NOISE = "tests/cases/measure_vm_noise.sp"
FOLLOW = "tests/cases/measure_core_follow.sp"

BOLTZMANN = 1.380649e-23


def minus_3db(pole1, pole2):
    low, high = 1.0, min(pole1, pole2)
    for _ in range(200):
        frequency = math.sqrt(low * high)
        loss = (1 + (frequency / pole1) ** 2) * (1 + (frequency / pole2) ** 2)
        low, high = (frequency, high) if loss < 10 ** 0.3 else (low, frequency)
    return frequency


@pytest.mark.parametrize("gain, pole1, pole2", [(5, 240e3, 100e6), (1, 60e3, 100e6), (20, 240e3, 300e3), (0.5, 2e6, 800e3)])
def test_bandwidth_of_known_poles(tmp_path, gain, pole1, pole2):
    found, errors = spice.measure(AC, tmp_path, gain=gain, pole1=pole1, pole2=pole2)
    assert not errors
    assert found["bw_khz"] == [pytest.approx(minus_3db(pole1, pole2) / 1e3, rel=2e-3)]


def test_bandwidth_beyond_the_sweep_fails(tmp_path):
    found, errors = spice.measure(AC, tmp_path, pole1=100e6)
    assert errors and "bw_khz" not in found


def test_missing_output_fails(tmp_path):
    found, errors = spice.measure(AC, tmp_path, edits=[("einvert outm 0", "einvert other 0")])
    assert errors and "bw_khz" not in found


@pytest.mark.parametrize("resistance, gain", [(10e3, 10), (40e3, 10), (10e3, 3)])
def test_input_noise_of_a_resistor(tmp_path, resistance, gain):
    found, errors = spice.measure(NOISE, tmp_path, rnoise=resistance, gain=gain)
    assert not errors
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * resistance) * 1e9
    assert found["vn_nv"] == [pytest.approx(expected, rel=1e-3)]


def test_noise_without_the_input_source_fails(tmp_path):
    found, errors = spice.measure(NOISE, tmp_path, edits=[("vinp sinp 0", "vsignal sinp 0")])
    assert errors and "vn_nv" not in found


ERRORS = ["aminus", "azero", "aplus", "bminus", "bzero", "bplus"]


@pytest.mark.parametrize("worst", ERRORS)
@pytest.mark.parametrize("sign", [1, -1])
def test_follow_is_the_largest_error_anywhere(tmp_path, worst, sign):
    found, errors = spice.measure(FOLLOW, tmp_path, **{worst: f"{sign * 300}u"})
    assert not errors
    assert found["follow_uv"] == [pytest.approx(300, abs=1e-3)]


def test_follow_of_the_default_errors(tmp_path):
    found, errors = spice.measure(FOLLOW, tmp_path)
    assert not errors
    assert found["follow_uv"] == [pytest.approx(100, abs=1e-3)]


@pytest.mark.parametrize("conveyor", ["a", "b"])
def test_missing_conveyor_fails(tmp_path, conveyor):
    found, errors = spice.measure(FOLLOW, tmp_path, edits=[(f"vr{conveyor} r{conveyor} y{conveyor}", f"vr{conveyor} rc y{conveyor}"),
                                                           (f"rr{conveyor} r{conveyor} 0", f"rr{conveyor} rc 0")])
    assert errors
