#!/usr/bin/env python3
"""Runs the controller's own testbench and reset test in Icarus and prints their figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "bench" / "logic"
CONTROLLER = ROOT / "rtl" / "pima_ctrl.sv"

SUMMARY = re.compile(r"^(\w+) = (.*)$")


class SummaryError(Exception):
    pass


def read_summary(text, names, counted):
    """Takes each named count exactly once from a bench log, and checks that the listed lines add up.

    counted maps a summary name to the start of the lines that it counts.
    """
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2].strip()
        if name in found:
            raise SummaryError(f"{name} is given twice")
        if not re.fullmatch(r"\d+", value):
            raise SummaryError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SummaryError(f"no {', '.join(missing)} in the log")
    for name, start in counted.items():
        listed = sum(1 for line in text.splitlines() if line.startswith(start))
        if listed != found[name]:
            raise SummaryError(f"{name} = {found[name]}, but the log lists {listed}")
    return found


def read_bench(text):
    found = read_summary(text, ["cases", "checks", "known_misses", "failures"],
                         {"failures": "FAIL at ", "known_misses": "known miss ("})
    if found["cases"] == 0 or found["checks"] == 0:
        raise SummaryError("the bench ran no case or no check")
    return found


def read_reset(text):
    found = read_summary(text, ["resets", "unknown_outputs"], {"unknown_outputs": "FAIL at "})
    if found["resets"] == 0:
        raise SummaryError("the reset test ran no reset")
    return found


def simulate(work, name, reader):
    image = work / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH / f"{name}.sv"), str(CONTROLLER)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0:
        sys.exit(f"vvp failed on {name} ({done.returncode}); see {work / (name + '.log')}")
    try:
        found = reader(log)
    except SummaryError as error:
        sys.exit(f"{name}: {error}; see {work / (name + '.log')}")
    for line in log.splitlines():
        if line.startswith(("FAIL", "known miss", "note:")):
            print(f"# {line}")
    return found


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is not on PATH")
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    work.mkdir(parents=True, exist_ok=True)

    bench = simulate(work, "pima_ctrl_tb", read_bench)
    reset = simulate(work, "pima_ctrl_reset_tb", read_reset)

    print(f"# {bench['cases']} cases, {bench['checks']} checks; {reset['resets']} resets")
    print(f"failures = {bench['failures']}")
    print(f"known_misses = {bench['known_misses']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    main()
