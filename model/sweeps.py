#!/usr/bin/env python3
"""Long sweeps of the Verilog-A model with the parameters of a model bench run: python3 model/sweeps.py CORNER."""

import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "libpima.sim.model" / "spec" / "model"
OUT = ROOT / "build" / "model"


def load(path):
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path}: a value is not finite")
    return table


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def bandwidth(frequency, magnitude, index):
    """Frequency where the response crosses 3 dB below its first point, interpolated in log frequency."""
    target = magnitude[0] / math.sqrt(2)
    low, high = index - 1, index
    share = (magnitude[low] - target) / (magnitude[low] - magnitude[high])
    return math.exp(math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low])))


def sweep(corner):
    source = RUNS / corner
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    for name in ["pima_model.spice", "pima.osdi", "header.spice"]:
        if not (source / name).exists():
            raise RuntimeError(f"{source / name} is missing; run signoff sim of bench model at {corner} first")
        shutil.copy(source / name, folder / name)

    title, body = (ROOT / "model" / "sweeps.sp").read_text().split("\n", 1)
    (folder / "sweeps.sp").write_text(f"{title}\n.include header.spice\n.include pima_model.spice\n{body}")
    done = subprocess.run(["ngspice", "-b", "sweeps.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "sweeps.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout:
        raise RuntimeError(f"ngspice failed on the sweeps at {corner}, see {folder / 'sweeps.log'}")

    # linearity against the slope at zero, in % of the output at 0.5 V
    linearity = load(folder / "linearity.txt")
    vd, iout = linearity[:, 0], linearity[:, 1]
    middle = int(np.argmin(abs(vd)))
    slope = (iout[middle + 1] - iout[middle - 1]) / (vd[middle + 1] - vd[middle - 1])
    error = 100 * (iout - iout[middle] - slope * vd) / (slope * 0.5)
    write(OUT / f"linearity_{corner}.csv", ["vd_v", "iout_ua", "error_pct"], zip(vd, iout, error))

    # trim codes, input-referred through the same loaded slope
    codes = load(folder / "trim_codes.txt")
    offset = -1e3 * codes[:, 1] / (2e-6 * slope)
    write(OUT / f"trim_codes_{corner}.csv", ["code", "offset_mv"], zip(codes[:, 0], offset))

    # frequency response, transconductance in uA/V and current gain in A/A
    response = load(folder / "frequency.txt")
    frequency = response[:, 0]
    gm = 1e6 * (response[:, 1] + 1j * response[:, 2])
    gain = response[:, 3] + 1j * response[:, 4]
    write(OUT / f"gm_frequency_{corner}.csv", ["frequency_hz", "gm_uav", "phase_deg"],
          zip(frequency, abs(gm), np.degrees(np.unwrap(np.angle(gm)))))
    write(OUT / f"current_gain_frequency_{corner}.csv", ["frequency_hz", "gain_aa", "phase_deg"],
          zip(frequency, np.sign(gain[0].real) * abs(gain), np.degrees(np.unwrap(np.angle(gain / np.sign(gain[0].real))))))

    steps = np.abs(np.diff(offset))
    peak = int(np.argmax(abs(gm)))
    gain_peak = int(np.argmax(abs(gain)))
    vout = abs(response[:, 5] + 1j * response[:, 6])
    falling = np.nonzero(vout < vout[0] / math.sqrt(2))[0]
    if len(falling) == 0:
        raise RuntimeError(f"the loaded response stays within 3 dB up to {frequency[-1]:.3g} Hz at {corner}")
    summary = {
        "gm_uav": slope,
        "linearity_error_pct": float(np.max(abs(error))),
        "offset_code32_mv": offset[32],
        "trim_span_mv": abs(offset[63] - offset[0]),
        "trim_step_max_mv": float(np.max(steps)),
        "trim_step_min_mv": float(np.min(steps)),
        "gm_peak_db": 20 * math.log10(abs(gm[peak]) / abs(gm[0])),
        "gm_peak_khz": frequency[peak] / 1e3,
        "bw_khz": bandwidth(frequency, vout, falling[0]) / 1e3,
        "current_gain": -abs(gain[0]),
        "current_gain_peak_db": 20 * math.log10(abs(gain[gain_peak]) / abs(gain[0])),
        "current_gain_peak_khz": frequency[gain_peak] / 1e3,
    }
    with open(OUT / f"summary_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", "value"])
        for name, value in summary.items():
            writer.writerow([name, f"{value:.6g}"])
            print(f"{corner} {name} = {value:.6g}")


def main():
    corners = sys.argv[1:]
    if not corners:
        raise SystemExit("usage: model/sweeps.py CORNER ...")
    OUT.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        sweep(corner)


if __name__ == "__main__":
    main()
