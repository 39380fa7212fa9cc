import math

import pytest

import spice
from test_measure_loop import margin_deg

GM = "tests/cases/measure_vm_gm.sp"
CM_AC = "tests/cases/measure_cm_ac.sp"
MARGIN = "tests/cases/measure_phase_margin_curr.sp"


def resonance(peak, q):
    return peak / math.sqrt(1 - 1 / (2 * q * q))


def peak_db(q):
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


def minus_3db(f0, q):
    loss = 10 ** 0.3
    b = 2 - 1 / q ** 2
    return f0 * math.sqrt((b + math.sqrt(b * b + 4 * (loss - 1))) / 2)


def read_curve(path):
    rows = [[float(value) for value in line.split()] for line in path.read_text().split("\n") if line.strip()]
    return [(row[0], row[1], row[3]) for row in rows]


# peak frequencies on the sweep's own points, so that the largest point is the peak
@pytest.mark.parametrize("q, peak", [(0.8, 1e6), (1.0, 3.16227766e5), (2.0, 1e6), (4.0, 1e5)])
def test_peaking_of_a_second_order_response(tmp_path, q, peak):
    f0 = resonance(peak, q)
    found, errors = spice.measure(GM, tmp_path, f0=f0, q=q)
    assert not errors
    assert found["peaking_db"] == [pytest.approx(peak_db(q), abs=0.01)]
    assert found["gm_bw_khz"] == [pytest.approx(minus_3db(f0, q) / 1e3, rel=2e-3)]


@pytest.mark.parametrize("q", [0.5, 0.7071])
def test_flat_response_has_no_peaking(tmp_path, q):
    found, errors = spice.measure(GM, tmp_path, f0=2e6, q=q)
    assert not errors
    assert found["peaking_db"] == [0]
    assert found["gm_bw_khz"] == [pytest.approx(minus_3db(2e6, q) / 1e3, rel=2e-3)]


@pytest.mark.parametrize("gm", [5e-6, -2.5e-6])
def test_curve_is_each_outputs_transconductance(tmp_path, gm):
    found, errors = spice.measure(GM, tmp_path, gm=gm, f0=1e6, q=0.5)
    assert not errors
    curve = read_curve(tmp_path / "vm_gm.txt")
    assert curve[0][0] == pytest.approx(100)
    assert curve[-1][0] == pytest.approx(100e6)
    assert curve[0][1] == pytest.approx(abs(gm) * 1e6, rel=1e-4)
    assert abs(curve[0][2]) == pytest.approx(0 if gm > 0 else 180, abs=0.1)


def test_bandwidth_beyond_the_sweep_fails(tmp_path):
    found, errors = spice.measure(GM, tmp_path, f0=1e9, q=0.5)
    assert errors and "gm_bw_khz" not in found


@pytest.mark.parametrize("edits", [[("voutm outm 0 0", "vsink outm 0 0")],
                                   [("vinm inm 0", "vinm other 0"), ("ediff d 0 inp inm 1", "ediff d 0 inp other 1")]])
def test_missing_input_fails(tmp_path, edits):
    found, errors = spice.measure(GM, tmp_path, edits=edits)
    assert errors and "peaking_db" not in found and "gm_bw_khz" not in found


# (gain, pole1, pole2, magnitude, phase): 5.7735 kHz puts each pole's lag at 60 deg at 10 kHz
CURRENT_GAINS = [(-2, 1e9, 1e9, -2, 180), (2, 1e9, 1e9, 2, 0), (2, 10e3, 1e9, 2 / math.sqrt(2), -45),
                 (-2, 10e3, 1e9, -2 / math.sqrt(2), 135), (2, 5.7735e3, 5.7735e3, -0.5, -120),
                 (-2, 5.7735e3, 5.7735e3, 0.5, 60)]


@pytest.mark.parametrize("gain, pole1, pole2, signed, phase", CURRENT_GAINS)
def test_current_gain_at_10khz(tmp_path, gain, pole1, pole2, signed, phase):
    found, errors = spice.measure(CM_AC, tmp_path, gain=gain, pole1=pole1, pole2=pole2)
    assert not errors
    assert found["gain_10k"] == [pytest.approx(signed, rel=1e-4)]
    assert math.cos(math.radians(found["phase_10k_deg"][0] - phase)) == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("inp, inm", [(0.7, 0.3), (0.2, 0.8)])
def test_current_gain_reads_both_source_currents(tmp_path, inp, inm):
    found, errors = spice.measure(CM_AC, tmp_path, inp=inp, inm=inm)
    assert not errors
    assert found["gain_10k"] == [pytest.approx(-2, rel=1e-4)]


@pytest.mark.parametrize("old, new", [("voutm outm 0 0", "vsink outm 0 0"), ("vsensem sensem inm 0", "vsource sensem inm 0")])
def test_current_gain_without_a_current_fails(tmp_path, old, new):
    found, errors = spice.measure(CM_AC, tmp_path, edits=[(old, new)])
    assert errors and "gain_10k" not in found and "phase_10k_deg" not in found


@pytest.mark.parametrize("second_a, second_b", [(200e3, 20e3), (20e3, 200e3)])
def test_current_mode_margin_repeats_each_margin(tmp_path, second_a, second_b):
    found, errors = spice.measure(MARGIN, tmp_path, pole2a=second_a, pole2b=second_b)
    assert not errors
    expected = [margin_deg(1e4, 10, second_a), margin_deg(1e4, 10, second_b)]
    assert found["pm_curr_deg"] == pytest.approx(expected, abs=0.3)
    assert found["pm_deg"] == found["pm_curr_deg"]


@pytest.mark.parametrize("failing, kept", [("gaina", "pole2b"), ("gainb", "pole2a")])
def test_loop_without_crossing_leaves_no_current_mode_margin(tmp_path, failing, kept):
    found, errors = spice.measure(MARGIN, tmp_path, **{failing: 0.5, kept: 20e3})
    assert any("measure" in line and "fc" in line for line in errors)
    assert found["pm_curr_deg"] == pytest.approx([margin_deg(1e4, 10, 20e3)], abs=0.3)


@pytest.mark.parametrize("pole, leaves", [(100e3, 50.88), (1e6, 508.8)])
def test_current_gain_leaves_1db_below_a_pole(tmp_path, pole, leaves):
    # a single pole is 1 dB down at 0.5088 of its frequency; the sweep has 100 points a decade
    found, errors = spice.measure(CM_AC, tmp_path, pole1=pole)
    assert not errors
    assert found["f_1db_khz"] == [pytest.approx(leaves, rel=0.025)]
    assert found["f_1db_khz"][0] >= leaves


def test_current_gain_within_1db_to_the_end_of_the_sweep(tmp_path):
    found, errors = spice.measure(CM_AC, tmp_path)
    assert not errors
    assert "f_1db_khz" not in found
    assert found["gain_10k"] == [pytest.approx(-2, rel=1e-4)]


def test_current_gain_leaves_1db_above_on_a_rise(tmp_path):
    # a high-pass path beside the flat one, corner f0: (1 + 2jx)/(1 + jx) is 1 dB up at x = 0.3073
    corner = "{1/(6.283185307179586e3*100e3)}"
    edits = [("gp 0 outp n2 0 {gain/2}", f"gp 0 outp n2 0 {{gain/2}}\ngprise 0 outp rise 0 {{gain/2}}\n"
                                          f"crise d rise {corner}\nrrise rise 0 1k"),
             ("gn 0 outm n2 0 {-gain/2}", "gn 0 outm n2 0 {-gain/2}\ngnrise 0 outm rise 0 {-gain/2}")]
    found, errors = spice.measure(CM_AC, tmp_path, edits=edits)
    assert not errors
    assert found["f_1db_khz"] == [pytest.approx(30.73, rel=0.025)]
