import importlib.util

import pytest

import spice

CASES = spice.ROOT / "tests" / "cases"

location = importlib.util.spec_from_file_location("logic_run", spice.ROOT / "bench" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(location)
location.loader.exec_module(logic_run)


def test_clean_bench():
    found = logic_run.read_bench((CASES / "logic_bench_clean.log").read_text())
    assert found == {"cases": 73, "checks": 11474, "known_misses": 2, "failures": 0}


def test_failures_and_known_misses_are_kept_apart():
    found = logic_run.read_bench((CASES / "logic_bench_failing.log").read_text())
    assert found["failures"] == 3
    assert found["known_misses"] == 1


def test_reset_test():
    found = logic_run.read_reset((CASES / "logic_reset.log").read_text())
    assert found == {"resets": 24, "unknown_outputs": 2}


@pytest.mark.parametrize("old, new", [
    ("failures = 3\n", ""),
    ("failures = 3\n", "failures = three\n"),
    ("failures = 3\n", "failures = -3\n"),
    ("failures = 3\n", "failures = 3\nfailures = 0\n"),
    ("failures = 3\n", "failures = 2\n"),
    ("known_misses = 1\n", "known_misses = 0\n"),
    ("checks = 11474\n", "checks = 0\n"),
])
def test_garbled_bench_log_fails(old, new):
    text = (CASES / "logic_bench_failing.log").read_text()
    assert old in text
    with pytest.raises(logic_run.SummaryError):
        logic_run.read_bench(text.replace(old, new))


def test_bench_stopped_before_its_summary_fails():
    text = (CASES / "logic_bench_clean.log").read_text()
    with pytest.raises(logic_run.SummaryError):
        logic_run.read_bench(text.split("cases = ")[0])


@pytest.mark.parametrize("old, new", [
    ("unknown_outputs = 2\n", ""),
    ("unknown_outputs = 2\n", "unknown_outputs = 0\n"),
    ("unknown_outputs = 2\n", "unknown_outputs = 2.5\n"),
    ("resets = 24\n", "resets = 0\n"),
])
def test_garbled_reset_log_fails(old, new):
    text = (CASES / "logic_reset.log").read_text()
    with pytest.raises(logic_run.SummaryError):
        logic_run.read_reset(text.replace(old, new))


def test_empty_log_fails():
    with pytest.raises(logic_run.SummaryError):
        logic_run.read_bench("")
    with pytest.raises(logic_run.SummaryError):
        logic_run.read_reset("")
