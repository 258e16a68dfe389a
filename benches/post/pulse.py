"""Figures of the pulse bench: gain at 4 and 100 fC, peaking time, the csa's room and the gm's dc current."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure.pulse import lowest, pulse_gain  # noqa: E402
from measure.waveform import MeasureError, at, crossings, load  # noqa: E402

US = 1e-6
PULSES = ((21 * US, 4.0), (23 * US, 100.0))
OVERLOAD = 25 * US
# nominal rin and rsh: the gm's dc current is read from node voltages
RIN, RSH = 4.0e3, 6.85e3


def figures(path, vdd):
    time, wave = load(path, ["sh_out", "csa_out", "sum", "vbl", "done"])
    done = crossings(time, wave["done"], vdd / 2)
    if done.size == 0 or done[0] > PULSES[0][0] - 1 * US:
        raise MeasureError("done did not rise a microsecond before the first pulse")
    found = []
    for start, charge in PULSES:
        gain, peaking = pulse_gain(time, wave["sh_out"], start, charge)
        found.append(("gain_mv_fc", gain))
        found.append(("peaking_ns", peaking))
    at_100 = lowest(time, wave["csa_out"], PULSES[1][0], 100e-9)
    floor = lowest(time, wave["csa_out"], OVERLOAD, 200e-9)
    found.append(("csa_floor_mv", (at_100 - floor) * 1e3))
    quiet = PULSES[0][0] - 0.1 * US
    current = (at(time, wave["sum"], quiet) - at(time, wave["csa_out"], quiet)) / RIN
    current += (at(time, wave["sum"], quiet) - at(time, wave["sh_out"], quiet)) / RSH
    found.append(("gm_dc_ua", current * 1e6))
    found.append(("baseline_offset_mv", (at(time, wave["sh_out"], quiet) - at(time, wave["vbl"], quiet)) * 1e3))
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    for name, value in figures(os.path.join(folder, "pulse.dat"), vdd):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
