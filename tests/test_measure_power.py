import pytest

import spice

POWER = "tests/cases/measure_power.sp"


def test_supply_current_in_each_state(tmp_path):
    found, errors = spice.measure(POWER, tmp_path)
    assert not errors
    assert found["idd_trim_ua"] == [pytest.approx(30.5, abs=1e-6)]
    assert found["idd_volt_ua"] == [pytest.approx(36.5, abs=1e-6)]
    assert found["shutdown_na"] == [pytest.approx(22, abs=1e-6)]
    assert found["shutdown_noddd_na"] == [pytest.approx(300, abs=1e-6)]
    assert found["iref_off_na"] == [pytest.approx(930, abs=1e-6)]


def test_shutdown_reads_its_own_window(tmp_path):
    # vdd falls to 5 nA from 490 us, in the window with vddd switched off; the window with vddd keeps its 20 nA
    found, errors = spice.measure(POWER, tmp_path, edits=[("396u 300n)", "396u 300n 489u 300n 490u 5n)")])
    assert not errors
    assert found["shutdown_na"] == [pytest.approx(22, abs=1e-6)]
    assert found["shutdown_noddd_na"] == [pytest.approx(5, abs=1e-6)]


def test_shutdown_without_the_reference_reading_fails(tmp_path):
    found, errors = spice.measure(POWER, tmp_path, edits=[("vsenseref refsource iref 0", "vother refsource iref 0")])
    assert errors and "shutdown_na" not in found


def test_shutdown_without_the_vddd_supply_fails(tmp_path):
    found, errors = spice.measure(POWER, tmp_path, edits=[("vddd vddd 0 pwl", "vlogic vddd 0 pwl")])
    assert errors and "shutdown_na" not in found
