import importlib.util
import os

import numpy as np
import pytest

from measure.bursts import baseline_shift, burst_errors, read_burst
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
US = 1e-6


def load_post():
    spec = importlib.util.spec_from_file_location("bursts_post", os.path.join(ROOT, "benches", "post", "bursts.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_shift_known_answer_and_sign():
    time = np.linspace(0, 10 * US, 10001)
    # 2 mV down from the burst on; read 5 ns before the first pulse and 195 ns after the last
    value = 0.6 - 2e-3 * (time > 2 * US)
    assert baseline_shift(time, value, 2 * US, 0.2 * US, 10) == pytest.approx(-2.0, abs=1e-6)
    assert baseline_shift(time, 1.2 - value, 2 * US, 0.2 * US, 10) == pytest.approx(2.0, abs=1e-6)


def test_shift_reads_after_the_last_pulse():
    time = np.linspace(0, 10 * US, 10001)
    # a ramp of 1 mV/us: 3 pulses from 2 us end at 2.4 us, read at 2.595 us
    value = 1e-3 * time / US
    assert baseline_shift(time, value, 2 * US, 0.2 * US, 3) == pytest.approx(0.6, abs=1e-3)


def test_shift_outside_the_record_fails():
    time = np.linspace(0, 3 * US, 301)
    with pytest.raises(MeasureError):
        baseline_shift(time, np.zeros_like(time), 2 * US, 0.2 * US, 10)
    with pytest.raises(ValueError):
        baseline_shift(time, np.zeros_like(time), 2 * US, 0.2 * US, 0)


def test_errors_within_and_after_the_burst():
    first, period = 2 * US, 0.2 * US
    burst = [first + k * period + 20e-9 for k in range(5) if k != 3]
    after_first = first + 5 * period
    after = [after_first + k * period + 20e-9 for k in range(10) if k not in (0, 1)]
    # one false edge before the burst, one past the last slot of the train after it
    edges = [first - 0.5 * US] + burst + after + [after_first + 10 * period + 50e-9]
    assert burst_errors(edges, first, period, 5, 10) == (2, 3)


def test_errors_clean_burst():
    first, period = 2 * US, 0.2 * US
    edges = [first + k * period + 20e-9 for k in range(15)]
    assert burst_errors(edges, first, period, 5, 10) == (0, 0)
    # a double count in the burst is one error there, none after it
    assert burst_errors(sorted(edges + [first + 50e-9]), first, period, 5, 10) == (1, 0)


def test_errors_bad_burst_fails():
    with pytest.raises(ValueError):
        burst_errors([], 2 * US, 0.2 * US, 0, 10)
    with pytest.raises(ValueError):
        burst_errors([], 2 * US, -0.2 * US, 5, 10)


def test_read_burst(tmp_path):
    path = tmp_path / "burst.dat"
    path.write_text("15 40 2.2e-05\n")
    assert read_burst(path) == (15.0, 40, 22e-6)
    for text in ["15 40\n", "15 forty 2.2e-05\n", "15 40.5 2.2e-05\n", "-5 40 2.2e-05\n", ""]:
        path.write_text(text)
        with pytest.raises(MeasureError):
            read_burst(path)
    with pytest.raises(MeasureError):
        read_burst(tmp_path / "missing.dat")


def write_run(folder, count=5, lost=(), shift=-1.5e-3, done_at=19 * US, stop=None):
    """bursts.dat and burst.dat of a run: a burst of `count` from 22 us, then ten 4 fC pulses."""
    first, period = 22 * US, 0.2 * US
    stop = stop if stop is not None else first + (count + 10) * period + 0.1 * US
    time = np.arange(0.0, stop, 1e-9)
    comp = np.zeros_like(time)
    for k in range(count + 10):
        if k - count in lost:
            continue
        start = first + k * period + 15e-9
        comp[(time >= start) & (time < start + 30e-9)] = 1.8
    sh_out = 0.6 + shift * (time > first + 10e-9)
    done = 1.8 * (time > done_at)
    peak = np.where(time > 20.05 * US, 0.611, 0.6)
    base = np.full_like(time, 0.6)
    columns = [time]
    for wave in (comp, sh_out, done, peak, base):
        columns += [time, wave]
    np.savetxt(folder / "bursts.dat", np.column_stack(columns[1:]))
    (folder / "burst.dat").write_text(f"8 {count} 2.2e-05\n")


def test_post_known_answer(tmp_path):
    post = load_post()
    write_run(tmp_path, lost=(0, 4))
    found = post.figures(tmp_path / "bursts.dat", 1.8, tmp_path / "burst.dat")
    assert found["errors_after_burst"] == 2
    assert found["errors_in_burst"] == 0
    assert found["baseline_shift_mv"] == pytest.approx(1.5, abs=1e-3)
    assert found["baseline_shift_signed_mv"] == pytest.approx(-1.5, abs=1e-3)
    assert found["threshold_gain_mv_fc"] == pytest.approx(1.1, abs=1e-3)


def test_post_fails_without_done_or_with_a_short_record(tmp_path):
    post = load_post()
    write_run(tmp_path, done_at=21 * US)
    with pytest.raises(MeasureError):
        post.figures(tmp_path / "bursts.dat", 1.8, tmp_path / "burst.dat")
    write_run(tmp_path, stop=23.5 * US)
    with pytest.raises(MeasureError):
        post.figures(tmp_path / "bursts.dat", 1.8, tmp_path / "burst.dat")
    (tmp_path / "bursts.dat").write_text("garbled\n")
    with pytest.raises(MeasureError):
        post.figures(tmp_path / "bursts.dat", 1.8, tmp_path / "burst.dat")
