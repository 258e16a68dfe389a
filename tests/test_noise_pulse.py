import numpy as np
import pytest

from measure.noise import enc_electrons, integrated_rms, thermal_density
from measure.pulse import lowest, peak, pulse_gain
from measure.waveform import MeasureError


def test_integrated_rms_white():
    f = np.linspace(0, 1e6, 1001)
    assert integrated_rms(f, np.full_like(f, 10e-9)) == pytest.approx(10e-9 * 1e3)


def test_integrated_rms_rejects_bad_input():
    with pytest.raises(MeasureError):
        integrated_rms([1.0, 1.0], [1e-9, 1e-9])
    with pytest.raises(MeasureError):
        integrated_rms([1.0, 2.0], [1e-9, np.nan])


def test_enc_known_answer():
    # 1 mV/fC is 0.1602 uV per electron, so 160.2 uV rms is 1000 electrons
    assert enc_electrons(160.2177e-6, 1.0) == pytest.approx(1000, rel=1e-4)
    with pytest.raises(MeasureError):
        enc_electrons(1e-4, 0.0)


def test_thermal_density_known_answer():
    # 1 kohm at 27 C: 4.07 nV/sqrt(Hz)
    assert thermal_density(1e3, 26.85) == pytest.approx(4.07e-9, rel=2e-3)


def crrc(t, start, tau, amplitude):
    x = np.clip(t - start, 0, None) / tau
    return amplitude * x * np.exp(1 - x)


def test_pulse_gain_and_peaking_known_answer():
    t = np.linspace(0, 200e-9, 4001)
    v = 0.6 + crrc(t, 50e-9, 12e-9, 4e-3)
    gain, peaking = pulse_gain(t, v, 50e-9, 4.0)
    assert gain == pytest.approx(1.0, rel=1e-3)
    assert peaking == pytest.approx(12.0, abs=0.05)


def test_pulse_gain_negative_pulse_reads_no_gain():
    t = np.linspace(0, 200e-9, 4001)
    v = 0.6 - crrc(t, 50e-9, 12e-9, 4e-3)
    with pytest.raises(MeasureError):
        pulse_gain(t, v, 50e-9, 4.0)


def test_peak_at_window_edge_fails():
    t = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        peak(t, t, 0.0, 0.5)


def test_lowest():
    t = np.linspace(0, 1, 101)
    assert lowest(t, -np.sin(np.pi * t), 0.0, 1.0) == pytest.approx(-1.0, abs=1e-3)
