import importlib.util
import os

import numpy as np
import pytest

from measure.linearity import linear_limit, pulse_peaks, responses
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
US = 1e-6
CHARGES = [0.25, 0.5, 1, 2, 3, 4, 5, 6, 8, 10, 12, 15]


def saturating(charges, knee):
    """A response that is linear for small charges and tends to knee: q / sqrt(1 + (q / knee)^2)."""
    charges = np.asarray(charges, dtype=float)
    return charges / np.sqrt(1 + (charges / knee) ** 2)


def test_limit_known_answer():
    # the response is 0.8 of q at q = 0.75 knee; the line from small charges is 0.3 % low
    limit, slope = linear_limit(CHARGES, 0.1 * saturating(CHARGES, 8.0), small=3)
    assert slope == pytest.approx(0.1 * 0.9966, rel=0.002)
    assert limit == pytest.approx(6.06, abs=0.15)
    # twice the knee, twice the limit; the scale does not move it
    doubled, _ = linear_limit(CHARGES, 3.0 * saturating(CHARGES, 16.0), small=3)
    assert doubled == pytest.approx(12.1, abs=0.3)


def test_limit_interpolates_between_samples():
    charges = [0.5, 1, 2, 4, 8]
    values = [0.5, 1, 2, 3.6, 4.8]
    # ratios 1, 1, 1, 0.9, 0.6: 0.8 lies a third of the way from 4 to 8
    limit, slope = linear_limit(charges, values, small=2)
    assert slope == pytest.approx(1.0)
    assert limit == pytest.approx(4 + 4 / 3, rel=1e-6)


def test_limit_fails_without_a_fall_or_with_bad_input():
    with pytest.raises(MeasureError):
        linear_limit(CHARGES, 0.1 * np.asarray(CHARGES), small=3)
    with pytest.raises(MeasureError):
        linear_limit(CHARGES[::-1], saturating(CHARGES, 8.0)[::-1], small=3)
    with pytest.raises(MeasureError):
        linear_limit(CHARGES, saturating(CHARGES, 8.0)[:-1], small=3)
    # small charges that disagree on the slope
    values = saturating(CHARGES, 8.0)
    values[0] *= 1.2
    with pytest.raises(MeasureError):
        linear_limit(CHARGES, values, small=3)
    # a falling response has no line
    with pytest.raises(MeasureError):
        linear_limit(CHARGES, -saturating(CHARGES, 8.0), small=3)


def test_responses_known_answer():
    time = np.arange(0, 10 * US, 1e-9)
    # at 2 us a step of 1 mV that decays with 500 ns: 195 ns on it reads exp(-0.39) mV; its area
    # over 2.5 us is 500 (1 - exp(-5)) mV ns
    value = 0.6 + np.where(time >= 2 * US, 1e-3 * np.exp(-(time - 2 * US) / 0.5e-6), 0.0)
    climbs, areas = responses(time, value, [2 * US], 195e-9, 2.5 * US)
    assert climbs[0] == pytest.approx(np.exp(-0.39), rel=1e-3)
    assert areas[0] == pytest.approx(500 * (1 - np.exp(-5)), rel=1e-3)
    # a dip reads negative
    climbs, areas = responses(time, 1.2 - value, [2 * US], 195e-9, 2.5 * US)
    assert climbs[0] < 0 and areas[0] < 0


def test_responses_outside_the_record_fail():
    time = np.arange(0, 3 * US, 1e-9)
    with pytest.raises(MeasureError):
        responses(time, np.zeros_like(time), [2 * US], 195e-9, 2.5 * US)
    with pytest.raises(MeasureError):
        pulse_peaks(time, np.zeros_like(time), [2.95 * US], 100e-9)


def test_pulse_peaks():
    time = np.arange(0, 4 * US, 1e-9)
    value = 0.6 + 2e-3 * np.exp(-(((time - 1.04 * US) / 10e-9) ** 2)) + 5e-3 * np.exp(-(((time - 3.04 * US) / 10e-9) ** 2))
    assert pulse_peaks(time, value, [1 * US, 3 * US], 100e-9) == pytest.approx([2.0, 5.0], abs=1e-3)


def load_post():
    spec = importlib.util.spec_from_file_location("hold_linear_post", os.path.join(ROOT, "benches", "post", "hold_linear.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_run(folder, charges, knee=8.0):
    """The buffer's input peaks at 0.4 mV a fC; its output steps by a saturating climb and decays."""
    time = np.arange(0, 3 * US * (len(charges) + 1), 1e-9)
    blh_in = np.full_like(time, 0.61)
    blh = np.full_like(time, 0.612)
    for k, (charge, climb) in enumerate(zip(charges, 0.1e-3 * saturating(charges, knee))):
        start = 3 * US + 3 * US * k
        since = np.maximum(time - start, 0.0)
        blh_in += 0.4e-3 * charge * since / 40e-9 * np.exp(1 - since / 40e-9)
        blh += np.where(time >= start, climb * np.exp(-since / 0.3e-6), 0.0)
    np.savetxt(folder / "hold_linear.dat", np.column_stack([time, blh_in, time, blh]))
    (folder / "charges.dat").write_text(" ".join(f"{q:g}" for q in charges) + "\n")


def test_post_known_answer(tmp_path):
    post = load_post()
    write_run(tmp_path, CHARGES)
    found = post.figures(tmp_path / "hold_linear.dat", tmp_path / "charges.dat")
    assert found["linear_limit_fc"] == pytest.approx(6.06, abs=0.15)
    assert found["linear_limit_area_fc"] == pytest.approx(6.06, abs=0.15)
    assert found["buffer_input_mv_fc"] == pytest.approx(0.4, rel=0.01)
    assert found["linear_limit_mv"] == pytest.approx(0.4 * found["linear_limit_fc"], rel=0.01)
    assert found["climb_uv_fc"] == pytest.approx(100 * 0.9966 * np.exp(-0.65), rel=0.02)


def test_post_fails_on_missing_or_garbled_charges(tmp_path):
    post = load_post()
    write_run(tmp_path, CHARGES)
    (tmp_path / "charges.dat").write_text("0.25 0.5 one\n")
    with pytest.raises(MeasureError):
        post.figures(tmp_path / "hold_linear.dat", tmp_path / "charges.dat")
    with pytest.raises(MeasureError):
        post.figures(tmp_path / "hold_linear.dat", tmp_path / "missing.dat")
