import math
import os
import subprocess
import sys

import pytest

import spice

THD = "tests/cases/measure_vm_thd.sp"


def thd_db(tmp_path, **params):
    found, errors = spice.measure(THD, tmp_path, **params)
    done = subprocess.run([sys.executable, str(spice.ROOT / "bench" / "thd.py"), "vm_thd.txt", "10e3"],
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    return errors, done


@pytest.mark.parametrize("second, third", [(5e-3, 0), (0, 5e-3), (5e-3, 5e-3), (10e-3, 2e-3)])
def test_distortion_of_the_difference(tmp_path, second, third):
    errors, done = thd_db(tmp_path, second=second, third=third)
    assert not errors and done.returncode == 0
    expected = 20 * math.log10(math.hypot(second, third) / 0.5)
    assert float(done.stdout.split("=")[1]) == pytest.approx(expected, abs=0.01)


def test_common_harmonic_cancels(tmp_path):
    errors, done = thd_db(tmp_path, second=1e-3, common=0.1)
    assert not errors and done.returncode == 0
    assert float(done.stdout.split("=")[1]) == pytest.approx(20 * math.log10(1e-3 / 0.5), abs=0.01)


def test_missing_output_writes_nothing_to_read(tmp_path):
    errors, done = thd_db(tmp_path, edits=[("boutm outm 0", "boutm other 0")])
    assert errors and done.returncode != 0 and "thd_db" not in done.stdout
