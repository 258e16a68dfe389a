"""Loop gain from a double injection at a break in the loop (Middlebrook's method, run as Tian's probe).

At the break a 0 V source runs from node a (the driving side) to node b (the side it drives),
ngspice's "vprobe a b 0", whose current is the one flowing from a through the source to b.
  run 1, 1 V in the source: va1, vb1 (is1 is not needed)
  run 2, 1 A into node b:   is2
Voltage loop gain Tv = -va1/vb1. In run 2 the driving side takes -is2 and the driven side 1 + is2,
so the current loop gain is Ti = -is2/(1 + is2). The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2),
positive at low frequency for negative feedback.
"""
import numpy as np

from .waveform import MeasureError


def loop_gain(va1, vb1, is2):
    va1, vb1, is2 = (np.asarray(x, dtype=complex) for x in (va1, vb1, is2))
    tv = -va1 / vb1
    ti = -is2 / (1.0 + is2)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(freq, gain):
    """Phase margin in degrees where |T| first falls through 1, and that crossover frequency.

    T is the loop gain with the feedback's sign taken out, so a stable loop has T's phase
    within 180 deg of zero at crossover.
    """
    freq, gain = np.asarray(freq, dtype=float), np.asarray(gain, dtype=complex)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequency axis must rise through at least two points")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at {freq[0]:.3g} Hz: no loop gain to cross from")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise MeasureError(f"|T| never falls to 1 up to {freq[-1]:.3g} Hz")
    k = below[0]
    f0, f1 = np.log10(freq[k - 1]), np.log10(freq[k])
    m0, m1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = m0 / (m0 - m1)
    # the margin is the distance of T's phase at crossover from +-180 deg; nested loops (the
    # baseline holder inside the shaper's) make the low-frequency phase no reference for unwrapping
    step = np.angle(gain[k] / gain[k - 1])
    phase_at = np.angle(gain[k - 1]) + share * step
    phase_at = (phase_at + np.pi) % (2 * np.pi) - np.pi
    return 180.0 - abs(np.degrees(phase_at)), 10 ** (f0 + share * (f1 - f0))
