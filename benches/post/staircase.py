"""Figures of the wake, mc and wake_pulsed benches: wake-up, the state at done, the offset after the search."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure.staircase import code, counted, monotonic, quiet_before, smallest_counted, trim_step, trim_used  # noqa: E402
from measure.waveform import MeasureError, at, crossings, load, settle_time  # noqa: E402

US = 1e-6
RELEASE = 1.0005 * US
CALIBRATION = 20 * US
STAIR_START, STAIR_PERIOD = 21 * US, 0.25 * US
CHARGES = np.round(np.arange(0.5, 3.0001, 0.1), 3)
THRESHOLD_FC = 2.0
BASELINE_BAND = 2e-3
# the step fixture's two ramps: code 0, then code 63
RAMPS = ((12 * US, 15 * US), (15.3 * US, 18 * US))
NAMES = ["comp", "sh_out", "done", "peak", "base", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
STEP_NAMES = ["step_out", "step_in"]
MODES = ("wake", "mc", "pulsed")


def figures(path, vdd, mode="wake"):
    if mode not in MODES:
        raise ValueError(mode)
    time, wave = load(path, NAMES if mode == "pulsed" else NAMES + STEP_NAMES)
    done = crossings(time, wave["done"], vdd / 2)
    if done.size == 0 or done[0] > CALIBRATION:
        raise MeasureError("done did not rise before the calibration pulse")
    t_done = done[0]

    starts = STAIR_START + STAIR_PERIOD * np.arange(CHARGES.size)
    final = at(time, wave["sh_out"], starts[-1] - 10e-9)
    found = {}
    # under the detector's pulses the baseline carries the train's shift, so no wake time is read
    if mode != "pulsed":
        quiet = time < CALIBRATION
        found["baseline_at_done_mv"] = abs(at(time, wave["sh_out"], t_done) - final) * 1e3
        found["baseline_at_calibration_mv"] = abs(at(time, wave["sh_out"], CALIBRATION - 10e-9) - final) * 1e3
        found["comp_quiet_us"] = quiet_before(time, wave["comp"], vdd / 2, t_done) / US
        try:
            settled = RELEASE + settle_time(time[quiet], wave["sh_out"][quiet], RELEASE, final, BASELINE_BAND)
        except MeasureError:
            if mode == "wake":
                raise MeasureError("the baseline is not within 2 mV of its final value before the calibration pulse")
            settled = None
        if settled is not None:
            found["t_wake_us"] = (max(t_done, settled) - RELEASE) / US

    hits = counted(crossings(time, wave["comp"], vdd / 2), starts, 0.5 * STAIR_PERIOD)
    offset = smallest_counted(CHARGES, hits) - THRESHOLD_FC
    value = code([int(at(time, wave[f"trim{bit}"], starts[-1]) > vdd / 2) for bit in range(5, -1, -1)])
    gain = (at(time, wave["peak"], STAIR_START) - at(time, wave["base"], STAIR_START)) / 10.0 * 1e3
    if mode != "pulsed":
        step = trim_step(time, wave["step_out"], wave["step_in"], vdd / 2, RAMPS) * 1e3
        found["trim_step_mv"] = step
        found["offset_untrimmed_fc"] = -(value - 31.5) * step / gain
    return found | {
        "offset_fc": offset,
        "trim_used": trim_used(value),
        "trim_code": value,
        "staircase_monotonic": int(monotonic(hits)),
        "threshold_gain_mv_fc": gain,
        "t_done_us": (t_done - RELEASE) / US,
    }


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        raise SystemExit("usage: staircase.py " + "|".join(MODES))
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    for name, value in figures(os.path.join(folder, "staircase.dat"), vdd, sys.argv[1]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
