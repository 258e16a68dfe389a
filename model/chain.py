"""The channel as a chain of behavioural blocks: detector pulses, the signal path and the baseline loop."""
import json
import math
from dataclasses import asdict, dataclass

import numpy as np

from measure.waveform import at

from .blocks import ELECTRON, Comparator, Csa, Hold, OutputNoise, Shaper, SlewBuffer, Transconductor, TrimDac

NS = 1e-9
# detector pulse: a triangle 2 ns wide, as the benches send it
PULSE_HALF = 1 * NS
# the baseline shift is read 5 ns before the first pulse and 195 ns after the last, as train.py does
SHIFT_BEFORE = 5 * NS
SHIFT_AFTER = 195 * NS
# threshold over the baseline, and the search's first code
THRESHOLD_CHARGE = 2e-15
MID_SCALE = 32
# pulses closer than this are simulated as one burst; the signal path has settled after it
QUIET = 300 * NS
# quiet time after which the baseline loop is taken as settled (about 15 of its time constants)
SETTLED = 20e-6
# the baseline loop settled: c_l, the current, the buffer's cap, the buffer's input, the hold's and
# the comparator's states
LOOP_REST = (0.0, 0.0, (0.0, False), 0.0, Hold.REST, Comparator.REST)


def triangle_charge(times, charges, dt, steps):
    """Charge arriving in each step of dt from triangular current pulses starting at times."""
    times = np.asarray(times, dtype=float)
    charges = np.asarray(charges, dtype=float)
    deposit = np.zeros(steps)
    if times.size == 0:
        return deposit
    span = int(math.ceil(2 * PULSE_HALF / dt)) + 2
    first = np.floor(times / dt).astype(int)
    index = first[:, None] + np.arange(span)[None, :]
    edges = np.concatenate([index, index[:, -1:] + 1], axis=1) * dt - times[:, None]

    def delivered(tau):
        tau = np.clip(tau / PULSE_HALF, 0.0, 2.0)
        return np.where(tau < 1.0, 0.5 * tau ** 2, 1.0 - 0.5 * (2.0 - tau) ** 2)

    share = np.diff(delivered(edges), axis=1) * charges[:, None]
    inside = (index >= 0) & (index < steps)
    np.add.at(deposit, index[inside], share[inside])
    return deposit


@dataclass
class Chain:
    csa: Csa
    shaper: Shaper
    buffer: SlewBuffer
    gm: Transconductor
    comparator: Comparator
    dac: TrimDac
    noise: OutputNoise
    vbl: float
    # the track-and-hold ahead of the buffer; None for a channel whose buffer sees the shaper's output
    hold: Hold = None

    # parameters, saved and read back as plain numbers

    def to_dict(self):
        return {name: (asdict(value) if hasattr(value, "__dataclass_fields__") else value)
                for name, value in self.__dict__.items()}

    @classmethod
    def from_dict(cls, data):
        kinds = {"csa": Csa, "shaper": Shaper, "buffer": SlewBuffer, "gm": Transconductor,
                 "comparator": Comparator, "dac": TrimDac, "noise": OutputNoise, "hold": Hold}
        return cls(**{name: (kinds[name](**value) if name in kinds and value is not None else value)
                      for name, value in data.items()})

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(self.to_dict(), handle, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls.from_dict(json.load(handle))

    # signal path alone

    def front_end(self, charge, dt, current=None, state=None):
        """Shaper output above base and csa output below rest for the charge arriving in each step;
        no baseline loop."""
        csa_state, shaper_state = state or ((0.0, 0.0), (0.0, 0.0))
        fall, csa_state = self.csa.output(charge, dt, csa_state)
        rise, shaper_state = self.shaper.output(fall, dt, current, shaper_state)
        return rise, fall, (csa_state, shaper_state)

    def pulse(self, charge, dt=0.05 * NS, window=200 * NS, start=5 * NS):
        """Shaper output above base for one pulse of charge at start: time and rise."""
        steps = int(round(window / dt))
        deposit = triangle_charge([start], [charge], dt, steps)
        rise, _, _ = self.front_end(deposit, dt)
        return (np.arange(steps) + 1) * dt, rise

    def peak(self, charge, **options):
        """Peak of the shaper output above base (V) and its time from the pulse's start (s)."""
        time, rise = self.pulse(charge, **options)
        k = int(np.argmax(rise) if charge >= 0 else np.argmin(rise))
        return float(rise[k]), float(time[k] - options.get("start", 5 * NS))

    def gain(self):
        """Charge gain (V/C) from the peak of a 4 fC pulse, as the pulse bench reads it."""
        return self.peak(4e-15)[0] / 4e-15

    def enc_electrons(self):
        """Equivalent noise charge: output rms noise over the gain."""
        return self.noise.rms() / self.gain() / ELECTRON

    def loop_crossover(self):
        """Baseline loop's unity-gain frequency (Hz): rsh, the buffer's gain and the integrator's rate."""
        return self.shaper.transresistance * self.buffer.gain * self.gm.rate / (2 * math.pi)

    def rest_level(self):
        """Shaper output at rest with the baseline loop settled (V)."""
        return self.vbl + self.gm.offset - self.buffer.offset

    def counting_trip(self, code=MID_SCALE):
        """Centre of the comparator's trip while counting at this code (V): vth 2 fC over vbl."""
        return self.vbl + self.threshold() + self.comparator.counting_trip(code, self.dac)

    def trigger(self, fall, dt, ratio, before=None):
        """The hold's trigger on a loop grid of ratio steps of dt, for the csa's fall in each step:
        on in a loop step if it was on in any of its steps. Returns it and what the latency carries
        on (before, from the piece before). None without a hold."""
        if self.hold is None:
            return None, None
        fine, after = self.hold.triggered(fall, dt, before)
        count = fine.size // ratio
        return fine[:count * ratio].reshape(count, ratio).any(axis=1), after

    # signal path with the baseline loop

    def run(self, times, charges, stop, dt=0.25 * NS, loop_step=0.25 * NS, code=MID_SCALE):
        """Pulses through the whole channel from a settled baseline, counting at this code: time,
        shaper output, the buffer's input, c_l and the loop's current, sampled every loop_step.
        The loop's current reaches the shaper output through rsh alone: the shaper's own lags are
        far faster than the loop."""
        ratio = int(round(loop_step / dt))
        if ratio < 1 or abs(ratio * dt - loop_step) > 1e-6 * dt:
            raise ValueError("loop_step must be a whole number of steps")
        steps = int(round(stop / dt))
        deposit = triangle_charge(times, charges, dt, steps)
        rise, fall, _ = self.front_end(deposit, dt)
        sampled = rise[ratio - 1::ratio]
        trigger, _ = self.trigger(fall, dt, ratio)
        shaped, seen, level, current, _ = self.baseline_loop(sampled, loop_step, trigger=trigger,
                                                             trip=self.counting_trip(code))
        base = self.rest_level()
        time = (np.arange(sampled.size) + 1) * loop_step
        return time, base + shaped, base + seen, base + self.buffer.offset + level, current

    def baseline_loop(self, rise, dt, state=LOOP_REST, trigger=None, trip=None):
        """The hold, the buffer and the integrator, step by step, about their settled levels: the
        shaper output, the buffer's input, c_l and the current into the summing node for a signal
        rise at the shaper output. trigger is the hold's in each step (none if None); the hold
        also sees the comparator's output, tripping at trip (V; never if None). Without a hold the
        buffer sees the shaper output."""
        buffer, gm, hold, comparator = self.buffer, self.gm, self.hold, self.comparator
        resistance = self.shaper.transresistance
        over_trip = self.rest_level() - trip if trip is not None else -math.inf
        trigger = [False] * rise.size if trigger is None else trigger.tolist()
        level, current, cap, seen, held, decided = state
        shaped = np.empty(rise.size)
        inputs = np.empty(rise.size)
        levels = np.empty(rise.size)
        currents = np.empty(rise.size)
        for k, signal in enumerate(rise.tolist()):
            output = signal - resistance * current
            if hold is None:
                seen = output
            else:
                comp, decided = comparator.step(over_trip + output, dt, decided)
                seen, held = hold.step(seen, output, trigger[k], comp, dt, held)
            level, cap = buffer.step(level, seen, dt, cap)
            current = gm.step(current, level, dt)
            shaped[k], inputs[k], levels[k], currents[k] = output, seen, level, current
        return shaped, inputs, levels, currents, (level, current, cap, seen, held, decided)

    def baseline_shift(self, first, period, count, charge, dt=0.25 * NS):
        """Shift of the shaper output after a train (V), read as the train bench reads it."""
        times = first + period * np.arange(count)
        stop = times[-1] + SHIFT_AFTER + 20 * NS
        time, shaped, _, _, _ = self.run(times, np.full(count, charge), stop, dt, dt)
        before = at(time, shaped, first - SHIFT_BEFORE)
        after = at(time, shaped, times[-1] + SHIFT_AFTER)
        return abs(after - before)

    def linearity(self, charges):
        """Peak above base for each charge (V), and the integral nonlinearity (% of the largest
        peak) against the straight line through zero fitted to them."""
        charges = np.asarray(charges, dtype=float)
        peaks = np.array([self.peak(q, window=400 * NS)[0] for q in charges])
        slope = float(np.dot(charges, peaks) / np.dot(charges, charges))
        error = peaks - slope * charges
        return peaks, float(np.max(np.abs(error)) / np.max(np.abs(peaks)) * 100)

    # calibration and counting

    def threshold(self):
        """vth against vbl (V): 2 fC times the gain, as the benches set it."""
        return THRESHOLD_CHARGE * self.gain()

    def calibrate(self, noise=None, rng=None):
        """The successive-approximation search at wake-up, against the settled baseline: three
        single decisions, then three majorities of five. noise is the rms (V) added to each sample.
        Returns the code."""
        level = self.rest_level() - self.vbl
        code, samples = MID_SCALE, (1, 1, 1, 5, 5, 5)
        for slot, count in enumerate(samples):
            mask = MID_SCALE >> slot
            draws = rng.normal(0.0, noise, count) if noise else np.zeros(count)
            votes = sum(self.comparator.decides_high(level + draw, code, self.dac) for draw in draws.tolist())
            if 2 * votes < count:
                code &= ~mask
            code |= mask >> 1
        return code

    def offset_after_calibration(self, code):
        """Threshold over the baseline less 2 fC (C), counting from below at this code."""
        trip = self.vbl + self.threshold() + self.comparator.counting_trip(code, self.dac) + self.comparator.hysteresis / 2
        return (trip - self.rest_level()) / self.gain() - THRESHOLD_CHARGE

    def stream(self, times, charges, code, dt=0.5 * NS, loop_step=2 * NS, quiet_step=20 * NS, longest=20e-6):
        """Comparator edges (s) for pulses at sorted times, from a settled baseline at this code.
        Pulses closer than QUIET form a burst, simulated from rest on a fine grid (in pieces of at
        most longest); between bursts only the baseline loop moves, in longer steps, and after
        SETTLED of quiet it is taken as settled."""
        times, charges = np.asarray(times, dtype=float), np.asarray(charges, dtype=float)
        ratio = int(round(loop_step / dt))
        trip = self.counting_trip(code)
        base = self.rest_level()
        resistance = self.shaper.transresistance
        state, now, high, edges = LOOP_REST, 0.0, False, []
        breaks = np.nonzero(np.diff(times) > QUIET)[0] + 1
        for first, last in zip(np.concatenate([[0], breaks]).tolist(), np.concatenate([breaks, [times.size]]).tolist()):
            # quiet: the loop alone, settled after long enough
            start = times[first] - 5 * NS
            if start - now > SETTLED:
                state, now = LOOP_REST, start
            steps = int((start - now) // quiet_step)
            if steps > 0:
                state = self.baseline_loop(np.zeros(steps), quiet_step, state, trip=trip)[4]
                now += steps * quiet_step
            # burst: the signal path from rest, in pieces that carry its state
            stop = times[last - 1] + QUIET
            if last < times.size:
                stop = min(stop, times[last] - 5 * NS)
            front, late = None, None
            while now < stop:
                length = min(longest, stop - now)
                count = int(math.ceil(length / loop_step)) * ratio
                # a pulse across the seam leaves its first part in the piece before
                inside = (times >= now - 2 * PULSE_HALF) & (times < now + count * dt)
                deposit = triangle_charge(times[inside] - now, charges[inside], dt, count)
                rise, fall, front = self.front_end(deposit, dt, state=front)
                trigger, late = self.trigger(fall, dt, ratio, late)
                _, _, _, currents, state = self.baseline_loop(rise[ratio - 1::ratio], loop_step, state, trigger, trip)
                grid = now + (np.arange(count) + 1) * dt
                current = np.interp(grid, now + (np.arange(currents.size) + 1) * loop_step, currents)
                found, high = self.comparator.edges(grid, base + rise - resistance * current, trip, high)
                edges.append(found)
                now += count * dt
        return np.concatenate(edges) if edges else np.zeros(0)
