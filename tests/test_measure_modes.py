import pytest

import spice

VOLT = "tests/cases/measure_modes_volt.sp"
CURR = "tests/cases/measure_modes_curr.sp"
RETRIM = "tests/cases/measure_modes_retrim.sp"

VOLT_CHANGES = ["trim_volt", "volt_park", "park_volt", "en_low", "en_high", "vm_en_low"]
GAPS = ["trim_volt", "volt_park", "park_volt", "en_low", "vm_en_low"]

# the open gate's 100 ns fall crosses 0.5 V 40 ns after the closing gate's 20 ns rise would
EDGES_NS = 40


def charges(found, changes, pin):
    return [found[f"{change}_{pin}_pc"][0] for change in changes]


def test_volt_figures(tmp_path):
    found, errors = spice.measure(VOLT, tmp_path)
    assert not errors
    assert found["gm_uav"] == [pytest.approx(5.0, rel=1e-4)]
    assert charges(found, VOLT_CHANGES, "vcm") == pytest.approx([0.01 * k for k in range(1, 7)], abs=1e-6)
    assert charges(found, VOLT_CHANGES, "sensor") == pytest.approx([0.006 * k for k in range(1, 7)], abs=1e-6)
    gaps = [found[f"{change}_gap_ns"][0] for change in GAPS]
    assert gaps == pytest.approx([setting - EDGES_NS for setting in [5000, 5200, 4900, 37500, 500]], abs=0.5)


@pytest.mark.parametrize("inp, inm, larger", [("7f", "-3f", 0.007), ("-2f", "5f", 0.005), ("3f", "4.5f", 0.0045),
                                              ("-9f", "-1f", 0.009)])
def test_sensor_charge_is_the_larger_pin(tmp_path, inp, inm, larger):
    found, errors = spice.measure(VOLT, tmp_path, qinp=inp, qinm=inm, qvcm="-8f")
    assert not errors
    assert charges(found, VOLT_CHANGES, "sensor") == pytest.approx([larger * k for k in range(1, 7)], abs=1e-6)
    assert charges(found, VOLT_CHANGES, "vcm") == pytest.approx([0.008 * k for k in range(1, 7)], abs=1e-6)


def test_overlap_reads_as_negative_gap(tmp_path):
    found, errors = spice.measure(VOLT, tmp_path, trimvolt="-0.3u", vmenlow="-0.2u", enlow="2u")
    assert not errors
    assert found["trim_volt_gap_ns"] == [pytest.approx(-300 - EDGES_NS, abs=0.5)]
    assert found["vm_en_low_gap_ns"] == [pytest.approx(-200 - EDGES_NS, abs=0.5)]
    assert found["en_low_gap_ns"] == [pytest.approx(2000 - EDGES_NS, abs=0.5)]


def test_inverted_outputs_read_negative_transconductance(tmp_path):
    found, errors = spice.measure(VOLT, tmp_path, peak="-1.25u")
    assert not errors
    assert found["gm_uav"] == [pytest.approx(-2.5, rel=1e-4)]


def test_missing_sensor_current_fails(tmp_path):
    found, errors = spice.measure(VOLT, tmp_path, edits=[("vsensem sinm 0 0", "vsource sinm 0 0")])
    assert errors and not any(name.endswith("sensor_pc") for name in found)


def test_gate_that_never_closes_fails(tmp_path):
    found, errors = spice.measure(VOLT, tmp_path, edits=[("vyin ly_in ground", "vyin ly_other ground")])
    assert errors and not any(name.endswith("gap_ns") for name in found)


CURR_CHANGES = ["trim_curr", "curr_park", "park_curr"]
CURR_PINS = ["power_up", "curr_park", "park_curr"]


def test_curr_figures(tmp_path):
    found, errors = spice.measure(CURR, tmp_path)
    assert not errors
    assert found["gain"] == [pytest.approx(-2.0, rel=1e-4)]
    assert charges(found, CURR_CHANGES, "vcm") == pytest.approx([0.5, 1.0, 1.5], abs=1e-6)
    assert [found[f"{change}_pin_mv"][0] for change in CURR_PINS] == pytest.approx([10, 2, 12], abs=1e-4)


def test_curr_pins_swapped_and_charge_negative(tmp_path):
    found, errors = spice.measure(CURR, tmp_path, qvcm="-0.2p", peak="0.5u", powerupinp="-4m", powerupinm="10m",
                                  currparkinp="1m", currparkinm="-2m", parkcurrinp="-12m", parkcurrinm="3m")
    assert not errors
    assert found["gain"] == [pytest.approx(1.0, rel=1e-4)]
    assert charges(found, CURR_CHANGES, "vcm") == pytest.approx([0.2, 0.4, 0.6], abs=1e-6)
    assert [found[f"{change}_pin_mv"][0] for change in CURR_PINS] == pytest.approx([10, 2, 12], abs=1e-4)


def test_missing_vcm_current_fails(tmp_path):
    found, errors = spice.measure(CURR, tmp_path, edits=[("vsensecm vcm vcm_pin 0", "vsense vcm vcm_pin 0")])
    assert errors and not any(name.endswith("vcm_pc") for name in found)


def test_missing_pin_fails(tmp_path):
    found, errors = spice.measure(CURR, tmp_path, edits=[("xparkcurrinm inm2 inm", "xparkcurrinm inm2 inm3")])
    assert errors and not any(name.endswith("pin_mv") for name in found)


RETRIM_CHANGES = ["en_low", "en_high", "retrim_curr", "cm_en_low"]


def test_retrim_figures(tmp_path):
    found, errors = spice.measure(RETRIM, tmp_path)
    assert not errors
    assert charges(found, RETRIM_CHANGES, "vcm") == pytest.approx([0.5, 1.0, 1.5, 2.0], abs=1e-6)
    assert found["retrim_pin_mv"] == [pytest.approx(10, abs=1e-4)]
    assert found["cm_en_low_pin_mv"] == [pytest.approx(3, abs=1e-4)]
    assert found["retrim_cycles"] == [pytest.approx(14.25, abs=1e-3)]


def test_retrim_pins_swapped_at_low_digital_supply(tmp_path):
    found, errors = spice.measure(RETRIM, tmp_path, qvcm="-0.1p", level=1.08, seconddone="347.5u", retriminp="4m",
                                  retriminm="-10m", cmenlowinp="-3m", cmenlowinm="2m")
    assert not errors
    assert charges(found, RETRIM_CHANGES, "vcm") == pytest.approx([0.1, 0.2, 0.3, 0.4], abs=1e-6)
    assert found["retrim_pin_mv"] == [pytest.approx(10, abs=1e-4)]
    assert found["cm_en_low_pin_mv"] == [pytest.approx(3, abs=1e-4)]
    assert found["retrim_cycles"] == [pytest.approx(15.0, abs=1e-3)]


def test_retrim_that_never_ends_fails(tmp_path):
    found, errors = spice.measure(RETRIM, tmp_path, edits=[("{seconddone-1u} 0 {seconddone+1u} {level})", "{seconddone} 0)")])
    assert errors and "retrim_cycles" not in found
