import itertools
import math

import pytest

import spice

COMPARATOR = "tests/cases/measure_cmp_offset.sp"
TRIM = "tests/cases/measure_trim.sp"

# one step of the 16-step search over +-10 mV
RESOLUTION_MV = 20 / 2**16


@pytest.mark.parametrize("trip", [2.5e-3, -3.7e-3, 0.0, 9.9e-3])
def test_comparator_offset_is_the_trip_point(tmp_path, trip):
    found, errors = spice.measure(COMPARATOR, tmp_path, trip=trip)
    assert not errors
    assert found["offset_mv"] == [pytest.approx(trip * 1e3, abs=RESOLUTION_MV)]


@pytest.mark.parametrize("high, low", [(0, 1), (0, 0), (1, 1)])
def test_comparator_that_never_turns_gives_no_offset(tmp_path, high, low):
    found, errors = spice.measure(COMPARATOR, tmp_path, high=high, low=low)
    assert "offset_mv" not in found


def test_comparator_without_output_fails(tmp_path):
    found, errors = spice.measure(COMPARATOR, tmp_path, edits=[("bout out 0", "bout result 0"), ("rout out 0", "rout result 0")])
    assert errors and "offset_mv" not in found


def test_trim_figures(tmp_path):
    found, errors = spice.measure(TRIM, tmp_path)
    assert not errors
    assert found["cycles"] == [pytest.approx(14.5, abs=1e-3)]
    assert found["final_code"] == [pytest.approx(37, abs=1e-6)]
    assert found["offset_mv"] == [pytest.approx(0.4, abs=1e-4)]
    assert found["offset_raw_mv"] == [pytest.approx(-12, abs=1e-3)]
    assert found["cmrr_db"] == [pytest.approx(60, abs=1e-3)]
    assert found["idd_ua"] == [pytest.approx(33, abs=1e-3)]


def test_trim_at_low_digital_supply(tmp_path):
    found, errors = spice.measure(TRIM, tmp_path, level=1.08, code=26, tdone="147.5u", gm="5u", offset135="-0.7m",
                                  offsetraw="20m", idd="40u", iddd="3u")
    assert not errors
    assert found["cycles"] == [pytest.approx(14.25, abs=1e-3)]
    assert found["final_code"] == [pytest.approx(26, abs=1e-6)]
    assert found["offset_mv"] == [pytest.approx(-0.7, abs=1e-4)]
    assert found["offset_raw_mv"] == [pytest.approx(20, abs=1e-3)]
    assert found["cmrr_db"] == [pytest.approx(20 * math.log10(0.3 / 0.95e-3), abs=1e-3)]
    assert found["idd_ua"] == [pytest.approx(44, abs=1e-3)]


@pytest.mark.parametrize("offsets", list(itertools.permutations([-0.05e-3, 0.4e-3, 0.1e-3])))
def test_cmrr_from_the_widest_spread(tmp_path, offsets):
    offset120, offset135, offset150 = offsets
    found, errors = spice.measure(TRIM, tmp_path, offset120=offset120, offset135=offset135, offset150=offset150)
    assert not errors
    assert found["cmrr_db"] == [pytest.approx(20 * math.log10(0.3 / 0.45e-3), abs=1e-3)]
    assert found["offset_mv"] == [pytest.approx(offset135 * 1e3, abs=1e-4)]


def test_trim_that_never_ends_fails(tmp_path):
    found, errors = spice.measure(TRIM, tmp_path, edits=[("vdone done 0 pwl(0 0 {tdone-0.5u} 0 {tdone+0.5u} {level})", "vdone done 0 0")])
    assert errors and "cycles" not in found


def test_missing_trim_loads_fail(tmp_path):
    found, errors = spice.measure(TRIM, tmp_path, edits=[("vlp lp lm", "vlp lq lm")])
    assert errors and "offset_raw_mv" not in found


@pytest.mark.parametrize("stop, edges", [("178u", 5), ("181u", 7), ("151u", 0)])
def test_strobe_edges_after_done(tmp_path, stop, edges):
    # DONE at 152 us, the strobe falling at 160 us and every 10 us after, rising 5 us later
    found, errors = spice.measure(TRIM, tmp_path, tdone="152u", strobe_stop=stop)
    assert not errors
    assert found["strobe_edges"] == [pytest.approx(edges, abs=1e-9)]


def test_strobe_edges_need_the_strobe(tmp_path):
    found, errors = spice.measure(TRIM, tmp_path, edits=[("bstrobe lstrobe", "bstrobe lstrobx")])
    assert errors and "strobe_edges" not in found
