import numpy as np
import pytest

from measure.waveform import MeasureError, at, baseline_excursion, crossings, load, load_complex, settle_time


def write(path, columns):
    np.savetxt(path, np.column_stack(columns))
    return path


def test_load_pairs(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    path = write(tmp_path / "w.dat", [t, 2 * t, t, -t])
    time, wave = load(path, ["a", "b"])
    assert np.allclose(wave["a"], 2 * t) and np.allclose(wave["b"], -t)


@pytest.mark.parametrize("content", ["", "1 2 3\n", "0 1 0 2\n1 x 1 3\n"])
def test_load_garbled_fails(tmp_path, content):
    path = tmp_path / "bad.dat"
    path.write_text(content)
    with pytest.raises(MeasureError):
        load(path, ["a", "b"])


def test_load_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        load(tmp_path / "none.dat", ["a"])


def test_load_backwards_time_fails(tmp_path):
    path = write(tmp_path / "w.dat", [np.array([0.0, 2.0, 1.0]), np.zeros(3)])
    with pytest.raises(MeasureError):
        load(path, ["a"])


def test_load_complex(tmp_path):
    f = np.array([1.0, 10.0])
    path = write(tmp_path / "c.dat", [f, [1, 2], [3, 4]])
    freq, wave = load_complex(path, ["x"])
    assert np.allclose(wave["x"], [1 + 3j, 2 + 4j])


def test_crossings_rise_and_fall_are_not_swapped():
    t = np.arange(6.0)
    v = np.array([0, 2, 2, 0, 0, 2.0])
    assert np.allclose(crossings(t, v, 1.0, "rise"), [0.5, 4.5])
    assert np.allclose(crossings(t, v, 1.0, "fall"), [2.5])


def test_at_outside_record_fails():
    with pytest.raises(MeasureError):
        at(np.arange(3.0), np.arange(3.0), 5.0)


def test_settle_time_known_answer():
    t = np.linspace(0, 10, 1001)
    v = 1 - np.exp(-t)
    # |1 - v| < 0.02 from t = ln(50) = 3.912
    assert settle_time(t, v, 0.0, 1.0, 0.02) == pytest.approx(np.log(50), abs=0.02)
    # from a later start only what is left counts
    assert settle_time(t, v, 2.0, 1.0, 0.02) == pytest.approx(np.log(50) - 2, abs=0.02)


def test_settle_time_not_settled_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        settle_time(t, t, 0.0, 0.0, 0.1)


def train_with_baseline(lows):
    """A 10 MHz train of 50 mV pulses 20 ns wide on a baseline that steps to lows[k] before pulse k."""
    time = np.arange(0, 2.2e-6, 1e-9)
    value = np.zeros_like(time)
    for index, low in enumerate(lows):
        start = 1e-6 + index * 1e-7
        value[(time >= start - 5e-8) & (time < start + 5e-8)] = low
        value[(time >= start) & (time < start + 2e-8)] = low + 0.05
    return time, value


def test_baseline_excursion_known_answer_and_sign():
    lows = [0.0] * 10
    lows[4] = -0.010
    time, value = train_with_baseline(lows)
    assert baseline_excursion(time, value, 1e-6, 1e-7, 10, 5e-9) == pytest.approx(-0.010, abs=1e-6)


@pytest.mark.parametrize("first, second, worst", [(0.008, -0.010, -0.010), (0.010, -0.008, 0.010)])
def test_baseline_excursion_picks_the_larger_in_both_orders(first, second, worst):
    lows = [0.0] * 10
    lows[2], lows[6] = first, second
    time, value = train_with_baseline(lows)
    assert baseline_excursion(time, value, 1e-6, 1e-7, 10, 5e-9) == pytest.approx(worst, abs=1e-6)
    lows[2], lows[6] = second, first
    time, value = train_with_baseline(lows)
    assert baseline_excursion(time, value, 1e-6, 1e-7, 10, 5e-9) == pytest.approx(worst, abs=1e-6)


def test_baseline_excursion_outside_the_record_fails():
    time, value = train_with_baseline([0.0] * 10)
    with pytest.raises(MeasureError):
        baseline_excursion(time, value, 1e-6, 1e-7, 20, 5e-9)
