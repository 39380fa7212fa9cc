import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
M1, M2, M3, M4, M5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TM2 = (134, 0)

ALL_RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
             "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]

LINE = re.compile(r"^(\S+)\s+(pass|FAIL)\s+(\d+) violations?\s+(?:worst|smallest) (\S+)")


# drawing helpers, all in um

def draw(path, shapes, tops=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for layer, box in shapes:
        cells[0].shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def pair(layer, width, space, run, x=100.0, y=0.0, length=None, other_width=None):
    # two vertical lines facing each other over exactly `run`
    length = run if length is None else length
    other_width = width if other_width is None else other_width
    right = x + width + space
    shift = length - run
    return [(layer, (x, y, x + width, y + length)),
            (layer, (right, y + shift, right + other_width, y + shift + length))]


def base():
    # one N+ area whose far edge is 4 um from the tie, and a narrow Metal1 line
    return tie(0, 0, 1, 1) + n_plus(4, 0, 5, 1) + [(M1, (0, -20, 10, -19.8))]


def measure(tmp_path, shapes, *top):
    path = draw(tmp_path / "case.gds", shapes)
    return run(path, *top)


def run(path, *top):
    done = subprocess.run([sys.executable, str(RULES), str(path), *top],
                          capture_output=True, text=True, timeout=300)
    lines = {}
    for line in done.stdout.splitlines():
        found = LINE.match(line)
        if found:
            rule, status, count, figure = found.groups()
            value = None if figure == "none" else float(figure)
            lines[rule] = (status, int(count), value, line)
    return done, lines


def only_failure(done, lines, rule):
    assert done.returncode == 1, done.stdout + done.stderr
    assert sorted(lines) == sorted(ALL_RULES)
    failed = [name for name, (status, _, _, _) in lines.items() if status == "FAIL"]
    assert failed == [rule]
    assert " at (" in lines[rule][3]


def all_pass(done, lines):
    assert done.returncode == 0, done.stdout + done.stderr
    assert sorted(lines) == sorted(ALL_RULES)
    assert all(status == "pass" and count == 0 for status, count, _, _ in lines.values())


# clean layout

def test_clean_layout_passes_with_known_figures(tmp_path):
    shapes = base()
    shapes += pair(M1, 0.4, 0.3, 2, x=100)
    for index, layer in enumerate([M2, M3, M4, M5]):
        shapes += pair(layer, 0.5, 0.3, 2, x=120 + 20 * index)
    shapes += pair(M3, 12, 0.7, 12, x=200)
    shapes += pair(TM2, 6, 6, 60, x=300)

    done, lines = measure(tmp_path, shapes)

    all_pass(done, lines)
    assert "rules: PASS" in done.stdout
    assert lines["LU.b"][2] == pytest.approx(4.0, abs=0.1)
    assert lines["M1.e"][2] == pytest.approx(0.3, abs=0.005)
    assert lines["M2.e"][2] == pytest.approx(0.3, abs=0.005)
    assert lines["M3.e"][2] == pytest.approx(0.3, abs=0.005)
    assert lines["M3.f"][2] == pytest.approx(0.7, abs=0.005)
    assert lines["TM2.bR"][2] == pytest.approx(6.0, abs=0.005)


# one violation of each kind

VIOLATIONS = {
    "lu_b_25um": ("LU.b", tie(0, 0, 1, 1) + n_plus(25, 0, 26, 1), 25.0),
    "lu_b_diagonal": ("LU.b", tie(0, 0, 1, 1) + n_plus(15, 15, 16, 16), 15 * math.sqrt(2)),
    "m1_e": ("M1.e", pair(M1, 0.4, 0.2, 2), 0.2),
    "m1_e_beside_narrow": ("M1.e", pair(M1, 0.4, 0.2, 2, other_width=0.2), 0.2),
    "m1_e_notch": ("M1.e", [(M1, (100, 0, 100.4, 3)), (M1, (100, 0, 101, 0.2)),
                            (M1, (100.6, 0, 101, 3))], 0.2),
    "m2_e": ("M2.e", pair(M2, 0.5, 0.22, 2), 0.22),
    "m3_f": ("M3.f", pair(M3, 12, 0.5, 12), 0.5),
    "tm2_br": ("TM2.bR", pair(TM2, 6, 4, 60), 4.0),
}


@pytest.mark.parametrize("case", VIOLATIONS)
def test_single_violation_fails_on_its_rule(tmp_path, case):
    rule, shapes, figure = VIOLATIONS[case]
    if rule != "LU.b":
        shapes = base() + shapes
    else:
        shapes = shapes + [(M1, (0, -20, 10, -19.8))]

    done, lines = measure(tmp_path, shapes)

    only_failure(done, lines, rule)
    assert lines[rule][1] == 1
    tolerance = 0.1 if rule == "LU.b" else 0.005
    assert lines[rule][2] == pytest.approx(figure, abs=tolerance)
    assert "rules: FAIL" in done.stdout


# the other side of each limit

NEAR_MISSES = {
    "lu_b_19um": (tie(0, 0, 1, 1) + n_plus(19, 0, 20, 1), "LU.b", 19.0),
    "lu_b_diagonal": (tie(0, 0, 1, 1) + n_plus(14, 14, 14.5, 14.5), "LU.b", 13.5 * math.sqrt(2)),
    "m1_space_at_limit": (pair(M1, 0.4, 0.22, 2), "M1.e", 0.22),
    "m1_just_not_wide": (pair(M1, 0.3, 0.2, 2), "M1.e", None),
    "m1_run_just_not_long": (pair(M1, 0.4, 0.2, 1.0, length=2), "M1.e", None),
    "m2_space_at_limit": (pair(M2, 0.5, 0.24, 2), "M2.e", 0.24),
    "m2_just_not_wide": (pair(M2, 0.39, 0.22, 2), "M2.e", None),
    "m3_space_at_limit": (pair(M3, 12, 0.6, 12), "M3.f", 0.6),
    "m3_just_not_wide": (pair(M3, 10, 0.5, 12), "M3.f", None),
    "m3_run_just_not_long": (pair(M3, 12, 0.5, 10, length=20), "M3.f", None),
    "tm2_space_at_limit": (pair(TM2, 6, 5, 60), "TM2.bR", 5.0),
    "tm2_just_not_wide": (pair(TM2, 5, 4, 60), "TM2.bR", None),
    "tm2_run_just_not_long": (pair(TM2, 6, 4, 50, length=70), "TM2.bR", None),
    "tm2_inductor": (pair(TM2, 6, 4, 60) + [(IND, (90, -10, 130, 80))], "TM2.bR", None),
}


@pytest.mark.parametrize("case", NEAR_MISSES)
def test_near_miss_passes(tmp_path, case):
    shapes, rule, figure = NEAR_MISSES[case]
    if rule == "LU.b":
        shapes = shapes + [(M1, (0, -20, 10, -19.8))]
    else:
        shapes = base() + shapes

    done, lines = measure(tmp_path, shapes)

    all_pass(done, lines)
    if figure is None:
        assert lines[rule][2] is None
    else:
        tolerance = 0.1 if rule == "LU.b" else 0.005
        assert lines[rule][2] == pytest.approx(figure, abs=tolerance)


# worst of unequal violations, drawn in both orders

@pytest.mark.parametrize("reverse", [False, True])
def test_lu_b_worst_of_two(tmp_path, reverse):
    areas = [n_plus(22, 0, 23, 1), n_plus(0, 26, 1, 27)]
    if reverse:
        areas.reverse()
    shapes = tie(0, 0, 1, 1) + areas[0] + areas[1] + [(M1, (0, -20, 10, -19.8))]

    done, lines = measure(tmp_path, shapes)

    only_failure(done, lines, "LU.b")
    assert lines["LU.b"][1] == 2
    assert lines["LU.b"][2] == pytest.approx(26.0, abs=0.1)


@pytest.mark.parametrize("reverse", [False, True])
def test_spacing_smallest_of_two(tmp_path, reverse):
    pairs = [pair(M1, 0.4, 0.2, 2, x=100), pair(M1, 0.4, 0.19, 2, x=110)]
    if reverse:
        pairs.reverse()

    done, lines = measure(tmp_path, base() + pairs[0] + pairs[1])

    only_failure(done, lines, "M1.e")
    assert lines["M1.e"][1] == 2
    assert lines["M1.e"][2] == pytest.approx(0.19, abs=0.005)


# what counts as N+, tie and well

def test_n_plus_inside_nwell_is_ignored(tmp_path):
    shapes = base() + n_plus(40, 0, 41, 1) + [(NWELL, (38, -2, 43, 3))]

    done, lines = measure(tmp_path, shapes)

    all_pass(done, lines)
    assert lines["LU.b"][2] == pytest.approx(4.0, abs=0.1)


def test_p_plus_inside_nwell_is_no_tie(tmp_path):
    shapes = base() + [(NWELL, (-1, -1, 2, 2))]

    done, lines = measure(tmp_path, shapes)

    only_failure(done, lines, "LU.b")
    assert "no substrate tie" in lines["LU.b"][3]


# inputs that cannot be measured

def test_missing_file_fails(tmp_path):
    done, lines = run(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert not lines


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    done, lines = run(path)
    assert done.returncode == 2
    assert not lines


def test_empty_layout_fails(tmp_path):
    done, lines = measure(tmp_path, [])
    assert done.returncode == 2
    assert not lines


def test_missing_top_cell_fails(tmp_path):
    done, lines = measure(tmp_path, base(), "core")
    assert done.returncode == 2
    assert "no cell core" in done.stdout


def test_two_top_cells_need_a_name(tmp_path):
    path = draw(tmp_path / "two.gds", base(), tops=("top", "spare"))
    assert run(path)[0].returncode == 2
    assert run(path, "top")[0].returncode == 0


def test_metal_only_layout_fails(tmp_path):
    done, lines = measure(tmp_path, [(M1, (0, -20, 10, -19.8))])
    assert done.returncode == 2
    assert "LU.b" in done.stdout


def test_layout_without_metal1_fails(tmp_path):
    done, lines = measure(tmp_path, tie(0, 0, 1, 1) + n_plus(4, 0, 5, 1))
    assert done.returncode == 2
    assert "Metal1" in done.stdout


# kit PCells

def test_kit_pcells(tmp_path):
    # ptap1 sits 6 um right of the nmosHV, whose N+ starts at x = 0
    path = tmp_path / "pcell_pair.gds"
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tests" / "cases" / "pcell_pair.py"),
                    "-rd", f"out={path}"],
                   env=environment, cwd=tmp_path, check=True, timeout=300)

    done, lines = run(path)

    all_pass(done, lines)
    assert 6.0 <= lines["LU.b"][2] < 6.5
