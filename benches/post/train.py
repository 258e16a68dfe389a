"""Figures of the train bench: counting errors and baseline shifts, from train.dat."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure.counting import count_errors, decode_count, edges_between_strobes, train_slots  # noqa: E402
from measure.waveform import MeasureError, at, baseline_excursion, crossings, load  # noqa: E402

US = 1e-6
# pulse trains as the deck sends them: first pulse, period, count
TRAIN_4FC = (22 * US, 0.2 * US, 100)
NEGATIVE_SLOT = 50
TRAIN_100FC = (47 * US, 0.2 * US, 100)
TRAIN_4FC_AFTER = (67 * US, 0.2 * US, 10)
TRAIN_10MHZ = (79 * US, 0.1 * US, 100)
SHIFT_DELAY = 195e-9
# the counter may read an edge this close before a strobe in either frame: two synchroniser flops
COUNTER_GUARD = 300e-9


def counter_reading(path, vdd):
    """The event counter's count, from the bit levels the deck wrote most significant first."""
    try:
        with open(path) as handle:
            levels = [float(word) for word in handle.read().split()]
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(levels) != 16:
        raise MeasureError(f"{path}: {len(levels)} count bits, expected 16")
    try:
        return decode_count(levels, vdd)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error


def counter_errors(time, comp, frame, count, vdd):
    """|count read - rising comp edges between the two frame strobes|."""
    starts = crossings(time, frame, vdd / 2)
    ends = crossings(time, frame, vdd / 2, "fall")
    if starts.size != ends.size:
        raise MeasureError(f"{starts.size} frame rises against {ends.size} falls")
    try:
        edges = edges_between_strobes(crossings(time, comp, vdd / 2), list(zip(starts, ends)), COUNTER_GUARD)
    except ValueError as error:
        raise MeasureError(str(error)) from error
    return abs(count - edges), edges


def figures(path, vdd, counter_path):
    time, wave = load(path, ["comp", "sh_out", "done", "peak", "base", "vbl", "frame"])
    done = crossings(time, wave["done"], vdd / 2)
    if done.size == 0 or done[0] > TRAIN_4FC[0] - 2 * US:
        raise MeasureError("done did not rise before the calibration pulse")

    # every edge from the first pulse on counts, so the quiet gap between the trains expects none
    slots = train_slots(*TRAIN_4FC, skip=(NEGATIVE_SLOT,)) + train_slots(*TRAIN_100FC)
    after = train_slots(*TRAIN_4FC_AFTER)
    edges = crossings(time, wave["comp"], vdd / 2)
    main = edges[(edges >= TRAIN_4FC[0]) & (edges < after[0][0])]
    burst = edges[(edges >= after[0][0]) & (edges < after[-1][1])]

    def shift(train):
        first, period, count = train
        before = at(time, wave["sh_out"], first - 5e-9)
        after = at(time, wave["sh_out"], first + (count - 1) * period + SHIFT_DELAY)
        return abs(after - before) * 1e3

    gain = (at(time, wave["peak"], 21 * US) - at(time, wave["base"], 21 * US)) / 10.0 * 1e3
    count = counter_reading(counter_path, vdd)
    errors, framed = counter_errors(time, wave["comp"], wave["frame"], count, vdd)
    return {
        "count_errors": count_errors(main, slots),
        "count_errors_after_burst": count_errors(burst, after),
        "counted": int(main.size + burst.size),
        "baseline_shift_mv": shift(TRAIN_100FC),
        "baseline_shift_10mhz_mv": shift(TRAIN_10MHZ),
        "baseline_excursion_10mhz_mv": baseline_excursion(time, wave["sh_out"], *TRAIN_10MHZ, 5e-9) * 1e3,
        "threshold_gain_mv_fc": gain,
        "t_done_us": (done[0] - 1 * US) / US,
        "counter_read": count,
        "counter_edges": framed,
        "counter_errors": errors,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    for name, value in figures(os.path.join(folder, "train.dat"), vdd, os.path.join(folder, "counter.dat")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
