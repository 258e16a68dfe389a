"""Figures of the wake and mc benches: wake-up time, threshold offset after the search, trim used."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure.staircase import code, counted, monotonic, smallest_counted, trim_used  # noqa: E402
from measure.waveform import MeasureError, at, crossings, load, settle_time  # noqa: E402

US = 1e-6
RELEASE = 1.0005 * US
CALIBRATION = 20 * US
STAIR_START, STAIR_PERIOD = 21 * US, 1 * US
CHARGES = np.round(np.arange(0.5, 3.0001, 0.1), 3)
THRESHOLD_FC = 2.0
BASELINE_BAND = 2e-3
# nominal code step at the comparator input, used only for the reported untrimmed offset
STEP_MV = 0.5
NAMES = ["comp", "sh_out", "done", "peak", "base", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]


def figures(path, vdd, pulsed=False):
    time, wave = load(path, NAMES)
    done = crossings(time, wave["done"], vdd / 2)
    if done.size == 0 or done[0] > CALIBRATION:
        raise MeasureError("done did not rise before the calibration pulse")

    starts = STAIR_START + STAIR_PERIOD * np.arange(CHARGES.size)
    found = {}
    # under the detector's pulses the baseline carries the train's shift, so no wake time is read
    if not pulsed:
        final = at(time, wave["sh_out"], starts[-1] - 10e-9)
        if abs(at(time, wave["sh_out"], CALIBRATION - 10e-9) - final) > BASELINE_BAND:
            raise MeasureError("the baseline is not within 2 mV of its final value before the calibration pulse")
        quiet = time < CALIBRATION
        settled = RELEASE + settle_time(time[quiet], wave["sh_out"][quiet], RELEASE, final, BASELINE_BAND)
        found["t_wake_us"] = (max(done[0], settled) - RELEASE) / US

    hits = counted(crossings(time, wave["comp"], vdd / 2), starts, 0.5 * STAIR_PERIOD)
    offset = smallest_counted(CHARGES, hits) - THRESHOLD_FC
    value = code([int(at(time, wave[f"trim{bit}"], starts[-1]) > vdd / 2) for bit in range(5, -1, -1)])
    gain = (at(time, wave["peak"], STAIR_START) - at(time, wave["base"], STAIR_START)) / 10.0 * 1e3
    return found | {
        "offset_fc": offset,
        "trim_used": trim_used(value),
        "offset_untrimmed_fc": -(value - 31.5) * STEP_MV / gain,
        "trim_code": value,
        "staircase_monotonic": int(monotonic(hits)),
        "threshold_gain_mv_fc": gain,
    }


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("quiet", "pulsed"):
        raise SystemExit("usage: staircase.py quiet|pulsed")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    for name, value in figures(os.path.join(folder, "staircase.dat"), vdd, sys.argv[1] == "pulsed").items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
