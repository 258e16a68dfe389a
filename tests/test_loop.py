import numpy as np
import pytest

from measure.loop import loop_gain, phase_margin
from measure.waveform import MeasureError

# A unilateral amplifier A(s) inverting, output resistance RO, driving a load CL and a feedback
# network R1 || CF to its input node, which has R2 || C2 to ground. The break sits between the
# amplifier's output resistor (node a) and the load (node b).
RO, R1, R2, C2, CL, CF = 1e3, 10e3, 5e3, 1e-12, 2e-12, 0.5e-12


def amplifier(s):
    return 1000 / (1 + s / (2 * np.pi * 1e6)) / (1 + s / (2 * np.pi * 2e9))


def solve(s, vt, it):
    """Node voltages a, b and the probe current (a to b) for a test voltage vt and injection it into b."""
    a_gain = amplifier(s)
    y1, yin = 1 / R1 + s * CF, 1 / R2 + s * C2
    # unknowns: v_in, v_a, v_b, v_src, i_probe
    m = np.zeros((5, 5), complex)
    rhs = np.zeros(5, complex)
    m[0, 0], m[0, 2] = y1 + yin, -y1
    m[1, 1], m[1, 3], m[1, 4] = 1 / RO, -1 / RO, 1
    m[2, 2], m[2, 0], m[2, 4], rhs[2] = y1 + s * CL, -y1, -1, it
    m[3, 1], m[3, 2], rhs[3] = 1, -1, vt
    m[4, 3], m[4, 0] = 1, a_gain
    return np.linalg.solve(m, rhs)


def exact(s):
    y1, yin = 1 / R1 + s * CF, 1 / R2 + s * C2
    zb = 1 / (s * CL + 1 / (1 / y1 + 1 / yin))
    return amplifier(s) * zb / (zb + RO) * y1 / (y1 + yin)


FREQ = np.logspace(2, 10, 321)


def measured():
    s = 2j * np.pi * FREQ
    one = np.array([solve(x, 1, 0) for x in s])
    two = np.array([solve(x, 0, 1) for x in s])
    return loop_gain(one[:, 1], one[:, 2], two[:, 4])


def test_loop_gain_matches_return_ratio():
    assert np.allclose(measured(), exact(2j * np.pi * FREQ), rtol=1e-9)


def test_phase_margin_known_answer():
    low, high = 1e6, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(exact(2j * np.pi * middle)) > 1 else (low, middle)
    expected = 180 - abs(np.degrees(np.angle(exact(2j * np.pi * low))))
    margin, crossover = phase_margin(FREQ, exact(2j * np.pi * FREQ))
    assert 20 < expected < 90
    assert margin == pytest.approx(expected, abs=1.0)
    assert crossover == pytest.approx(low, rel=0.05)


def test_two_pole_loop():
    # T = 100 / ((1 + s/w1)(1 + s/w2)), w2 = 100 w1: crossover near 10 w1 ... margin = 180 - atan(fc/f1) - atan(fc/f2)
    f1, f2 = 1e3, 1e5
    gain = 100 / ((1 + 1j * FREQ / f1) * (1 + 1j * FREQ / f2))
    margin, crossover = phase_margin(FREQ, gain)
    expected = 180 - np.degrees(np.arctan(crossover / f1) + np.arctan(crossover / f2))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 50 < margin < 60


def test_sign_error_in_current_run_is_caught():
    s = 2j * np.pi * FREQ
    one = np.array([solve(x, 1, 0) for x in s])
    two = np.array([solve(x, 0, 1) for x in s])
    wrong = loop_gain(one[:, 1], one[:, 2], -two[:, 4])
    assert not np.allclose(wrong, exact(s), rtol=1e-3)


def test_no_crossover_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQ, 10 * np.ones_like(FREQ, dtype=complex))


def test_no_loop_gain_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQ, 0.5 * np.ones_like(FREQ, dtype=complex))
