import math

import pytest

import spice

MARGIN = "tests/cases/measure_phase_margin.sp"
STARTUP = "tests/cases/measure_startup.sp"


def margin_deg(gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        frequency = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, frequency / pole1) / math.hypot(1, frequency / pole2)
        low, high = (frequency, high) if magnitude > 1 else (low, frequency)
    return 180 - math.degrees(math.atan(frequency / pole1) + math.atan(frequency / pole2))


@pytest.mark.parametrize("second_a, second_b", [(200e3, 20e3), (20e3, 200e3), (1e6, 100e3)])
def test_margin_of_two_pole_loops(tmp_path, second_a, second_b):
    found, errors = spice.measure(MARGIN, tmp_path, pole2a=second_a, pole2b=second_b)
    assert not errors
    assert found["pm_deg"] == pytest.approx([margin_deg(1e4, 10, second_a), margin_deg(1e4, 10, second_b)], abs=0.3)


def test_margin_reads_the_crossing_of_the_loop_gain(tmp_path):
    found, errors = spice.measure(MARGIN, tmp_path, gaina=2e3, gainb=1e5)
    assert not errors
    assert found["pm_deg"] == pytest.approx([margin_deg(2e3, 10, 200e3), margin_deg(1e5, 10, 200e3)], abs=0.3)
    assert found["pm_deg"][0] > 80 > 40 > found["pm_deg"][1]


@pytest.mark.parametrize("failing", ["gaina", "gainb"])
def test_loop_without_crossing_gives_no_margin(tmp_path, failing):
    found, errors = spice.measure(MARGIN, tmp_path, **{failing: 0.5})
    assert any("measure" in line and "fc" in line for line in errors)
    assert found["pm_deg"] == pytest.approx([margin_deg(1e4, 10, 200e3)], abs=0.3)


def test_missing_node_fails(tmp_path):
    found, errors = spice.measure(MARGIN, tmp_path, edits=[("let t = v(xb)/v(y)", "let t = v(xc)/v(y)")])
    assert errors and len(found["pm_deg"]) == 1


@pytest.mark.parametrize("first, second", [("14u", "20u"), ("23u", "8u")])
def test_settling_is_the_later_conveyor(tmp_path, first, second):
    found, errors = spice.measure(STARTUP, tmp_path, settlea=first, settleb=second)
    assert not errors
    assert found["settle_us"] == [pytest.approx(max(float(first[:-1]), float(second[:-1])), abs=0.01)]


def test_settling_takes_the_last_crossing_on_either_side(tmp_path):
    found, errors = spice.measure(STARTUP, tmp_path, settlea="40u", settleb="6u", lasta="-0.9m", lastb="0.9m")
    assert not errors
    assert found["settle_us"] == [pytest.approx(40, abs=0.01)]


@pytest.mark.parametrize("conveyor", ["lasta", "lastb"])
@pytest.mark.parametrize("last", ["1.5m", "-1.5m"])
def test_error_left_at_the_end_reads_the_whole_run(tmp_path, conveyor, last):
    found, errors = spice.measure(STARTUP, tmp_path, **{conveyor: last})
    assert not errors
    assert found["settle_us"] == [100]


def test_missing_conveyor_fails(tmp_path):
    found, errors = spice.measure(STARTUP, tmp_path, edits=[("verrorb xfbb yb", "verrorb xfbc yb")])
    assert errors and "settle_us" not in found


def test_error_that_never_reaches_1_mv_fails(tmp_path):
    found, errors = spice.measure(STARTUP, tmp_path, edits=[("pwl(0 0.3 {settlea-4u} 0.3 {settlea-3u} -5m {settlea-1u} 3m", "pwl(0 0.3m {settlea-4u} 0.3m {settlea-3u} -0.5m {settlea-1u} 0.3m")])
    assert errors and "settle_us" not in found
