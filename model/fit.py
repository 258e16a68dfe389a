"""Each block's parameters from its simulated waveforms."""
import math

import numpy as np
from scipy.optimize import least_squares

from measure.waveform import MeasureError, at, crossings, load

from .blocks import Comparator, Csa, Hold, OutputNoise, Shaper, SlewBuffer, Transconductor, TrimDac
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


HOLD_NAMES = ["in", "trig", "comp", "en", "out", "hold"]


def load_hold(path):
    """The hold deck's record: time and its waveforms by name; a missing or unreadable one fails."""
    try:
        return load(path, HOLD_NAMES)
    except MeasureError as error:
        raise FitError(f"hold deck: {error}") from error


def hold_edges(time, hold, half, start, stop):
    """Times the hold rises and falls between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise FitError(f"the hold record has too few samples between {start:g} and {stop:g} s")
    return crossings(time[inside], hold[inside], half, "rise"), crossings(time[inside], hold[inside], half, "fall")


def fit_hold(time, wave, vdd, pulse_time, pulse_fall, track, pulse, dip, stuck, frozen, lone, falls, disabled):
    """Track-and-hold from its deck (the events as decks.HOLD_* gives them; the 100 fC pulse's
    fall below the csa's rest as sent). The threshold lies between the largest fall that did not
    hold and the smallest that did; the latency runs from the 100 fC fall crossing it to the hold;
    the stretch from the comparator's fall to the hold's; the bound is the hold under a comparator
    stuck high; the track time constant is where the held side reaches 1 - 1/e of a step of the
    shaper's output. The held error is the held side mid-hold less its value before, with the
    shaper's own pulse at its input (what of its early dip reaches the held side, and the switch's
    injection); the release is the step of the held side as the hold ends, read 10 ns after it on
    its track lag, with the shaper's output at rest."""
    half = vdd / 2
    hold, out = wave["hold"], wave["out"]
    if not (np.all(np.isfinite(hold)) and np.all(np.isfinite(out))):
        raise FitError("the hold record is not finite")

    # threshold: the falls that held, from the first that did
    first, period, sizes = falls
    fired = []
    for k in range(len(sizes)):
        start = first + k * period
        fired.append(hold_edges(time, hold, half, start, start + period - 50 * NS)[0].size > 0)
    if not any(fired):
        raise FitError(f"no fall up to {max(sizes) * 1e3:g} mV started a hold")
    if all(fired):
        raise FitError(f"the smallest fall, {min(sizes) * 1e3:g} mV, started a hold")
    lowest = fired.index(True)
    if not all(fired[lowest:]):
        raise FitError(f"the falls that held are not all those over one size: {fired}")
    threshold = (sizes[lowest - 1] + sizes[lowest]) / 2

    # latency: from the 100 fC fall crossing the threshold
    start, on, off = pulse
    fall = np.asarray(pulse_fall, dtype=float) - pulse_fall[0]
    cross = crossings(np.asarray(pulse_time, dtype=float), fall, threshold, "rise")
    if cross.size == 0:
        raise FitError(f"the 100 fC fall ({np.max(fall) * 1e3:.3g} mV) does not reach the threshold")
    rises, drops = hold_edges(time, hold, half, start - 50 * NS, start + off + 200 * NS)
    if rises.size != 1 or drops.size != 1 or not drops[0] > rises[0]:
        raise FitError(f"the 100 fC pulse gave {rises.size} holds and {drops.size} releases, expected one each")
    latency = float(rises[0] - start - cross[0])
    if not 0 < latency < on:
        raise FitError(f"the hold began {latency / NS:.3g} ns after the fall crossed its threshold")
    stretch = float(drops[0] - start - off)
    if not stretch > 0:
        raise FitError(f"the hold ended {-stretch / NS:.3g} ns before the comparator fell")
    middle = (rises[0] + start + off) / 2
    injection = at(time, out, middle) - at(time, out, start - 10 * NS)

    # held error: the same with the shaper's pulse at the input
    start, on, off = dip
    rises, drops = hold_edges(time, hold, half, start - 50 * NS, start + off + 200 * NS)
    if rises.size != 1 or drops.size != 1 or not drops[0] > rises[0]:
        raise FitError(f"the 100 fC pulse with the shaper's output gave {rises.size} holds and {drops.size} releases, "
                       "expected one each")
    error = at(time, out, (rises[0] + start + off) / 2) - at(time, out, start - 10 * NS)

    # bound: the comparator stuck high; the held side stays while the shaper's output steps up
    start, on, stop = stuck
    rises, drops = hold_edges(time, hold, half, start - 50 * NS, stop - 10 * NS)
    if rises.size != 1 or drops.size != 1 or not drops[0] > rises[0]:
        raise FitError(f"under a stuck comparator the hold rose {rises.size} and fell {drops.size} times, "
                       "expected once each before it fell")
    bound = float(drops[0] - rises[0])
    up, back, size = frozen
    if not (rises[0] < up and drops[0] > up + 50 * NS):
        raise FitError("the hold under a stuck comparator ended before the shaper's output stepped")
    moved = at(time, out, drops[0] - 5 * NS) - at(time, out, up - 1 * NS)
    if abs(moved) > 0.1 * abs(size):
        raise FitError(f"holding, the buffer's input moved {moved * 1e3:.3g} mV for a {size * 1e3:g} mV step")

    # the comparator alone, and not counting: no hold
    start, length = lone
    if hold_edges(time, hold, half, start - 10 * NS, start + length + 200 * NS)[0].size:
        raise FitError("the comparator alone started a hold")
    stop, start = disabled
    if hold_edges(time, hold, half, stop + 10 * NS, time[-1])[0].size:
        raise FitError("a hold began while not counting")

    # track: the held side after a step of the shaper's output
    up, back, size = track
    if np.any(hold[(time > up - 50 * NS) & (time < back)] > half):
        raise FitError("the hold was on while tracking")
    before = at(time, out, up - 1 * NS)
    after = at(time, out, back - 1 * NS)
    if not abs(after - before - size) < 0.1 * abs(size):
        raise FitError(f"tracking, the buffer's input moved {(after - before) * 1e3:.3g} mV "
                       f"for a {size * 1e3:g} mV step")
    reached = crossings(time, out, before + (after - before) * (1 - math.exp(-1)), "rise" if size > 0 else "fall")
    reached = reached[(reached > up) & (reached < back)]
    if reached.size == 0:
        raise FitError("tracking, the buffer's input never reached 1 - 1/e of the step")
    tau_track = float(reached[0] - up - 0.5 * NS)

    # release: the 100 fC pulse's hold ending, with the shaper's output at its rest
    start, on, off = pulse
    ended = start + off + stretch
    rest = at(time, out, start - 10 * NS)
    release = (at(time, out, ended + 10 * NS) - rest) * math.exp(10 * NS / tau_track) - injection
    return Hold(float(threshold), latency, stretch, bound, tau_track, float(error), float(release))
