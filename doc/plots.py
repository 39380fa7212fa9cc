"""Datasheet curves and characteristics table.

usage: python3 doc/plots.py VALUES_CSV MODEL_DIR OUT_DIR "RUN"

VALUES_CSV is signoff's spec/values.csv of a whole run of signoff/libpima.toml,
MODEL_DIR holds the CSV files of `make model-sweeps`, and RUN names the run
that made VALUES_CSV, for the captions.
"""

import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (5.0, 3.2)
DPI = 100

# benches that include the core simulate its extraction
SCHEMATIC_BENCHES = {"cmp_offset"}
MODEL_BENCHES = {"model"}

TABLE_ROWS = [
    "gm_typ", "gm_error", "modes_volt_gm", "bandwidth", "thd", "thd_cm_low", "thd_cm_high",
    "cmrr", "offset_untrimmed", "offset_trimmed", "trim_cycles", "trim_span", "trim_step",
    "comparator_offset", "current_gain", "modes_curr_gain", "loop_phase_margin", "startup",
    "supply_current", "noise", "model_gm", "gm_peaking", "loop_pm_source", "cm_gain_source",
    "offset_cover", "offset_drift", "trim_load_level", "shutdown_current", "shutdown_current_vddd_off", "wake_up",
    "curr_offset",
]


def fail(message):
    sys.exit(f"plots: {message}")


def read_values(path):
    if not path.is_file():
        fail(f"no values file {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            fail(f"{path} has no row, where and value columns")
        for line in reader:
            if line["value"] == "":
                continue
            try:
                number = float(line["value"])
            except ValueError:
                fail(f"{path}: unreadable value {line['value']!r} in row {line['row']}")
            corner = line["where"].split()[0].rstrip(",")
            values.setdefault(line["row"], {}).setdefault(corner, []).append((line["where"], number))
    if not values:
        fail(f"{path} holds no figures")
    return values


def read_rows():
    rows = {}
    for name in ["signoff/libpima.limits.toml", "signoff/libpima.toml"]:
        with (ROOT / name).open("rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def read_model(path):
    if not path.is_file():
        fail(f"no model sweep {path}; run make model-sweeps")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        columns = {name: [] for name in reader.fieldnames or []}
        for line in reader:
            for name in columns:
                columns[name].append(float(line[name]))
    if not columns or not next(iter(columns.values())):
        fail(f"{path} is empty")
    return columns


def column(columns, name, path):
    if name not in columns:
        fail(f"{path} has no column {name}")
    return columns[name]


def save(figure, out, name, source):
    figure.tight_layout()
    target = out / name
    figure.savefig(target, dpi=DPI, metadata={"Software": "doc/plots.py", "Description": source})
    plt.close(figure)
    print(f"plots: made {target} from {source}")


def plot_offset(values, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for row, marker, label in [("offset_untrimmed", "o", "before trim"), ("offset_trimmed", "s", "after trim")]:
        if row not in values:
            fail(f"values have no row {row}")
        for corner in CORNERS:
            points = [number for where, number in values[row].get(corner, []) if "sample" in where]
            if not points:
                fail(f"row {row} has no mismatch samples at {corner}")
            axes.plot(range(1, len(points) + 1), points, marker, color=COLOURS[corner], markersize=3,
                      fillstyle="full" if row == "offset_trimmed" else "none",
                      label=f"{label}, {corner}")
    axes.axhline(4, color="grey", linewidth=0.8, linestyle="--")
    axes.axhline(-4, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("mismatch sample")
    axes.xaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_ylabel("input offset (mV)")
    axes.legend(fontsize=6, ncol=2)
    save(figure, out, "offset_trim.png", f"rows offset_untrimmed and offset_trimmed, {run}")


def plot_thd(values, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = []
        for row, common_mode in [("thd_cm_low", 1.2), ("thd", 1.35), ("thd_cm_high", 1.5)]:
            found = values.get(row, {}).get(corner)
            if not found:
                fail(f"row {row} has no figure at {corner}")
            points.append((common_mode, found[0][1]))
        axes.plot(*zip(*points), "o-", color=COLOURS[corner], label=corner)
    axes.axhline(-40, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("THD at 10 kHz, 0.5 V peak (dB)")
    axes.legend(fontsize=7)
    save(figure, out, "thd_common_mode.png", f"rows thd_cm_low, thd and thd_cm_high, {run}")


def plot_frequency(model, out, stem, quantity, label, png):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = model / f"{stem}_{corner}.csv"
        columns = read_model(path)
        frequency = column(columns, "frequency_hz", path)
        axes.semilogx(frequency, column(columns, quantity, path), color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(label)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out, png, f"Verilog-A model, make model-sweeps ({stem})")


def read_curve(path):
    """Frequency, magnitude and phase from a bench's wrdata file of two vectors."""
    if not path.is_file():
        fail(f"no curve {path}")
    frequency, magnitude = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4:
            fail(f"{path} line {number}: {len(fields)} columns, not 4")
        try:
            frequency.append(float(fields[0]))
            magnitude.append(float(fields[1]))
        except ValueError:
            fail(f"{path} line {number}: unreadable number")
    if len(frequency) < 10:
        fail(f"{path} holds {len(frequency)} points")
    return frequency, magnitude


def plot_gm(spec, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, gm = read_curve(spec / "vm_gm" / corner / "vm_gm.txt")
        axes.semilogx(frequency, gm, color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transconductance (uA/V)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out, "gm_frequency.png", f"bench vm_gm, extracted core, {run}")


def plot_trim(model, out):
    path = model / "trim_codes_tt.csv"
    columns = read_model(path)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(column(columns, "code", path), column(columns, "offset_mv", path), ".", color=COLOURS["tt"])
    axes.set_xlabel("trim code")
    axes.set_ylabel("input-referred shift (mV)")
    axes.grid(True, linewidth=0.3)
    save(figure, out, "trim_dac.png", "Verilog-A model at tt, make model-sweeps (trim_codes)")


def cell(points):
    numbers = [number for _, number in points]
    low, high = min(numbers), max(numbers)
    if len(numbers) == 1 or abs(high - low) < 1e-12:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return ", ".join(parts) or "reported"


def source(spec):
    bench = spec["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in SCHEMATIC_BENCHES:
        return "schematic"
    return "extracted core"


def write_table(values, rows, out, run):
    lines = [
        ".. generated by doc/plots.py from signoff's spec/values.csv; do not edit",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - tt",
        "     - ss_cold",
        "     - ff_hot",
        "     - Limit",
        "     - Unit",
        "     - From",
    ]
    for name in TABLE_ROWS:
        spec = rows.get(name)
        if spec is None:
            fail(f"no row {name} in the configuration")
        found = values.get(name, {})
        cells = []
        for corner in CORNERS:
            if corner in found:
                cells.append(cell(found[corner]))
            elif found or corner not in spec.get("corners", CORNERS):
                cells.append("")
            else:
                cells.append("not run")
        about = spec.get("about", name)
        if spec.get("stretch"):
            about += " (stretch)"
        lines += [f"   * - {about}"] + [f"     - {text}" for text in cells]
        lines += [f"     - {limit_text(spec)}", f"     - {spec.get('unit', '')}", f"     - {source(spec)}"]
    lines += ["", f"Source of the figures: {run}.", ""]
    target = out / "characteristics.rst"
    target.write_text("\n".join(lines))
    print(f"plots: made {target} from {run}")


def main():
    if len(sys.argv) != 5:
        fail("usage: plots.py VALUES_CSV MODEL_DIR OUT_DIR RUN")
    values_path, model, out, run = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4]
    values = read_values(values_path)
    rows = read_rows()
    out.mkdir(parents=True, exist_ok=True)
    plot_offset(values, out, run)
    plot_thd(values, out, run)
    plot_gm(values_path.parent, out, run)
    plot_frequency(model, out, "current_gain_frequency", "gain_aa", "current gain (A/A)",
                   "current_gain_frequency.png")
    plot_trim(model, out)
    write_table(values, rows, out, run)


if __name__ == "__main__":
    main()
