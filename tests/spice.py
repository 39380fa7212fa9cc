"""Runs a block check deck in ngspice with the kit's models, as the project's own tests do."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 3.3, 1.2),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", -40, 3.0, 1.08),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 85, 3.6, 1.32),
}
VALUE = re.compile(r"^([a-z_]\w*)\s*=\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.I)


def run(deck, cells, folder, corner="tt", minutes=5):
    """Runs a deck below its models and cells, and returns its 'name = number' lines."""
    folder = Path(folder)
    mos, res, cap, temp, vdd, vddd = CORNERS[corner]
    spiceinit = (KIT / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    body = (ROOT / deck).read_text().split("\n", 1)[1]
    lines = [f"* {Path(deck).stem} at {corner}", f".lib cornerMOShv.lib {mos}", f".lib cornerRES.lib {res}",
             f".lib cornerCAP.lib {cap}", f".temp {temp}", f".param vdd={vdd} vddd={vddd}",
             ".option reltol=1e-4 method=gear rshunt=1e13 itl4=40"]
    lines += [f".include {ROOT / 'ip' / cell}.spice" for cell in cells]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n" + body)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]), SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=60 * minutes)
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    errors = [line for line in done.stdout.split("\n") if re.match(r"\s*(Error|.*Timestep too small|.*aborted)", line)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck}: {errors[:2] or done.returncode}")
    found = {}
    for line in done.stdout.split("\n"):
        if match := VALUE.match(line.strip()):
            found[match[1].lower()] = float(match[2])
    return found


def tool(name):
    if shutil.which(name) is None:
        raise RuntimeError(f"{name} is not on PATH")


def measure(case, folder, edits=(), minutes=2, **params):
    """Runs a deck of ideal sources from tests/cases in folder, with its .param values replaced and each (old, new) of
    edits made. Its includes name files from the project's root, as the benches do, so that it reads the benches' own
    measure files. Returns ({name: [values]}, ngspice's error lines)."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = re.sub(r"(?m)^\.include\s+(?=(bench|tests)/)", f".include {ROOT}/", (ROOT / case).read_text())
    for old, new in edits:
        if old not in text:
            raise RuntimeError(f"{case} holds no {old!r}")
        text = text.replace(old, new)
    given = "".join(f".param {name}={value}\n" for name, value in params.items())
    head, control, tail = text.partition("\n.control\n")
    if not control:
        raise RuntimeError(f"{case} has no .control section")
    (folder / "deck.sp").write_text(head + "\n" + given + control + tail)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=60 * minutes)
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    errors = [line for line in output.split("\n") if re.match(r"\s*(Error|ERROR|.*Timestep too small|.*aborted)", line)]
    if done.returncode != 0:
        errors.append(f"exit code {done.returncode}")
    found = {}
    for line in done.stdout.split("\n"):
        if match := VALUE.match(line.strip()):
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found, errors
