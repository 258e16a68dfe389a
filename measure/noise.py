"""Equivalent noise charge from an output noise spectrum, and the thermal noise of a resistor."""
import numpy as np

from .waveform import MeasureError

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


def integrated_rms(freq, density):
    """rms of a noise given as a density in V/sqrt(Hz), integrated over the frequency axis (trapezoid)."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequency axis must rise through at least two points")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise density is negative or not finite")
    return float(np.sqrt(np.trapezoid(density ** 2, freq)))


def enc_electrons(v_rms, gain_mv_fc):
    """Equivalent noise charge in electrons: output rms noise over the charge gain."""
    if gain_mv_fc <= 0:
        raise MeasureError(f"gain {gain_mv_fc:g} mV/fC: no signal to refer the noise to")
    volts_per_electron = gain_mv_fc * 1e-3 / 1e-15 * ELECTRON
    return v_rms / volts_per_electron


def thermal_density(resistance, temp_c):
    """sqrt(4kTR), V/sqrt(Hz)."""
    if resistance <= 0:
        raise MeasureError(f"resistance {resistance:g} ohm")
    return float(np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance))
