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
