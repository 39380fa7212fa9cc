import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402

CASES = ROOT / "tests" / "cases"

KNOWN = {"rx": 400e3, "alpha_a": 0.9995, "alpha_b": 0.998, "k_pa": 1.005, "k_m1a": -1.002, "k_pb": 1.003,
         "k_m1b": -0.999, "g_pa": 80e-9, "g_m1a": -40e-9, "g_pb": 70e-9, "g_m1b": -30e-9, "unit_a": 2.6e-9,
         "unit_b": 2.7e-9}
RESISTANCE = {"zpa": 16e6, "zm1a": 24e6, "zpb": 15e6, "zm1b": 25e6}
REST = {"zpa": -30e-9, "zm1a": 510e-9, "zpb": -31e-9, "zm1b": 508e-9}


def block_values(known=KNOWN):
    """The lines of blocks_dc for a core with the given parameters, written as the deck prints them."""
    values = {"xa_rest": 1.3501, "xb_rest": 1.3499, "ixa_rest": 0.5e-9, "ixb_rest": -0.5e-9,
              "idaca_code0": -1e-12, "idacb_code0": -2e-12,
              "idaca_code63": -1e-12 - 63 * known["unit_a"], "idacb_code63": -2e-12 - 63 * known["unit_b"]}
    for output, conveyor in [("zpa", "a"), ("zm1a", "a"), ("zpb", "b"), ("zm1b", "b")]:
        key = output[1:]
        values[f"i{output}_rest"] = REST[output] + known[f"k_{key}"] * values[f"ix{conveyor}_rest"]
        values[f"{output}_low"] = REST[output] + 0.05 / RESISTANCE[output]
        values[f"{output}_high"] = REST[output] - 0.05 / RESISTANCE[output]
    for sweep in "ab":
        for end, sign in [("low", -1), ("high", 1)]:
            move_a = sign * 0.05 * known["alpha_a"] if sweep == "a" else 0.0
            move_b = sign * 0.05 * known["alpha_b"] if sweep == "b" else 0.0
            current = (move_a - move_b) / known["rx"]
            x = {"a": (1.3501 + move_a, current), "b": (1.3499 + move_b, -current)}
            values[f"{sweep}_xa_{end}"], values[f"{sweep}_ixa_{end}"] = x["a"]
            values[f"{sweep}_xb_{end}"], values[f"{sweep}_ixb_{end}"] = x["b"]
            for output, conveyor in [("zpa", "a"), ("zm1a", "a"), ("zpb", "b"), ("zm1b", "b")]:
                key = output[1:]
                voltage, current_x = x[conveyor]
                values[f"{sweep}_i{output}_{end}"] = (
                    REST[output] + known[f"k_{key}"] * current_x
                    + known[f"g_{key}"] * (voltage - (1.3501 if conveyor == "a" else 1.3499)))
    return values


def as_log(values):
    return "\n".join(f"{name} = {value:.12e}" for name, value in values.items()) + "\n"


# reading the logs

def test_read_values_known():
    text = "Doing analysis at TEMP = 27.000000\nrx = 4.0036e+05\n gm_uav = -5.0083e+00\nnote = 12\n"
    assert extract.read_values(text, ["rx", "gm_uav"]) == {"rx": 4.0036e5, "gm_uav": -5.0083}


def test_read_values_missing():
    with pytest.raises(extract.ExtractError, match="gm_uav is missing"):
        extract.read_values("rx = 4.0e5\n", ["rx", "gm_uav"])


@pytest.mark.parametrize("line", ["rx = nan", "rx = 4.0e5.1", "rx = 0.0000000000e+00,0.0000000000e+00", "rx = inf"])
def test_read_values_garbled(line):
    with pytest.raises(extract.ExtractError):
        extract.read_values(line + "\n", ["rx"])


def test_read_values_garbled_log():
    text = (CASES / "model_blocks_garbled.log").read_text()
    with pytest.raises(extract.ExtractError):
        extract.dc_parameters(extract.read_values(text, extract.BLOCK_NAMES))


# dc parameters

def test_dc_parameters_known():
    parameters = extract.dc_parameters(extract.read_values(as_log(block_values()), extract.BLOCK_NAMES))
    for name, value in KNOWN.items():
        assert parameters[name] == pytest.approx(value, rel=1e-6), name
    assert parameters["vx0"] == pytest.approx(0.2e-3, rel=1e-6)
    assert parameters["ro_p"] == pytest.approx(1 / (1 / 16e6 + 1 / 25e6), rel=1e-6)
    assert parameters["ro_m"] == pytest.approx(1 / (1 / 15e6 + 1 / 24e6), rel=1e-6)
    assert parameters["iop0"] == pytest.approx(REST["zpa"] + REST["zm1b"], rel=1e-6)
    assert parameters["iom0"] == pytest.approx(REST["zpb"] + REST["zm1a"], rel=1e-6)


def test_dc_parameters_swapped_output_sign():
    values = block_values(dict(KNOWN, k_m1a=1.002))
    with pytest.raises(extract.ExtractError, match="k_m1a"):
        extract.dc_parameters(values)


def test_dc_parameters_output_resistance_sign():
    values = block_values()
    values["zpb_low"], values["zpb_high"] = values["zpb_high"], values["zpb_low"]
    with pytest.raises(extract.ExtractError, match="zpb"):
        extract.dc_parameters(values)


def test_current_mode_parameters():
    found = extract.current_mode_parameters({"ina_low": 1.35, "ina_high": 1.35 + 30e-6, "czpa": -20e-15,
                                             "czm1b": -27e-15})
    assert found["rin"] == pytest.approx(30.0)
    assert found["co"] == pytest.approx(47e-15)
    with pytest.raises(extract.ExtractError):
        extract.current_mode_parameters({"ina_low": 1.35, "ina_high": 1.35 - 30e-6, "czpa": -1e-15, "czm1b": -1e-15})


def test_shape_known(tmp_path):
    span = np.linspace(-0.5, 0.5, 21)
    alpha = 0.999
    vx = alpha * span
    output = 1e-9 + 10e-6 * (vx + 0.02 * vx**2 - 0.04 * vx**3)
    np.savetxt(tmp_path / "span.txt", np.column_stack([span, output]))
    found = extract.shape_parameters(tmp_path / "span.txt", alpha)
    assert found["c2"] == pytest.approx(0.02, rel=1e-6)
    assert found["c3"] == pytest.approx(-0.04, rel=1e-6)
    np.savetxt(tmp_path / "falling.txt", np.column_stack([span, -output]))
    with pytest.raises(extract.ExtractError):
        extract.shape_parameters(tmp_path / "falling.txt", alpha)


def test_shape_garbled():
    with pytest.raises(extract.ExtractError):
        extract.shape_parameters(CASES / "model_span_garbled.txt", 1.0)


def test_trim_step_known():
    parameters = {"k_pa": 1.0, "k_m1a": -1.0, "k_pb": 1.0, "k_m1b": -1.0, "alpha_a": 1.0, "alpha_b": 1.0,
                  "rx": 400e3, "unit_a": 2.5e-9, "unit_b": 2.5e-9}
    assert extract.trim_step(parameters) == pytest.approx(1e-3, rel=1e-9)
    assert extract.trim_step(dict(parameters, unit_b=0.0)) == pytest.approx(0.5e-3, rel=1e-9)
    # z current that follows the x voltage adds to the transconductance, 1 uS on 10 uS
    feedthrough = dict(parameters, g_pa=0.5e-6, g_m1a=-0.5e-6, g_pb=0.5e-6, g_m1b=-0.5e-6)
    assert extract.trim_step(feedthrough) == pytest.approx(1e-3 / 1.1, rel=1e-9)


def test_differential_gain_known():
    assert extract.differential_gain(KNOWN) == pytest.approx(1.005 + 1.002 + 1.003 + 0.999)


# response fit

def response(frequency, zero, real_pole, pair, q):
    s = 2j * math.pi * frequency
    w_pair = 2 * math.pi * pair
    return ((1 + s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * real_pole))
            / (1 + s / (q * w_pair) + (s / w_pair) ** 2))


def test_fit_response_known():
    frequency = np.logspace(2, 7, 101)
    fit = extract.fit_response(frequency, 3e-6 * response(frequency, 90e3, 200e3, 4e6, 0.8))
    assert fit["zero_hz"] == pytest.approx(90e3, rel=1e-3)
    assert extract.dominant_pole_hz(fit["poles_hz"]) == pytest.approx(200e3, rel=1e-3)
    assert fit["error"] < 1e-3


def test_fit_response_right_half_plane():
    frequency = np.logspace(2, 7, 101)
    s = 2j * math.pi * frequency
    with pytest.raises(extract.ExtractError):
        extract.fit_response(frequency, 1 / (1 - s / (2 * math.pi * 200e3)) / (1 + s / (2 * math.pi * 4e6)) ** 2)


def test_dominant_pole_either_order():
    assert extract.dominant_pole_hz(np.array([-200e3, -4e6 + 2e6j])) == pytest.approx(200e3)
    assert extract.dominant_pole_hz(np.array([-4e6 + 2e6j, -200e3])) == pytest.approx(200e3)
    with pytest.raises(extract.ExtractError):
        extract.dominant_pole_hz(np.array([]))


def test_read_response_garbled():
    with pytest.raises(extract.ExtractError):
        extract.read_response(CASES / "model_response_garbled.txt")


# comparison with the transistors

def test_gm_error_known():
    assert extract.gm_error_pct(5.05, 5.0) == pytest.approx(1.0)
    assert extract.gm_error_pct(5.0, 5.05) == pytest.approx(-0.990099, rel=1e-5)


def test_gm_error_not_positive():
    with pytest.raises(extract.ExtractError):
        extract.gm_error_pct(5.0, -5.0)
    with pytest.raises(extract.ExtractError):
        extract.gm_error_pct(0.0, 5.0)


# the compiled model against its own equations

def test_model_equations(tmp_path):
    for tool in ["openvaf", "ngspice"]:
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    subprocess.run(["openvaf", str(ROOT / "model" / "pima.va"), "-o", str(tmp_path / "pima.osdi")], check=True,
                   capture_output=True, timeout=120)
    parameters = dict(KNOWN, c2=0.0, c3=0.0, vx0=0.0, iop0=0.4e-6, iom0=0.4e-6, rin=30.0, ro_p=9e6, ro_m=9e6, co=0.0,
                      b1_v=0.0, a1_v=1e-6, a2_v=1e-14, a3_v=1e-21, b1_i=0.0, a1_i=1e-6, a2_i=1e-14, a3_i=1e-21)
    cards = (extract.model_card("pima_volt", parameters, False, 0.6)
             + extract.model_card("pima_curr", parameters, True, 0.6))
    (tmp_path / "cards.spice").write_text(cards)
    deck = (CASES / "model_check.sp").read_text().replace("CARDS", str(tmp_path / "cards.spice"))
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "Error" not in done.stdout, done.stdout[-2000:]
    found = extract.read_values(done.stdout, ["gm_uav", "cm_gain"])
    table = np.loadtxt(tmp_path / "codes.txt", ndmin=2)

    through_a = KNOWN["k_pa"] - KNOWN["k_m1a"]
    through_b = KNOWN["k_pb"] - KNOWN["k_m1b"]
    # only inp moves, so x of a moves alone and carries its own z terms
    gm = KNOWN["alpha_a"] * ((through_a + through_b) / KNOWN["rx"] + KNOWN["g_pa"] - KNOWN["g_m1a"]) / 2
    assert found["gm_uav"] == pytest.approx(1e6 * gm, rel=1e-4)
    assert found["cm_gain"] == pytest.approx(-(through_a + through_b) / 2, rel=1e-4)

    # outputs held at vmid, so the trim shows as the dac currents through the x-to-z gains
    assert len(table) == 64
    for code, row in enumerate(table):
        expected = through_a * KNOWN["unit_a"] * code - through_b * KNOWN["unit_b"] * (63 - code)
        assert row[1] == pytest.approx(expected, abs=1e-12), code
