#!/usr/bin/env python3
"""Bench model: the Verilog-A model against the transistors, with its parameters from the blocks at this corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import extract  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ERROR = re.compile(r"^\s*(Error|.*[Tt]imestep too small|.*aborted|.*singular matrix)", re.M)
MINUTES = 5


class BenchError(RuntimeError):
    pass


def compose(deck, includes, folder):
    """Writes a run deck: the deck's title, the corner's header and cells or model cards, then its body."""
    title, body = (ROOT / "model" / deck).read_text().split("\n", 1)
    body = re.sub(r"^\.include\s+(?!/)(\S+)", lambda match: f".include {ROOT / match[1]}", body, flags=re.M)
    text = title + "\n" + "".join(f".include {path}\n" for path in includes)
    path = folder / deck
    path.write_text(text + body)
    return path


def ngspice(deck, folder):
    """Runs a deck in batch mode and returns its log, failing on any ngspice error."""
    log = folder / (deck.stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name} ran past {MINUTES} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped on {deck.name} with {done.returncode}, see {log}")
    if match := ERROR.search(done.stdout):
        raise BenchError(f"ngspice on {deck.name}: {match[0].strip()}")
    return done.stdout


def compile_model(folder):
    target = folder / "pima.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "pima.va"), "-o", str(target)], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.exists():
        raise BenchError(f"openvaf failed on model/pima.va, see {folder / 'openvaf.log'}")
    return target


def parameters_from_blocks(folder, header, netlist):
    """Runs blocks_dc and blocks_ac at this corner and returns the model's parameters with the fits."""
    text = ngspice(compose("blocks_dc.sp", [header, netlist], folder), folder)
    parameters = extract.dc_parameters(extract.read_values(text, extract.BLOCK_NAMES))
    parameters.update(extract.shape_parameters(folder / "blocks_span.txt",
                                               (parameters["alpha_a"] + parameters["alpha_b"]) / 2))

    text = ngspice(compose("blocks_ac.sp", [header, netlist], folder), folder)
    parameters.update(extract.current_mode_parameters(extract.read_values(text, extract.CURRENT_MODE_NAMES)))
    frequency, volt, curr = extract.read_response(folder / "blocks_ac.txt")
    fits = {"v": extract.fit_response(frequency, volt), "i": extract.fit_response(frequency, curr)}
    for mode, fit in fits.items():
        for coefficient in ["b1", "a1", "a2", "a3"]:
            parameters[f"{coefficient}_{mode}"] = fit[coefficient]
    return parameters, fits


def write_cards(folder, parameters, vddd):
    cards = (extract.model_card("pima_volt", parameters, False, vddd / 2)
             + extract.model_card("pima_curr", parameters, True, vddd / 2))
    (folder / "pima_model.spice").write_text(cards)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    parameters, fits = parameters_from_blocks(folder, header, netlist)
    compile_model(folder)
    write_cards(folder, parameters, vddd)

    # the model, then the transistors, on the same circuit
    names = ["gm_uav", "idiff_rest", "cm_gain"]
    model = extract.read_values(ngspice(compose("model_dc.sp", [header, folder / "pima_model.spice"], folder), folder), names)
    amp = extract.read_values(ngspice(compose("amp_dc.sp", [header, netlist], folder), folder), names[:2])

    figures = {
        "gm_error_pct": extract.gm_error_pct(model["gm_uav"], amp["gm_uav"]),
        "gm_uav": model["gm_uav"],
        "gm_transistors_uav": amp["gm_uav"],
        "current_gain": model["cm_gain"],
        "offset_mv": -1e3 * model["idiff_rest"] / (2e-6 * model["gm_uav"]),
        "offset_transistors_mv": -1e3 * amp["idiff_rest"] / (2e-6 * amp["gm_uav"]),
        "rx_kohm": parameters["rx"] / 1e3,
        "span_error_pct": parameters["span_error_pct"],
        "alpha_a": parameters["alpha_a"],
        "alpha_b": parameters["alpha_b"],
        "k_pa": parameters["k_pa"],
        "k_m1a": parameters["k_m1a"],
        "k_pb": parameters["k_pb"],
        "k_m1b": parameters["k_m1b"],
        "ro_mohm": parameters["ro_p"] / 1e6,
        "rin_ohm": parameters["rin"],
        "pole_khz": extract.dominant_pole_hz(fits["v"]["poles_hz"]) / 1e3,
        "zero_khz": fits["v"]["zero_hz"] / 1e3,
        "cm_pole_khz": extract.dominant_pole_hz(fits["i"]["poles_hz"]) / 1e3,
        "cm_zero_khz": fits["i"]["zero_hz"] / 1e3,
        "trim_step_mv": 1e3 * extract.trim_step(parameters),
        "trim_span_mv": 63e3 * extract.trim_step(parameters),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, extract.ExtractError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
