"""Behavioural blocks of the channel, one class a circuit block, in the circuit's own terms."""
import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import lfilter

ELECTRON = 1.602176634e-19


def lag(drive, dt, tau, start=0.0):
    """First-order lag y' = (drive - y) / tau, drive held over each step of dt; y after each step."""
    keep = math.exp(-dt / tau)
    y, _ = lfilter([1.0 - keep], [1.0, -keep], np.asarray(drive, dtype=float), zi=[keep * start])
    return y


def clamped_lag(drive, dt, tau, high, start=0.0):
    """A lag whose output can rise no higher than high (an amplifier at its rail); returns y and its last value."""
    drive = np.asarray(drive, dtype=float)
    keep = math.exp(-dt / tau)
    y = np.empty(drive.size)
    k, state = 0, start
    while k < drive.size:
        free = lag(drive[k:], dt, tau, state)
        over = np.nonzero(free > high)[0]
        end = k + (over[0] if over.size else free.size)
        y[k:end] = free[:end - k]
        state = y[end - 1] if end > k else state
        k = end
        # at the rail: step by step until the drive pulls it off
        while k < drive.size:
            state = min(high, keep * state + (1.0 - keep) * drive[k])
            y[k] = state
            k += 1
            if state < high:
                break
    return y, (y[-1] if y.size else start)


@dataclass
class Csa:
    """Charge-sensitive amplifier. Charge on the input moves onto cf at the loop's rise rate, cf
    discharges through rf, and the output (falling for positive charge) stops at its floor, where
    the rest of the charge waits on the input until rf makes room."""
    cf: float          # F: step of q / cf
    tau_decay: float   # s: rf cf
    tau_rise: float    # s
    rest: float        # V
    floor: float       # V

    @property
    def room(self):
        return self.rest - self.floor

    def output(self, charge, dt, state=(0.0, 0.0)):
        """Fall of the output below rest (V) after each step, for the charge arriving in each step (C).
        state is (charge waiting on the input, fall); returns the falls and the last state."""
        charge = np.asarray(charge, dtype=float)
        keep = math.exp(-dt / self.tau_rise)
        hold = math.exp(-dt / self.tau_decay)
        fall = np.empty(charge.size)
        waiting, level = state
        k = 0
        while k < charge.size:
            # linear: waiting charge and the fall on cf as two lags
            left, _ = lfilter([keep], [1.0, -keep], charge[k:], zi=[keep * waiting])
            moved = (1.0 - keep) / keep * left
            free, _ = lfilter([1.0 / self.cf], [1.0, -hold], moved, zi=[hold * level])
            over = np.nonzero(free > self.room)[0]
            end = k + (over[0] if over.size else free.size)
            fall[k:end] = free[:end - k]
            if end > k:
                waiting, level = left[end - k - 1], free[end - k - 1]
            k = end
            # at the floor: step by step until rf has made room
            while k < charge.size:
                waiting += charge[k]
                shift = (1.0 - keep) * waiting
                waiting -= shift
                level = hold * level + shift / self.cf
                clipped = level > self.room
                if clipped:
                    waiting += (level - self.room) * self.cf
                    level = self.room
                fall[k] = level
                k += 1
                if not clipped:
                    break
        return fall, (waiting, level)


@dataclass
class Shaper:
    """Shaper: an inverting integrator with rsh || csh on the summing node, fed from the csa through
    rin and by the baseline holder's current, then the output filter. Its amplifier's output can
    rise no higher than its swing."""
    gain: float             # rsh / rin
    transresistance: float  # V/A: rsh, for current into the summing node
    tau_shape: float        # s: rsh csh
    tau_filter: float       # s: output filter
    base: float             # V: output at rest in the counting state
    swing: float            # V: highest output

    def output(self, csa_fall, dt, current=None, state=(0.0, 0.0)):
        """Rise of the output above base for a csa fall (V) and an extra current into the summing
        node (A), both per step; returns the rises and the last state (amplifier, filter)."""
        drive = self.gain * np.asarray(csa_fall, dtype=float)
        if current is not None:
            drive = drive - self.transresistance * np.asarray(current, dtype=float)
        amplifier, last = clamped_lag(drive, dt, self.tau_shape, self.swing - self.base, state[0])
        rise = lag(amplifier, dt, self.tau_filter, state[1])
        return rise, (last, rise[-1] if rise.size else state[1])


@dataclass
class SlewBuffer:
    """Baseline holder's buffer: a gain stage ahead of a follower whose current into c_l is capped.
    Its loop gain is finite, so c_l follows the input by gain at rest. The gain stage follows the
    error with tau_gain and saturates at overload (both referred to its input); c_l moves at its
    output over tau_linear, no faster up than slew_up (the cap) and no faster down than slew_down
    (the sink). Each time the cap engages, the charge on its drain node lifts c_l by dump."""
    gain: float        # c_l over input, at rest
    tau_gain: float    # s
    overload: float    # V
    tau_linear: float  # s
    slew_up: float     # V/s
    slew_down: float   # V/s
    dump: float        # V
    offset: float      # V: c_l less input at rest

    def step(self, level, signal, dt, state=(0.0, False)):
        """One step of c_l for an input signal, both from their settled levels (V). state is the
        gain stage's output and whether the cap is engaged; returns the new level and state."""
        drive, engaged = state
        error = min(self.overload, max(-self.overload, self.gain * signal - level))
        drive += (error - drive) * (1.0 - math.exp(-dt / self.tau_gain))
        rate = drive / self.tau_linear
        if rate >= self.slew_up:
            if not engaged:
                level += self.dump
            return level + self.slew_up * dt, (drive, True)
        if rate <= -self.slew_down:
            return level - self.slew_down * dt, (drive, False)
        return level + rate * dt, (drive, False)


@dataclass
class Transconductor:
    """Baseline holder's integrator and output stage: the current into the summing node rises at
    rate per volt of c_l over the reference, within its range about the rest current."""
    rate: float    # A/s per V
    offset: float  # V: input offset (c_l less reference where the current holds)
    low: float     # A: lowest current, about rest
    high: float    # A: highest current, about rest

    def step(self, current, error, dt):
        return min(self.high, max(self.low, current + self.rate * error * dt))


@dataclass
class Comparator:
    """Continuous-time comparator: trip point against its reference, hysteresis while counting,
    and delay. trip is the calibration trip against vbl at mid-scale; while counting the trip
    against vth moves by run_shift, and the rising trip lies half the hysteresis above it."""
    trip: float        # V
    run_shift: float   # V
    hysteresis: float  # V
    delay: float       # s

    def edges(self, time, signal, trip, high=False):
        """Rising output edges (s) for an input signal (V) against the centre of its trip (V),
        counting; high is the output's state before the first sample. Returns the edges and the
        state after the last sample."""
        over = np.asarray(signal, dtype=float) - trip
        above = over > self.hysteresis / 2
        below = over < -self.hysteresis / 2
        ups = np.nonzero(above & ~np.concatenate([[False], above[:-1]]))[0]
        downs = np.nonzero(below & ~np.concatenate([[False], below[:-1]]))[0]
        marks = sorted([(k, 1) for k in ups.tolist()] + [(k, 0) for k in downs.tolist()])
        found = []
        for k, rising in marks:
            if rising and not high:
                found.append(k)
                high = True
            elif not rising and high:
                high = False
        return np.asarray(time)[np.asarray(found, dtype=int)] + self.delay, high

    # rest: decided low, output low, no change pending
    REST = (False, False, 0.0)

    def step(self, over, dt, state=REST):
        """One step of the counting output for an input over the centre of its trip (V): the
        decision follows the input with hysteresis and the output follows the decision delay
        later. state is (decision, output, time since the decision changed); returns the output
        and the new state."""
        decision, output, since = state
        if over > self.hysteresis / 2 or over < -self.hysteresis / 2:
            new = over > 0
            since = 0.0 if new != decision else since + dt
            decision = new
        else:
            since += dt
        if since >= self.delay:
            output = decision
        return output, (decision, output, since)

    def decides_high(self, level, code, dac):
        """Calibration decision: input (V over vbl) above the trip at this code."""
        return level > self.trip + dac.shift(code)

    def counting_trip(self, code, dac):
        """Centre of the trip while counting, against vth (V)."""
        return self.trip + dac.shift(code) + self.run_shift


@dataclass
class Hold:
    """Baseline holder's track-and-hold between the shaper's output and the buffer's input.
    Tracking, the buffer's input follows the shaper's output through a lag of tau_track (100 k
    into the held capacitance). The trigger is the csa's output fallen by more than threshold,
    latency later. The raw hold is the trigger, or the comparator's output while the stretched
    hold is on, so the comparator only extends a hold the trigger began. The stretched hold lasts
    stretch after the raw hold ends. The hold is the stretched hold for at most bound, then off
    until the stretched hold ends. Holding, the buffer's input stays where it was as the hold
    began, plus error (the switch's injection as it opens); as the hold ends it steps by release
    (as the switch closes), then tracks. Enabled while counting, as in every model run."""
    threshold: float  # V: fall of the csa's output that triggers
    latency: float    # s: from the fall crossing threshold to the hold
    stretch: float    # s: from the raw hold's end to the stretched hold's
    bound: float      # s: longest hold
    tau_track: float  # s
    error: float      # V: held input less the input as the hold began
    release: float    # V: step of the input as the hold ends

    # rest: stretched hold off, time since the raw hold ended, age of the stretched hold, holding
    REST = (False, 0.0, 0.0, False)

    def triggered(self, fall, dt, before=None):
        """The trigger in each step of dt, for the csa's fall below its rest (V) in each step: the
        fall over threshold, latency later. before is what the last piece left in the latency
        (none if None); returns the trigger and what this piece leaves."""
        over = np.asarray(fall, dtype=float) > self.threshold
        late = int(round(self.latency / dt))
        pending = np.zeros(late, dtype=bool) if before is None else np.asarray(before, dtype=bool)
        line = np.concatenate([pending, over])
        return line[:over.size], line[over.size:]

    def step(self, seen, signal, trigger, comp, dt, state=REST):
        """One step of the buffer's input seen (V) for the shaper's output signal (V), both from
        their settled levels, the trigger and the comparator's output. Returns the new input and
        state."""
        stretched, since, age, holding = state
        raw = trigger or (comp and stretched)
        if raw:
            since = 0.0
        else:
            since += dt
        age = age + dt if stretched else 0.0
        stretched = raw or (stretched and since < self.stretch)
        now = stretched and age < self.bound
        if now:
            if not holding:
                seen += self.error
        elif holding:
            seen += self.release
        else:
            seen += (signal - seen) * (1.0 - math.exp(-dt / self.tau_track))
        return seen, (stretched, since, age if stretched else 0.0, now)


@dataclass
class TrimDac:
    """Six-bit trim: each code step moves the trip by step; mid-scale is code 32."""
    step: float  # V a code
    mid: int = 32

    def shift(self, code):
        return self.step * (code - self.mid)


@dataclass
class OutputNoise:
    """Noise at the shaper output as the channel's .noise gives it in the counting state: a
    density (V/sqrt(Hz)) at each frequency (Hz), read between the points on log axes."""
    freq: list
    density: list

    def rms(self, low=1e3, high=1e9):
        freq = np.logspace(math.log10(low), math.log10(high), 2000)
        density = np.exp(np.interp(np.log(freq), np.log(self.freq), np.log(self.density)))
        return float(math.sqrt(np.trapezoid(density ** 2, freq)))
