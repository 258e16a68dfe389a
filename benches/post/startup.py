"""Bias start-up: release of pd (and a supply ramp) to the reference current within 2 % of final."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure.waveform import MeasureError, load, settle_time  # noqa: E402

RELEASE = 1.0005e-6
RAMP_END = 10e-6
BAND = 0.02


def figures(folder):
    time, wave = load(os.path.join(folder, "startup_pd.dat"), ["iref"])
    final = float(wave["iref"][-1])
    if final <= 0:
        raise MeasureError(f"the reference carries {final:g} A at the end of the run")
    t_start = settle_time(time, wave["iref"], RELEASE, final, BAND * final)
    time_r, ramp = load(os.path.join(folder, "startup_ramp.dat"), ["iref"])
    t_ramp = settle_time(time_r, ramp["iref"], RAMP_END, final, BAND * final)
    return {"t_start_us": t_start * 1e6, "iref_ua": final * 1e6, "ramp_start_us": t_ramp * 1e6}


def main():
    for name, value in figures(os.environ.get("SIGNOFF_DIR", ".")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
