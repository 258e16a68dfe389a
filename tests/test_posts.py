import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def post(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", "post", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


startup = post("startup")


def test_start_time_known_answer():
    t = np.linspace(0, 6e-6, 6001)
    i = np.where(t > 1e-6, 10e-6 * (1 - np.exp(-(t - 1e-6) / 0.1e-6)), 0.0)
    value, started = startup.start_time(t, i, 1e-6, i[-1])
    assert started and value == pytest.approx(0.1e-6 * np.log(50), rel=0.02)


def test_start_time_never_started_fails_the_row():
    t = np.linspace(0, 6e-6, 601)
    value, started = startup.start_time(t, np.full_like(t, 3e-10), 1e-6, 3e-10)
    assert not started and value > 2e-6


def test_start_time_slow_ramp_fails_the_row():
    t = np.linspace(0, 6e-6, 601)
    i = 10e-6 * t / 6e-6
    value, _ = startup.start_time(t, i, 1e-6, i[-1])
    # within 2 % only in the last 0.12 us of the record
    assert value == pytest.approx(4.88e-6, abs=0.02e-6)


train = post("train")


def counter_waves(edge_times, strobes, vdd=1.8, width=20e-9):
    """comp pulses rising at edge_times and frame high over each strobe, on a 1 ns grid."""
    time = np.arange(0.0, 10e-6, 1e-9)
    comp = np.zeros_like(time)
    frame = np.zeros_like(time)
    for edge in edge_times:
        comp[(time >= edge) & (time < edge + width)] = vdd
    for start, end in strobes:
        frame[(time >= start) & (time < end)] = vdd
    return time, comp, frame


def test_counter_errors_known_answer():
    time, comp, frame = counter_waves([0.5e-6, 2e-6, 3e-6, 4e-6, 9e-6], [(1e-6, 1.1e-6), (8e-6, 8.1e-6)])
    assert train.counter_errors(time, comp, frame, 3, 1.8) == (0, 3)


def test_counter_errors_both_signs():
    time, comp, frame = counter_waves([2e-6, 3e-6, 4e-6], [(1e-6, 1.1e-6), (8e-6, 8.1e-6)])
    assert train.counter_errors(time, comp, frame, 5, 1.8)[0] == 2
    assert train.counter_errors(time, comp, frame, 1, 1.8)[0] == 2


def test_counter_counts_rising_edges():
    # comp rises between the strobes and falls after the second
    time, comp, frame = counter_waves([7e-6], [(1e-6, 1.1e-6), (8e-6, 8.1e-6)], width=1.5e-6)
    assert train.counter_errors(time, comp, frame, 1, 1.8) == (0, 1)
    # and rises before the first, falling between them
    time, comp, frame = counter_waves([0.2e-6], [(1e-6, 1.1e-6), (8e-6, 8.1e-6)], width=3e-6)
    assert train.counter_errors(time, comp, frame, 0, 1.8) == (0, 0)


def test_counter_errors_need_two_strobes():
    time, comp, frame = counter_waves([2e-6], [(1e-6, 1.1e-6)])
    with pytest.raises(train.MeasureError):
        train.counter_errors(time, comp, frame, 1, 1.8)


def test_counter_edge_at_a_strobe_fails():
    time, comp, frame = counter_waves([2e-6, 7.9e-6], [(1e-6, 1.1e-6), (8e-6, 8.1e-6)])
    with pytest.raises(train.MeasureError):
        train.counter_errors(time, comp, frame, 2, 1.8)


def test_counter_reading_from_file(tmp_path):
    path = tmp_path / "counter.dat"
    path.write_text(" ".join(["0"] * 10 + ["1.8", "0", "0", "1.8", "0", "1.8"]) + "\n")
    assert train.counter_reading(str(path), 1.8) == 37


def test_counter_reading_garbled_or_missing_fails(tmp_path):
    with pytest.raises(train.MeasureError):
        train.counter_reading(str(tmp_path / "missing.dat"), 1.8)
    short = tmp_path / "short.dat"
    short.write_text("0 1.8 0\n")
    with pytest.raises(train.MeasureError):
        train.counter_reading(str(short), 1.8)
    text = tmp_path / "text.dat"
    text.write_text("count = 12\n")
    with pytest.raises(train.MeasureError):
        train.counter_reading(str(text), 1.8)
    undefined = tmp_path / "undefined.dat"
    undefined.write_text(" ".join(["0"] * 15 + ["0.9"]) + "\n")
    with pytest.raises(train.MeasureError):
        train.counter_reading(str(undefined), 1.8)
