"""Phase margins of the four feedback loops, from the loops bench's double-injection runs."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure.loop import loop_gain, phase_margin  # noqa: E402
from measure.waveform import MeasureError, load_complex  # noqa: E402

LOOPS = ("csa", "shaper", "buffer", "blh")


def margins(folder):
    found = {}
    for name in LOOPS:
        freq, volts = load_complex(os.path.join(folder, f"{name}_v.dat"), ["va", "vb"])
        freq_i, amps = load_complex(os.path.join(folder, f"{name}_i.dat"), ["is"])
        if len(freq) != len(freq_i):
            raise MeasureError(f"{name}: the two runs have different frequency axes")
        margin, crossover = phase_margin(freq, loop_gain(volts["va"], volts["vb"], amps["is"]))
        found[f"{name}_pm_deg"] = margin
        found[f"{name}_crossover_mhz"] = crossover / 1e6
    return found


def main():
    for name, value in margins(os.environ.get("SIGNOFF_DIR", ".")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
