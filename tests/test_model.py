import math

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import decks, spice
from model.blocks import Comparator, Csa, Hold, OutputNoise, Shaper, SlewBuffer, Transconductor, TrimDac
from model.chain import Chain, triangle_charge
from model.fit import (FitError, buffer_response, fit_buffer, fit_comparator, fit_csa, fit_hold, fit_transconductor,
                       load_hold, output_noise)

NS = 1e-9
US = 1e-6
FC = 1e-15


HOLD = Hold(threshold=37e-3, latency=1.8 * NS, stretch=29 * NS, bound=400 * NS, tau_track=50 * NS, error=0.1e-3,
            release=0.8e-3)


def chain_with(csa=None, shaper=None, buffer=None, gm=None, hold=HOLD):
    csa = csa or Csa(cf=0.34e-12, tau_decay=12 * NS, tau_rise=1 * NS, rest=0.57, floor=0.14)
    shaper = shaper or Shaper(gain=1.0, transresistance=6.8e3, tau_shape=8 * NS, tau_filter=2 * NS, base=0.57,
                              swing=1.05)
    buffer = buffer or SlewBuffer(gain=0.8, tau_gain=25 * NS, overload=35e-3, tau_linear=150 * NS, slew_up=7.7e3,
                                  slew_down=55e3, dump=0.5e-3, offset=0.7e-3)
    gm = gm or Transconductor(rate=150.0, offset=0.0, low=-5e-6, high=12e-6)
    noise = OutputNoise([1e3, 1e9], [1e-7, 1e-7])
    return Chain(csa, shaper, buffer, gm, Comparator(0.1e-3, 0.3e-3, 0.15e-3, 7 * NS), TrimDac(0.55e-3), noise, 0.57,
                 hold)


# known answers

def test_triangle_delivers_its_charge_on_any_grid():
    for start in (0.0, 3.3 * NS, 7.77 * NS):
        deposit = triangle_charge([start], [100 * FC], 0.3 * NS, 100)
        assert deposit.sum() == pytest.approx(100 * FC, rel=1e-9)
        # half the charge by the apex, 1 ns after the start
        half = triangle_charge([start], [100 * FC], 0.1 * NS, 1000)
        assert half[: int(round((start + 1 * NS) / (0.1 * NS)))].sum() == pytest.approx(50 * FC, rel=1e-6)


def test_cr_rc_of_equal_time_constants_peaks_at_tau_at_q_over_c_over_e():
    tau, cf, charge = 100 * NS, 0.5e-12, 10 * FC
    csa = Csa(cf=cf, tau_decay=tau, tau_rise=1e-13, rest=1.0, floor=0.0)
    shaper = Shaper(gain=1.0, transresistance=1e3, tau_shape=tau, tau_filter=1e-13, base=0.0, swing=10.0)
    chain = chain_with(csa, shaper)
    peak, when = chain.peak(charge, dt=0.05 * NS, window=600 * NS)
    assert peak == pytest.approx(charge / cf / math.e, rel=2e-3)
    # the 2 ns triangle's centre lies 1 ns after its start
    assert when == pytest.approx(tau + 1 * NS, abs=0.3 * NS)


def test_cr_rc_peak_scales_with_charge_and_sign():
    chain = chain_with()
    small, _ = chain.peak(4 * FC)
    double, _ = chain.peak(8 * FC)
    negative, _ = chain.peak(-4 * FC)
    assert double == pytest.approx(2 * small, rel=1e-9)
    assert negative == pytest.approx(-small, rel=1e-9)


def test_csa_stops_at_its_floor_and_keeps_the_charge():
    csa = Csa(cf=0.5e-12, tau_decay=12 * NS, tau_rise=1 * NS, rest=0.6, floor=0.4)
    dt = 0.05 * NS
    deposit = triangle_charge([1 * NS], [1000 * FC], dt, 20000)
    fall, _ = csa.output(deposit, dt)
    assert fall.max() == pytest.approx(0.2, abs=1e-12)
    # what leaves through rf is all the charge, floor or not: integral of fall / rf
    rf = csa.tau_decay / csa.cf
    assert fall.sum() * dt / rf == pytest.approx(1000 * FC, rel=1e-3)
    # below the floor it is the linear answer, in one piece or in two
    deposit = triangle_charge([1 * NS], [50 * FC], dt, 4000)
    whole, _ = csa.output(deposit, dt)
    first, state = csa.output(deposit[:1234], dt)
    second, _ = csa.output(deposit[1234:], dt, state)
    assert np.allclose(whole, np.concatenate([first, second]), rtol=1e-9, atol=1e-15)


def test_slew_limited_follower_ramps_at_its_caps_in_each_direction():
    buffer = SlewBuffer(gain=1.0, tau_gain=1e-13, overload=10.0, tau_linear=10 * NS, slew_up=1e6, slew_down=2e6,
                        dump=0.0, offset=0.0)
    dt = 0.01 * NS
    time = np.arange(1, 20001) * dt
    for size, rate in ((0.1, 1e6), (-0.1, 2e6)):
        source = np.full(time.size, size)
        levels = buffer_response(buffer, np.concatenate([[0.0], time]), np.concatenate([[0.0], source]), 0.0,
                                 time[-1], dt)
        # capped until the error is slew times tau, so half way (50 mV) in 50 mV / rate
        half = np.nonzero(np.abs(levels) >= 0.05)[0][0] * dt
        assert half == pytest.approx(0.05 / rate, rel=0.01)
        assert levels[-1] == pytest.approx(size, abs=1e-6)


def test_follower_lifts_by_its_dump_once_each_time_the_cap_engages():
    buffer = SlewBuffer(gain=1.0, tau_gain=1e-13, overload=10.0, tau_linear=10 * NS, slew_up=1e3, slew_down=1e9,
                        dump=1e-3, offset=0.0)
    level, state = 0.0, (0.0, False)
    for _ in range(100):
        level, state = buffer.step(level, 0.1, 0.1 * NS, state)
    assert level == pytest.approx(1e-3 + 100 * 0.1 * NS * 1e3, rel=1e-9)
    for _ in range(100):
        level, state = buffer.step(level, -0.1, 0.1 * NS, state)
    for _ in range(10):
        level, state = buffer.step(level, 0.1, 0.1 * NS, state)
    assert state[1]


def test_comparator_counts_once_a_pulse_with_hysteresis_and_delay():
    comparator = Comparator(trip=0.0, run_shift=0.0, hysteresis=1e-3, delay=5 * NS)
    time = np.arange(0, 1000) * NS
    # a pulse that dithers across its trip counts once; a second pulse counts again
    signal = np.where((time > 100 * NS) & (time < 200 * NS), 2e-3, 0.0)
    signal[150] = 0.7e-3
    signal[600:700] = 2e-3
    edges, high = comparator.edges(time, signal, trip=1e-3)
    assert np.allclose(edges, [time[101] + 5 * NS, time[600] + 5 * NS])
    assert not high


def test_search_nulls_the_trip_against_the_baseline():
    chain = chain_with()
    for level in (-10e-3, -0.3e-3, 4e-3, 12e-3):
        # the baseline sits at vbl plus the transconductor's offset less the buffer's
        chain.buffer.offset = -level
        code = chain.calibrate()
        trip = chain.comparator.trip + chain.dac.shift(code)
        assert abs(trip - level) <= chain.dac.step


# fits

def test_csa_fit_recovers_its_parameters():
    truth = Csa(cf=0.34e-12, tau_decay=11.5 * NS, tau_rise=1.8 * NS, rest=0.57, floor=0.14)
    dt = 0.05 * NS
    time = np.arange(0, 6000) * dt
    deposit = triangle_charge([100 * NS], [4 * FC], dt, time.size)
    fall, _ = truth.output(deposit, dt)
    fitted = fit_csa(time + dt, truth.rest - fall, 100 * NS, 4 * FC, truth.floor)
    assert fitted.cf == pytest.approx(truth.cf, rel=0.01)
    assert fitted.tau_decay == pytest.approx(truth.tau_decay, rel=0.01)
    assert fitted.tau_rise == pytest.approx(truth.tau_rise, rel=0.03)


def test_buffer_fit_recovers_its_parameters():
    truth = SlewBuffer(gain=0.8, tau_gain=25 * NS, overload=35e-3, tau_linear=150 * NS, slew_up=7.7e3,
                       slew_down=55e3, dump=0.5e-3, offset=0.7e-3)
    pulse_time = np.arange(0, 199 * NS, 0.5 * NS)
    pulse_rise = 0.11 * (pulse_time / (8 * NS)) * np.exp(1 - pulse_time / (8 * NS))
    points = np.array(decks.buffer_stimulus(pulse_time, pulse_rise))
    time = np.arange(0, decks.BUFFER_STOP + 0.25 * NS, 0.5 * NS)
    source = 0.57 + np.interp(time, points[:, 0], points[:, 1])
    output = 0.57 + truth.offset + buffer_response(truth, time, source, 0.0, time[-1])[: time.size]
    fitted = fit_buffer(time, source, output, decks.BUFFER_STEP, decks.BUFFER_TRAIN, decks.BUFFER_PLATEAU,
                        decks.BUFFER_BELOW)
    assert fitted.offset == pytest.approx(truth.offset, abs=1e-6)
    assert fitted.gain == pytest.approx(truth.gain, rel=0.02)
    assert fitted.slew_up == pytest.approx(truth.slew_up, rel=0.02)
    assert fitted.slew_down == pytest.approx(truth.slew_down, rel=0.02)
    assert fitted.dump == pytest.approx(truth.dump, rel=0.1)
    assert fitted.tau_linear == pytest.approx(truth.tau_linear, rel=0.1)


@pytest.mark.parametrize("order", [(2e-3, -2e-3, 50e-3, -50e-3), (-50e-3, -2e-3, 50e-3, 2e-3)])
def test_transconductor_fit_recovers_rate_offset_and_range_in_any_order(order):
    rate, offset, low, high = 150.0, 0.3e-3, -5e-6, 12e-6
    time = np.arange(0, 5 * US, 1 * NS)
    runs = {}
    for error in order:
        current = np.clip(rate * (error - offset) * np.clip(time - 0.2 * US, 0, None), low, high)
        runs[error] = (time, current)
    fitted = fit_transconductor(runs, 0.2 * US, 5 * US)
    assert fitted.rate == pytest.approx(rate, rel=1e-3)
    assert fitted.offset == pytest.approx(offset, abs=1e-6)
    assert (fitted.low, fitted.high) == pytest.approx((low, high), rel=1e-6)


def comparator_records(trips, rising, falling, delay, vdd=1.8):
    sweeps = {}
    for code, trip in trips.items():
        level = np.linspace(trip - 1e-3, trip + 1e-3, 201)
        sweeps[code] = (level, np.where(level > trip, vdd, 0.0))
    time = np.linspace(0, 12 * US, 12001)
    level = rising - 1e-3 + 2e-3 * np.where(time < 6 * US, time / (6 * US), 2 - time / (6 * US))
    state, output = False, []
    for value in level:
        state = value > rising if not state else value > falling
        output.append(vdd if state else 0.0)
    pulse_time = np.linspace(0, 150 * NS, 3001)
    pulse = 8e-3 * pulse_time / (30 * NS)
    cross = rising / 8e-3 * 30 * NS
    return sweeps, (time, level, np.array(output)), (pulse_time, pulse, np.where(pulse_time > cross + delay, vdd, 0.0))


def test_comparator_fit_reads_step_hysteresis_and_delay():
    trips = {0: -17e-3, 32: 0.2e-3, 63: 17e-3}
    sweeps, triangle, pulse = comparator_records(trips, rising=2.6e-3, falling=2.45e-3, delay=7 * NS)
    comparator, dac = fit_comparator(sweeps, triangle, pulse, 1.8)
    assert dac.step == pytest.approx(34e-3 / 63, rel=1e-3)
    assert comparator.trip == pytest.approx(0.2e-3, abs=20e-6)
    assert comparator.hysteresis == pytest.approx(0.15e-3, abs=10e-6)
    assert comparator.run_shift == pytest.approx(2.525e-3 - 2e-3 - 0.2e-3, abs=20e-6)
    assert comparator.delay == pytest.approx(7 * NS, abs=0.2 * NS)


def test_comparator_fit_refuses_a_dac_that_runs_backwards():
    sweeps, triangle, pulse = comparator_records({0: 17e-3, 32: 0.2e-3, 63: -17e-3}, 2.6e-3, 2.45e-3, 7 * NS)
    with pytest.raises(FitError):
        fit_comparator(sweeps, triangle, pulse, 1.8)


def test_model_agrees_with_itself_in_the_stream_and_the_train():
    chain = chain_with()
    code = chain.calibrate()
    times = 1 * US + 200 * NS * np.arange(20)
    edges = chain.stream(times, np.full(times.size, 4 * FC), code)
    assert edges.size == times.size
    assert np.all((edges > times) & (edges < times + 60 * NS))


def test_parameters_survive_a_round_trip(tmp_path):
    chain = chain_with()
    chain.save(tmp_path / "model.json")
    again = Chain.load(tmp_path / "model.json")
    assert again.to_dict() == chain.to_dict()
    assert again.hold == HOLD


def test_parameters_saved_before_the_hold_still_load(tmp_path):
    data = chain_with(hold=None).to_dict()
    del data["hold"]
    again = Chain.from_dict(data)
    assert again.hold is None
    # without a hold the buffer sees the shaper's output
    _, shaped, seen, _, _ = again.run([1 * US], [100 * FC], 1.5 * US)
    assert np.array_equal(shaped, seen)


# the track-and-hold

def hold_run(hold, signal, trigger, comp, dt, seen=0.0):
    """The buffer's input and whether the hold is on, step by step."""
    state, inputs, holding = Hold.REST, [], []
    for value, fired, high in zip(signal, trigger, comp):
        seen, state = hold.step(seen, value, fired, high, dt, state)
        inputs.append(seen)
        holding.append(state[3])
    return np.array(inputs), np.array(holding)


def runs_of(holding):
    """(first step, length) of each run of True."""
    edges = np.diff(np.concatenate([[0], holding.astype(int), [0]]))
    starts, ends = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]
    return list(zip(starts.tolist(), (ends - starts).tolist()))


def test_trigger_fires_over_its_threshold_and_not_below_latency_later():
    dt = 0.1 * NS
    fall = np.zeros(200)
    fall[50:60] = HOLD.threshold * 0.999
    fall[100:110] = HOLD.threshold * 1.001
    fired, left = HOLD.triggered(fall, dt)
    late = int(round(HOLD.latency / dt))
    assert np.array_equal(np.nonzero(fired)[0], np.arange(100, 110) + late)
    # across two pieces it is the same
    first, carry = HOLD.triggered(fall[:105], dt)
    second, _ = HOLD.triggered(fall[105:], dt, carry)
    assert np.array_equal(np.concatenate([first, second]), fired)


def test_a_pulse_triggers_over_the_threshold_charge_and_not_below():
    chain = chain_with()
    dt = 0.05 * NS
    # the csa's peak fall for 1 fC, then the charges just over and under the threshold
    deposit = triangle_charge([5 * NS], [1 * FC], dt, 4000)
    per_fc = chain.front_end(deposit, dt)[1].max()
    for share, fires in ((1.02, True), (0.98, False)):
        deposit = triangle_charge([5 * NS], [share * HOLD.threshold / per_fc * FC], dt, 4000)
        trigger, _ = chain.trigger(chain.front_end(deposit, dt)[1], dt, 1)
        assert trigger.any() == fires


def test_hold_freezes_the_input_for_its_length_then_tracks():
    dt = 0.1 * NS
    steps = 3000
    # the shaper's output sits at 5 mV, then jumps to 50 mV just after a one-step trigger at 100 ns
    signal = np.where(np.arange(steps) > 1001, 50e-3, 5e-3)
    trigger = np.arange(steps) == 1000
    seen, holding = hold_run(HOLD, signal, trigger, np.zeros(steps, bool), dt, seen=5e-3)
    (start, length), = runs_of(holding)
    assert start == 1000
    # the trigger's one step, then the stretch
    assert length * dt == pytest.approx(dt + HOLD.stretch, abs=1.01 * dt)
    assert np.allclose(seen[start:start + length], 5e-3 + HOLD.error, rtol=0, atol=1e-12)
    # the release step, then a lag of tau_track towards 50 mV
    released = 5e-3 + HOLD.error + HOLD.release
    assert seen[start + length] == pytest.approx(released, rel=1e-12)
    after = start + length + int(round(HOLD.tau_track / dt))
    expected = 50e-3 + (released - 50e-3) * math.exp(-(after - start - length) * dt / HOLD.tau_track)
    assert seen[after] == pytest.approx(expected, rel=1e-9)


def test_comparator_extends_a_hold_for_the_stretch_after_it_falls():
    dt = 0.1 * NS
    steps = 3000
    trigger = (np.arange(steps) >= 100) & (np.arange(steps) < 120)
    comp = (np.arange(steps) >= 150) & (np.arange(steps) < 800)
    _, holding = hold_run(HOLD, np.zeros(steps), trigger, comp, dt)
    (start, length), = runs_of(holding)
    assert start == 100
    assert (start + length) * dt == pytest.approx(800 * dt + HOLD.stretch, abs=1.01 * dt)


def test_comparator_alone_starts_no_hold():
    dt = 0.1 * NS
    steps = 3000
    comp = (np.arange(steps) >= 100) & (np.arange(steps) < 800)
    seen, holding = hold_run(HOLD, np.full(steps, 20e-3), np.zeros(steps, bool), comp, dt)
    assert not holding.any()
    # the buffer sees the whole pulse, through the track's lag
    assert seen[-1] == pytest.approx(20e-3 * (1 - math.exp(-steps * dt / HOLD.tau_track)), rel=1e-9)


def test_bound_ends_a_long_hold_until_the_stretched_hold_ends():
    dt = 0.2 * NS
    steps = 10000
    k = np.arange(steps)
    # a trigger, the comparator stuck high to 1.2 us, then a second trigger at 1.5 us
    trigger = ((k >= 100) & (k < 110)) | ((k >= 7500) & (k < 7510))
    comp = (k >= 105) & (k < 6000)
    _, holding = hold_run(HOLD, np.zeros(steps), trigger, comp, dt)
    (first, length), (second, again) = runs_of(holding)
    assert first == 100 and length * dt == pytest.approx(HOLD.bound, abs=1.01 * dt)
    # the bound counts from the second hold's start: a full hold after the stretched one ended
    assert second == 7500
    assert again * dt == pytest.approx(10 * dt + HOLD.stretch, abs=1.01 * dt)


def test_holds_that_follow_closely_are_bounded_as_one():
    dt = 0.2 * NS
    steps = 10000
    k = np.arange(steps)
    # a trigger every 100 ns and the comparator high 80 ns after each: the stretched hold never ends
    trigger = (k % 500) < 10
    comp = (k % 500) < 400
    _, holding = hold_run(HOLD, np.zeros(steps), trigger, comp, dt)
    (first, length), = runs_of(holding)
    assert first == 0 and length * dt == pytest.approx(HOLD.bound, abs=1.01 * dt)


def test_chain_holds_the_buffer_input_through_a_large_pulse():
    chain = chain_with()
    time, shaped, seen, _, _ = chain.run([1 * US], [100 * FC], 1.4 * US)
    base = chain.rest_level()
    peak = int(np.argmax(shaped))
    assert shaped[peak] - base > 0.05
    # from the trigger until after the peak the buffer sees one level, what reached it before
    # (the model's shaper moves at once; the circuit's 5 ns later) plus the error
    inside = (time > 1 * US + 5 * NS) & (time < time[peak] + 20 * NS)
    assert np.ptp(seen[inside]) == 0
    assert abs(seen[inside][0] - base - HOLD.error) < 0.5e-3
    # without the hold it climbs on the pulse
    _, _, unheld, _, _ = chain_with(hold=None).run([1 * US], [100 * FC], 1.4 * US)
    assert np.max(unheld[inside] - base) > 0.05


def hold_record(hold, vdd=1.8, dt=0.2 * NS):
    """A hold deck's record as the hold model gives it: the stimulus of decks.hold_stimulus, the
    buffer's input (out) and the hold (vdd while on)."""
    pulse_time = decks.hold_pulse_grid()
    pulse_fall = 0.24 * (1 - np.exp(-pulse_time / (1 * NS))) * np.exp(-pulse_time / (12 * NS))
    # the shaper's output 10 ns late, after the hold has begun
    late = np.clip(pulse_time - 10 * NS, 0, None) / (8 * NS)
    pulse_rise = 0.1 * late ** 2 * np.exp(2 - late)
    points = decks.hold_stimulus(pulse_time, pulse_fall, pulse_rise)
    time = np.arange(0, decks.HOLD_STOP, dt)
    wave = {name: np.interp(time, *np.array(rows).T) for name, rows in points.items()}
    trigger, _ = hold.triggered(-wave["trig"], dt)
    counting = wave["en"] > 0.5
    state, seen, out, on = Hold.REST, 0.0, [], []
    for k in range(time.size):
        fired, high = trigger[k] and counting[k], wave["comp"][k] > 0.5 and counting[k]
        seen, state = hold.step(seen, wave["in"][k], fired, high, dt, state)
        out.append(seen)
        on.append(vdd if state[3] else 0.0)
    record = {"in": 0.57 + wave["in"], "trig": 0.57 - wave["trig"], "comp": vdd * wave["comp"], "en": vdd * wave["en"],
              "out": 0.57 + np.array(out), "hold": np.array(on)}
    return time, record, pulse_time, pulse_fall


def fit_record(time, record, pulse_time, pulse_fall):
    return fit_hold(time, record, 1.8, pulse_time, pulse_fall, decks.HOLD_TRACK, decks.HOLD_PULSE, decks.HOLD_DIP,
                    decks.HOLD_STUCK, decks.HOLD_FROZEN, decks.HOLD_LONE, decks.HOLD_FALLS, decks.HOLD_DISABLED)


@pytest.fixture(scope="module")
def hold_deck_record():
    return hold_record(HOLD)


def test_hold_fit_recovers_its_parameters(hold_deck_record):
    fitted = fit_record(*hold_deck_record)
    # the falls are 2 mV apart
    assert fitted.threshold == pytest.approx(HOLD.threshold, abs=1e-3)
    assert fitted.latency == pytest.approx(HOLD.latency, abs=0.5 * NS)
    assert fitted.stretch == pytest.approx(HOLD.stretch, abs=0.5 * NS)
    assert fitted.bound == pytest.approx(HOLD.bound, abs=0.5 * NS)
    assert fitted.tau_track == pytest.approx(HOLD.tau_track, rel=0.02)
    assert fitted.error == pytest.approx(HOLD.error, abs=1e-6)
    assert fitted.release == pytest.approx(HOLD.release, abs=0.02e-3)


# missing or garbled results

def test_missing_hold_record_fails(tmp_path):
    with pytest.raises(FitError):
        load_hold(str(tmp_path / "hold.dat"))


def test_hold_record_with_a_column_missing_fails(tmp_path):
    path = tmp_path / "hold.dat"
    np.savetxt(path, np.zeros((10, 10)))
    with pytest.raises(FitError):
        load_hold(str(path))


@pytest.mark.parametrize("garble", ["never", "always", "lone", "nan", "unfrozen"])
def test_garbled_hold_record_fails(hold_deck_record, garble):
    time, record, pulse_time, pulse_fall = hold_deck_record
    record = dict(record)
    if garble == "never":
        record["hold"] = np.zeros(time.size)
    elif garble == "always":
        record["hold"] = np.full(time.size, 1.8)
    elif garble == "lone":
        start, length = decks.HOLD_LONE
        record["hold"] = np.where((time > start) & (time < start + length), 1.8, record["hold"])
    elif garble == "nan":
        record["out"] = np.where(time > 2 * US, np.nan, record["out"])
    elif garble == "unfrozen":
        record["out"] = record["in"]
    with pytest.raises(FitError):
        fit_record(time, record, pulse_time, pulse_fall)


def test_falls_that_held_out_of_order_fail(hold_deck_record):
    time, record, pulse_time, pulse_fall = hold_deck_record
    record = dict(record)
    first, period, falls = decks.HOLD_FALLS
    # a 8 mV fall that held, with those up to the threshold quiet
    start = first + 2 * period
    record["hold"] = np.where((time > start + 5 * NS) & (time < start + 40 * NS), 1.8, record["hold"])
    with pytest.raises(FitError):
        fit_record(time, record, pulse_time, pulse_fall)


# missing or garbled results

def test_fit_of_a_flat_csa_output_fails():
    time = np.arange(0, 4000) * 0.05 * NS
    with pytest.raises(FitError):
        fit_csa(time, np.full(time.size, 0.57), 100 * NS, 4 * FC, 0.14)


def test_fit_outside_the_record_fails():
    time = np.arange(0, 1000) * 0.05 * NS
    with pytest.raises(MeasureError):
        fit_csa(time, np.full(time.size, 0.57), 100 * NS, 4 * FC, 0.14)


@pytest.mark.parametrize("density", [[], [1e-7] * 5, [1e-7] * 29 + [float("nan")], [1e-7] * 29 + [-1e-9]])
def test_garbled_noise_spectrum_fails(density):
    freq = np.logspace(3, 9, len(density)) if density else np.zeros(0)
    with pytest.raises(FitError):
        output_noise(freq, density)


@pytest.mark.parametrize("log", ["", "sh_rest = \n", "sh_rest = 0.5\nsh_rest = 0.6\n", "sh_rest = abc\n"])
def test_missing_or_garbled_printed_value_fails(log):
    with pytest.raises(MeasureError):
        spice.printed(log, "sh_rest")


def test_printed_value_is_read():
    assert spice.printed("x\nsh_rest = 5.6e-01\n", "sh_rest") == pytest.approx(0.56)


def test_failing_simulation_raises(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nwrdata out.dat v(nowhere)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(str(tmp_path), "broken", deck)
