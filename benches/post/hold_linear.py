"""Figures of the hold_linear bench: the buffer's climb per pulse against charge and its linear limit."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure.linearity import linear_limit, pulse_peaks, responses  # noqa: E402
from measure.waveform import MeasureError, load  # noqa: E402

US = 1e-6
FIRST, SPACING = 3 * US, 3 * US
# the climb is read where the next pulse would start at 5 MHz; the area while the buffer returns
CLIMB_DELAY = 195e-9
AREA_WINDOW = 2.5 * US
# charges that set the line: those of 1 fC and less
SMALL_FC = 1.0


def read_charges(path):
    try:
        with open(path) as handle:
            return np.array([float(word) for word in handle.read().split()])
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the charges from {path}: {error}") from error


def figures(path, charges_path):
    charges = read_charges(charges_path)
    if charges.size < 4:
        raise MeasureError(f"{charges.size} charges, too few for a line and a limit")
    time, wave = load(path, ["blh_in", "blh"])
    starts = FIRST + SPACING * np.arange(charges.size)
    small = int(np.count_nonzero(charges <= SMALL_FC))
    climbs, areas = responses(time, wave["blh"], starts, CLIMB_DELAY, AREA_WINDOW)
    peaks = pulse_peaks(time, wave["blh_in"], starts, 100e-9)
    limit, slope = linear_limit(charges, climbs, small)
    area_limit, area_slope = linear_limit(charges, areas, small)
    input_gain = float(np.mean(peaks[:small] / charges[:small]))
    found = {
        "linear_limit_fc": limit,
        "linear_limit_mv": limit * input_gain,
        "linear_limit_area_fc": area_limit,
        "climb_uv_fc": slope * 1e3,
        "area_mv_ns_fc": area_slope,
        "buffer_input_mv_fc": input_gain,
    }
    for charge, climb, area in zip(charges, climbs, areas):
        name = f"{charge:g}".replace(".", "p")
        found[f"climb_{name}fc_mv"] = climb
        found[f"area_{name}fc_mv_ns"] = area
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    found = figures(os.path.join(folder, "hold_linear.dat"), os.path.join(folder, "charges.dat"))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
