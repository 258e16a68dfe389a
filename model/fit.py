"""Each block's parameters from its simulated waveforms."""
import math

import numpy as np
from scipy.optimize import least_squares

from measure.waveform import MeasureError, at, crossings

from .blocks import Comparator, Csa, OutputNoise, Shaper, SlewBuffer, Transconductor, TrimDac
from .chain import triangle_charge

NS = 1e-9
US = 1e-6
FIT_STEP = 0.05 * NS
# a fitted response must follow its waveform within this rms share of its peak
FIT_TOLERANCE = 0.05


class FitError(MeasureError):
    """A waveform does not show what a fit needs, or the fit does not follow it."""


def window(time, value, start, length, dt):
    """The waveform on a grid of dt from start (samples at the end of each step)."""
    grid = start + (np.arange(int(round(length / dt))) + 1) * dt
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise FitError(f"{start:g} to {start + length:g} s lies outside the record")
    return grid, np.interp(grid, time, value)


def checked(fit, scale, what):
    if not fit.success:
        raise FitError(f"{what}: the fit did not converge ({fit.message})")
    error = math.sqrt(np.mean(fit.fun ** 2))
    if not np.isfinite(error) or error > FIT_TOLERANCE:
        raise FitError(f"{what}: the fit leaves {error:.1%} rms of the peak {scale:g}")
    return np.exp(fit.x)


def fit_csa(time, output, start, charge, floor, length=150 * NS, dt=FIT_STEP):
    """Csa from its output after a small charge at start: q / cf, rf cf and the rise; the floor
    as the lowest output seen under an overload."""
    rest = at(time, output, start - 2 * NS)
    origin = start - 5 * NS
    _, level = window(time, output, origin, length, dt)
    fall = rest - level
    scale = float(np.max(fall))
    if not scale > 0:
        raise FitError("the csa output does not fall after a positive charge")
    deposit = triangle_charge([start - origin], [charge], dt, fall.size)

    def misfit(log):
        cf, tau_decay, tau_rise = np.exp(log)
        model, _ = Csa(cf, tau_decay, tau_rise, rest, floor).output(deposit, dt)
        return (model - fall) / scale

    guess = np.log([charge / scale, 12 * NS, 1 * NS])
    cf, tau_decay, tau_rise = checked(least_squares(misfit, guess), scale, "csa")
    if not floor < rest:
        raise FitError(f"csa floor {floor:g} V is not below its rest {rest:g} V")
    return Csa(float(cf), float(tau_decay), float(tau_rise), float(rest), float(floor))


def fit_shaper(time, csa_output, output, start, transresistance, swing, base, length=250 * NS, dt=FIT_STEP):
    """Shaper from its output after a small charge, driven by the csa output as simulated:
    rsh / rin, rsh csh and the output filter."""
    origin = start - 5 * NS
    csa_rest = at(time, csa_output, start - 2 * NS)
    rest = at(time, output, start - 2 * NS)
    _, csa_level = window(time, csa_output, origin, length, dt)
    _, level = window(time, output, origin, length, dt)
    fall, rise = csa_rest - csa_level, level - rest
    scale = float(np.max(rise))
    if not scale > 0:
        raise FitError("the shaper output does not rise after a positive charge")

    def misfit(log):
        gain, tau_shape, tau_filter = np.exp(log)
        model, _ = Shaper(gain, transresistance, tau_shape, tau_filter, base, swing).output(fall, dt)
        return (model - rise) / scale

    guess = np.log([1.0, 10 * NS, 2 * NS])
    gain, tau_shape, tau_filter = checked(least_squares(misfit, guess), scale, "shaper")
    if not swing > base:
        raise FitError(f"shaper swing {swing:g} V is not above its base {base:g} V")
    return Shaper(float(gain), float(transresistance), float(tau_shape), float(tau_filter), float(base), float(swing))


def transresistance(time, output, start, current, settle=300 * NS):
    """Shaper output per current into the summing node (V/A), from a step of current at start."""
    before = at(time, output, start - 5 * NS)
    after = at(time, output, start + settle)
    value = (before - after) / current
    if not value > 0:
        raise FitError(f"current into the summing node moved the shaper output the wrong way ({value:g} V/A)")
    return value


def slope(time, value, start, stop):
    """Slope of a straight-line fit (units/s) between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise FitError(f"fewer than five samples between {start:g} and {stop:g} s")
    return float(np.polyfit(time[inside] - start, value[inside], 1)[0])


def fit_slew_rates(time, source, output, plateau, below):
    """Buffer's slew rates: the climb under a large plateau, and the fall with the input well below."""
    # the climb at its cap: while c_l is still less than half way up the plateau
    up_start, up_stop, size = plateau
    low = at(time, output, up_start)
    inside = (time > up_start + 0.3 * US) & (time < up_stop - 0.05 * US) & (output < low + size / 2)
    if np.count_nonzero(inside) < 5:
        raise FitError("the buffer's output did not climb long enough under the plateau to read its up slew")
    rate_up = float(np.polyfit(time[inside], output[inside], 1)[0])
    # the fall at its cap: from 3 mV under where it began to 10 mV over where it is heading
    down_start, down_stop, _ = below
    top = at(time, output, down_start)
    bottom = at(time, output, down_stop - 2 * NS)
    inside = (time > down_start) & (time < down_stop) & (output < top - 3e-3) & (output > bottom + 10e-3)
    if np.count_nonzero(inside) < 5:
        raise FitError("the buffer's output did not fall far enough to read its down slew")
    rate_down = -float(np.polyfit(time[inside], output[inside], 1)[0])
    if not (rate_up > 0 and rate_down > 0):
        raise FitError(f"buffer slew rates are not positive: up {rate_up:g}, down {rate_down:g} V/s")
    return rate_up, rate_down


def buffer_response(buffer, time, source, start, stop, dt=0.5 * NS):
    """Move of c_l (V) on a grid of dt from start to stop, settled at start, for an input
    given as a waveform."""
    grid = start + np.arange(int(round((stop - start) / dt)) + 1) * dt
    signal = np.interp(grid, time, source) - at(time, source, start)
    level, state = 0.0, (0.0, False)
    levels = np.empty(grid.size)
    for k, value in enumerate(signal.tolist()):
        level, state = buffer.step(level, value, dt, state)
        levels[k] = level
    return levels


def fit_buffer(time, source, output, step, train, plateau, below, dt=0.5 * NS):
    """Buffer from its simulated output: offset at rest and gain from the small step, slew rates
    from the plateau and the fall, then the gain stage's lag and overload, the linear time
    constant and the lift as the cap engages, from the small step and the train together."""
    step_start, step_back, size = step
    before = step_start - 10 * NS
    offset = at(time, output, before) - at(time, source, before)
    gain = (at(time, output, step_back - 5 * NS) - at(time, output, before)) / size
    if not 0.2 < gain < 1.5:
        raise FitError(f"the buffer follows a small step by {gain:g}")
    rate_up, rate_down = fit_slew_rates(time, source, output, plateau, below)
    first, period, count = train
    spans = [(step_start - 5 * NS, step_back + 400 * NS), (first - 5 * NS, first + count * period + 300 * NS)]
    pieces = []
    for start, stop in spans:
        grid = start + np.arange(int(round((stop - start) / dt)) + 1) * dt
        moved = np.interp(grid, time, output) - at(time, output, start)
        scale = float(np.max(np.abs(moved)))
        if not scale > 0:
            raise FitError(f"c_l did not move between {start:g} and {stop:g} s")
        pieces.append((start, stop, moved, scale))

    def build(values):
        tau_gain, overload, tau_linear, dump = values
        return SlewBuffer(gain, tau_gain * NS, overload * 1e-3, tau_linear * NS, rate_up, rate_down, dump * 1e-3,
                          offset)

    def misfit(values):
        buffer = build(values)
        return np.concatenate([(buffer_response(buffer, time, source, start, stop, dt) - moved) / scale
                               for start, stop, moved, scale in pieces])

    # ns, mV, ns and mV, so that the steps are of one size
    guess = [20.0, 30.0, 100.0, 0.5]
    fit = least_squares(misfit, guess, bounds=([0.5, 0.5, 5.0, -5.0], [500.0, 500.0, 2000.0, 5.0]), diff_step=1e-2)
    if not fit.success:
        raise FitError(f"buffer: the fit did not converge ({fit.message})")
    error = math.sqrt(np.mean(fit.fun ** 2))
    if error > 2 * FIT_TOLERANCE:
        raise FitError(f"buffer: the fit leaves {error:.1%} rms of its moves")
    buffer = build(fit.x)
    return SlewBuffer(*(float(getattr(buffer, name)) for name in buffer.__dataclass_fields__))


def fit_transconductor(runs, release, stop):
    """Transconductor from its output current after release from park with a fixed input error:
    runs maps each error (V) to (time, current). The rate from the two smallest errors of
    opposite sign, the range from the largest."""
    rates = {}
    for error, (time, current) in runs.items():
        rates[error] = slope(time, current, release + 0.3 * US, release + 1.0 * US)
    small = sorted(runs, key=abs)[:2]
    if small[0] * small[1] >= 0:
        raise FitError("the two smallest errors must have opposite signs")
    plus, minus = max(small), min(small)
    rate = (rates[plus] - rates[minus]) / (plus - minus)
    if not rate > 0:
        raise FitError(f"the transconductor integrates the wrong way ({rate:g} A/s per V)")
    offset = minus - rates[minus] / rate
    rest = float(np.mean([at(t, i, release - 5 * NS) for t, i in runs.values()]))
    high = max(float(np.max(i)) for t, i in runs.values()) - rest
    low = min(float(np.min(i)) for t, i in runs.values()) - rest
    if not low < 0 < high:
        raise FitError(f"transconductor range {low:g} to {high:g} A does not hold its rest")
    return Transconductor(float(rate), float(offset), float(low), float(high))


def trip(level, output, half):
    """Input level at which the output first rises through half."""
    found = crossings(level, output, half, "rise")
    if found.size == 0:
        raise FitError("the comparator never tripped in its sweep")
    return float(found[0])


def fit_comparator(sweeps, triangle, pulse, vdd, threshold=2e-3):
    """Comparator and dac: sweeps maps codes 0, 32 and 63 to (input over vbl, output) while
    calibrating; triangle and pulse are (time, input over vbl, output) while counting at code 32."""
    half = vdd / 2
    trips = {code: trip(level, output, half) for code, (level, output) in sweeps.items()}
    step = (trips[63] - trips[0]) / 63
    if not step > 0:
        raise FitError(f"the trim dac's step is {step:g} V: a higher code must raise the trip")
    time, level, output = triangle
    up = crossings(time, output, half, "rise")
    down = crossings(time, output, half, "fall")
    if up.size != 1 or down.size != 1 or not down[0] > up[0]:
        raise FitError(f"the triangle gave {up.size} rising and {down.size} falling edges, expected one each")
    rising = float(np.interp(up[0], time, level))
    falling = float(np.interp(down[0], time, level))
    hysteresis = rising - falling
    if hysteresis < 0:
        raise FitError(f"negative hysteresis {hysteresis:g} V")
    run_shift = (rising + falling) / 2 - threshold - trips[32]
    time, level, output = pulse
    cross = crossings(time, level, rising, "rise")
    fired = crossings(time, output, half, "rise")
    if cross.size == 0 or fired.size == 0:
        raise FitError("the comparator did not fire on its overdrive pulse")
    delay = float(fired[0] - cross[0])
    if not delay > 0:
        raise FitError(f"comparator fired {delay:g} s before its input crossed")
    return Comparator(trips[32], float(run_shift), float(hysteresis), delay), TrimDac(float(step))


def output_noise(freq, density):
    """The output noise spectrum, checked: a rising frequency axis and finite, positive densities."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.size < 20 or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise FitError("the output noise spectrum is missing, too short or not positive")
    return OutputNoise(freq.tolist(), density.tolist())
