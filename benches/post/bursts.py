"""Figures of the bursts bench: counts within and after the burst, and the baseline shift it leaves."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure.bursts import baseline_shift, burst_errors, read_burst  # noqa: E402
from measure.waveform import MeasureError, at, crossings, load  # noqa: E402

US = 1e-6
PERIOD = 0.2 * US
AFTER_COUNT = 10
CALIBRATION = 20 * US


def figures(path, vdd, burst_path):
    charge, count, first = read_burst(burst_path)
    time, wave = load(path, ["comp", "sh_out", "done", "peak", "base"])
    done = crossings(time, wave["done"], vdd / 2)
    if done.size == 0 or done[0] > CALIBRATION:
        raise MeasureError("done did not rise before the calibration pulse")
    if first < CALIBRATION + 1 * US:
        raise MeasureError(f"the burst at {first:g} s starts before the threshold is set")
    end = first + (count + AFTER_COUNT) * PERIOD
    if time[-1] < end:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the last slot ends at {end:g} s")

    edges = crossings(time, wave["comp"], vdd / 2)
    during, after = burst_errors(edges, first, PERIOD, count, AFTER_COUNT)
    shift = baseline_shift(time, wave["sh_out"], first, PERIOD, count)
    gain = (at(time, wave["peak"], first - 1 * US) - at(time, wave["base"], first - 1 * US)) / 10.0 * 1e3
    return {
        "errors_after_burst": after,
        "errors_in_burst": during,
        "baseline_shift_mv": abs(shift),
        "baseline_shift_signed_mv": shift,
        "threshold_gain_mv_fc": gain,
        "t_done_us": (done[0] - 1 * US) / US,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    found = figures(os.path.join(folder, "bursts.dat"), vdd, os.path.join(folder, "burst.dat"))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
