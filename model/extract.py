"""Parameters of the Verilog-A model from the block runs, and its comparison with the transistors."""

import math
import re

import numpy as np

VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# rows of the fit run from the first frequency to this one; above it the
# compensation current's own path through the z copies shapes the response
# beyond three poles and a zero
FIT_LIMIT_HZ = 1e6
FIT_TOLERANCE = 0.15


class ExtractError(ValueError):
    pass


def read_values(text, names):
    """Returns the named 'name = number' lines of a log, and fails on any that is missing or not a finite number."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise ExtractError(f"{name} is missing")
        if not NUMBER.match(found[name]):
            raise ExtractError(f"{name} reads '{found[name]}', not a number")
        values[name] = float(found[name])
        if not math.isfinite(values[name]):
            raise ExtractError(f"{name} is not finite")
    return values


def step(values, sweep, name):
    return values[f"{sweep}_{name}_high"] - values[f"{sweep}_{name}_low"]


BLOCK_NAMES = (
    ["xa_rest", "xb_rest", "ixa_rest", "ixb_rest", "izpa_rest", "izm1a_rest", "izpb_rest", "izm1b_rest",
     "idaca_code0", "idacb_code0", "idaca_code63", "idacb_code63"]
    + [f"{sweep}_{name}_{end}" for sweep in "ab"
       for name in ["xa", "xb", "ixa", "ixb", "izpa", "izm1a", "izpb", "izm1b"] for end in ["low", "high"]]
    + [f"{output}_{end}" for output in ["zpa", "zm1a", "zpb", "zm1b"] for end in ["low", "high"]]
)
CURRENT_MODE_NAMES = ["ina_low", "ina_high", "czpa", "czm1b"]

# sweep span of the y and z sources and of the current-mode input, in the decks
Y_STEP = 0.1
Z_STEP = 0.1
IN_STEP = 1e-6


def dc_parameters(values):
    """Model parameters from blocks_dc: y of a swept (sweep a), y of b swept (sweep b), each z moved alone."""
    parameters = {}

    # r_x and the y-to-x gains, x difference over the y step
    xd_a = step(values, "a", "xa") - step(values, "a", "xb")
    xd_b = step(values, "b", "xa") - step(values, "b", "xb")
    parameters["rx"] = xd_a / step(values, "a", "ixa")
    parameters["alpha_a"] = xd_a / Y_STEP
    parameters["alpha_b"] = -xd_b / Y_STEP
    parameters["vx0"] = values["xa_rest"] - values["xb_rest"]

    # x-to-z gains, each from the sweep that holds its own x still
    parameters["k_pa"] = step(values, "b", "izpa") / step(values, "b", "ixa")
    parameters["k_m1a"] = step(values, "b", "izm1a") / step(values, "b", "ixa")
    parameters["k_pb"] = step(values, "a", "izpb") / step(values, "a", "ixb")
    parameters["k_m1b"] = step(values, "a", "izm1b") / step(values, "a", "ixb")

    # what the moving x adds beyond its current
    for output, conveyor, sweep in [("pa", "a", "a"), ("m1a", "a", "a"), ("pb", "b", "b"), ("m1b", "b", "b")]:
        gain = parameters[f"k_{output}"]
        moved = step(values, sweep, f"iz{output}") - gain * step(values, sweep, f"ix{conveyor}")
        parameters[f"g_{output}"] = moved / step(values, sweep, f"x{conveyor}")

    # output currents at zero x current
    parameters["iop0"] = (values["izpa_rest"] - parameters["k_pa"] * values["ixa_rest"]
                          + values["izm1b_rest"] - parameters["k_m1b"] * values["ixb_rest"])
    parameters["iom0"] = (values["izpb_rest"] - parameters["k_pb"] * values["ixb_rest"]
                          + values["izm1a_rest"] - parameters["k_m1a"] * values["ixa_rest"])

    # output resistance, zp of one conveyor beside zm1 of the other
    resistance = {}
    for output in ["zpa", "zm1a", "zpb", "zm1b"]:
        change = values[f"{output}_high"] - values[f"{output}_low"]
        if change >= 0:
            raise ExtractError(f"output {output} does not sink more current as its voltage rises")
        resistance[output] = -Z_STEP / change
    parameters["ro_p"] = 1 / (1 / resistance["zpa"] + 1 / resistance["zm1b"])
    parameters["ro_m"] = 1 / (1 / resistance["zpb"] + 1 / resistance["zm1a"])

    # trim dac units, the sink current that each code adds
    parameters["unit_a"] = -(values["idaca_code63"] - values["idaca_code0"]) / 63
    parameters["unit_b"] = -(values["idacb_code63"] - values["idacb_code0"]) / 63

    for name in ["rx", "alpha_a", "alpha_b", "k_pa", "k_pb", "unit_a", "unit_b"]:
        if parameters[name] <= 0:
            raise ExtractError(f"{name} = {parameters[name]:.4g} has the wrong sign")
    for name in ["k_m1a", "k_m1b"]:
        if parameters[name] >= 0:
            raise ExtractError(f"{name} = {parameters[name]:.4g} has the wrong sign")
    return parameters


def current_mode_parameters(values):
    """X node resistance seen from the pin and output capacitance, from blocks_ac."""
    rin = (values["ina_high"] - values["ina_low"]) / IN_STEP
    if rin <= 0:
        raise ExtractError(f"x node resistance {rin:.4g} is not positive")
    capacitance = [-values["czpa"], -values["czm1b"]]
    if min(capacitance) < 0:
        raise ExtractError("an output capacitance is negative")
    return {"rin": rin, "co": sum(capacitance)}


def shape_parameters(path, alpha):
    """Second and third order terms of the core's output against its x voltage difference, from blocks_span.txt.

    The core is driven symmetrically over +-0.5 V, and the cubic fit of the output current difference is
    taken per volt of x difference, so that ir = (v + c2 v^2 + c3 v^3)/rx."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ExtractError(f"{path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 11 or not np.all(np.isfinite(table)):
        raise ExtractError(f"{path}: not a sweep of at least 11 points in two columns")
    span, output = table[:, 0], table[:, 1]
    coefficients = np.polynomial.polynomial.polyfit(span, output, 3)
    if coefficients[1] <= 0:
        raise ExtractError(f"{path}: the output falls as the input rises")
    straight = output - coefficients[0] - coefficients[1] * span
    return {"c2": coefficients[2] / coefficients[1] / alpha,
            "c3": coefficients[3] / coefficients[1] / alpha**2,
            "span_error_pct": float(100 * np.max(abs(straight)) / (coefficients[1] * np.max(abs(span))))}


def differential_gain(parameters):
    """Output current difference per unit of r_x current, from the x-to-z gains."""
    return (parameters["k_pa"] - parameters["k_m1a"]) + (parameters["k_pb"] - parameters["k_m1b"])


def trim_step(parameters):
    """Input-referred offset step of one code, dac a up one unit and dac b down one, against a symmetric input."""
    through_a = parameters["k_pa"] - parameters["k_m1a"]
    through_b = parameters["k_pb"] - parameters["k_m1b"]
    output_step = through_a * parameters["unit_a"] + through_b * parameters["unit_b"]
    alpha = (parameters["alpha_a"] + parameters["alpha_b"]) / 2
    feedthrough = ((parameters.get("g_pa", 0) - parameters.get("g_m1a", 0)) * parameters["alpha_a"]
                   + (parameters.get("g_pb", 0) - parameters.get("g_m1b", 0)) * parameters["alpha_b"]) / 2
    transconductance = (through_a + through_b) * alpha / parameters["rx"] + feedthrough
    return output_step / transconductance


def read_response(path):
    """Frequency and complex x-to-z responses in volt and curr from the wrdata file of blocks_ac."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ExtractError(f"{path}: {error}") from None
    if table.shape[1] != 8 or table.shape[0] < 20:
        raise ExtractError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, not 8")
    if not np.all(np.isfinite(table)):
        raise ExtractError(f"{path}: a value is not finite")
    return table[:, 0], table[:, 1] + 1j * table[:, 3], table[:, 5] + 1j * table[:, 7]


def fit_response(frequency, response, limit_hz=FIT_LIMIT_HZ):
    """Fits (1 + b1 s)/(1 + a1 s + a2 s^2 + a3 s^3) to a response normalised at its first frequency.

    The fit is linear in the coefficients (Levy) and reweighted by the last denominator
    (Sanathanan-Koerner), with s scaled to 1 MHz for conditioning."""
    keep = frequency <= limit_hz
    frequency, response = frequency[keep], response[keep]
    if len(frequency) < 10:
        raise ExtractError("too few points below the fit limit")
    scale = 2 * math.pi * 1e6
    s = 2j * math.pi * frequency / scale
    response = response / response[0]
    weight = np.ones(len(s))
    for _ in range(10):
        columns = np.array([-s, response * s, response * s**2, response * s**3]).T * weight[:, None]
        target = (1 - response) * weight
        matrix = np.vstack([columns.real, columns.imag])
        solution = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)[0]
        denominator = 1 + solution[1] * s + solution[2] * s**2 + solution[3] * s**3
        weight = 1 / np.abs(denominator)
    fitted = (1 + solution[0] * s) / denominator
    error = float(np.max(np.abs(fitted - response) / np.abs(response)))
    b1 = solution[0] / scale
    a1, a2, a3 = solution[1] / scale, solution[2] / scale**2, solution[3] / scale**3
    poles = np.roots([a3, a2, a1, 1]) / (2 * math.pi)
    if np.any(poles.real >= 0) or min(a1, a2, a3) <= 0:
        raise ExtractError("the fitted response has a pole in the right half plane")
    if error > FIT_TOLERANCE:
        raise ExtractError(f"the fit misses the response by {100 * error:.1f}%")
    return {"b1": b1, "a1": a1, "a2": a2, "a3": a3, "poles_hz": poles,
            "zero_hz": 1 / (2 * math.pi * b1) if b1 > 0 else math.inf, "error": error}


def dominant_pole_hz(poles):
    """The pole of least magnitude, in Hz."""
    if len(poles) == 0:
        raise ExtractError("no pole")
    return float(min(abs(pole) for pole in poles))


def model_card(name, parameters, current_mode, vth):
    """A .model line of the compiled pima module."""
    mode = "i" if current_mode else "v"
    fields = {name: parameters[name] for name in
              ["rx", "c2", "c3", "alpha_a", "alpha_b", "vx0", "k_pa", "k_m1a", "k_pb", "k_m1b", "g_pa", "g_m1a", "g_pb",
               "g_m1b", "iop0", "iom0", "rin", "ro_p", "ro_m", "co", "unit_a", "unit_b"]}
    for coefficient in ["b1", "a1", "a2", "a3"]:
        fields[f"{coefficient}_{mode}"] = parameters[f"{coefficient}_{mode}"]
    fields["current_mode"] = 1 if current_mode else 0
    fields["vth"] = vth
    text = " ".join(f"{key}={value:.10g}" for key, value in fields.items())
    return f".model {name} pima {text}\n"


def gm_error_pct(model_gm, transistor_gm):
    """The model's transconductance against the transistors', in %."""
    if transistor_gm <= 0 or model_gm <= 0:
        raise ExtractError(f"transconductance not positive: model {model_gm:.4g}, transistors {transistor_gm:.4g}")
    return 100 * (model_gm / transistor_gm - 1)
