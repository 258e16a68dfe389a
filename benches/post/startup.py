"""Bias start-up: release of pd (and a supply ramp) to the reference current within 2 % of final."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure.waveform import MeasureError, load, settle_time  # noqa: E402

RELEASE = 1.0005e-6
RAMP_END = 10e-6
BAND = 0.02
# below this the generator has not started: its reference is 7 to 15 uA over the corners
STARTED = 1e-6


def start_time(time, current, start, final):
    """Settling time, or the record's length after start when the generator never starts or settles.

    The second is a lower bound on the true time, and it exceeds the 2 us row by construction.
    """
    if final < STARTED:
        return float(time[-1] - start), False
    try:
        return settle_time(time, current, start, final, BAND * final), True
    except MeasureError:
        return float(time[-1] - start), False


def figures(folder):
    time, wave = load(os.path.join(folder, "startup_pd.dat"), ["iref"])
    final = float(wave["iref"][-1])
    t_start, started = start_time(time, wave["iref"], RELEASE, final)
    time_r, ramp = load(os.path.join(folder, "startup_ramp.dat"), ["iref"])
    t_ramp, ramp_started = start_time(time_r, ramp["iref"], RAMP_END, final)
    return {"t_start_us": t_start * 1e6, "iref_ua": final * 1e6, "started": int(started),
            "ramp_start_us": t_ramp * 1e6, "ramp_started": int(ramp_started)}


def main():
    for name, value in figures(os.environ.get("SIGNOFF_DIR", ".")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
