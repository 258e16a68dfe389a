"""Equivalent noise charge from the noise bench, with the lone resistor held against 4kTR."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from measure.noise import enc_electrons, integrated_rms, thermal_density  # noqa: E402
from measure.pulse import pulse_gain  # noqa: E402
from measure.waveform import MeasureError, load  # noqa: E402

# a res_high_po that is silent in .noise would read far below 1
RESISTOR_BAND = (0.9, 1.1)


def resistor_value(text):
    found = re.findall(r"^\s*([0-9.eE+-]+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError("resistor_ohm.txt holds no single value")
    return float(found[0])


def figures(folder, temp_c):
    time, wave = load(os.path.join(folder, "noise_pulse.dat"), ["sh_out"])
    gain, peaking = pulse_gain(time, wave["sh_out"], 10e-9, 4.0, window=100e-9)
    freq, spectrum = load(os.path.join(folder, "noise_out.dat"), ["density"])
    v_rms = integrated_rms(freq, spectrum["density"])
    with open(os.path.join(folder, "resistor_ohm.txt")) as handle:
        resistance = resistor_value(handle.read())
    _, res = load(os.path.join(folder, "noise_res.dat"), ["density"])
    ratio = float(res["density"][0]) / thermal_density(resistance, temp_c)
    if not RESISTOR_BAND[0] <= ratio <= RESISTOR_BAND[1]:
        raise MeasureError(f"res_high_po noise is {ratio:.3f} of sqrt(4kTR): .noise does not model it")
    return {"enc_e": enc_electrons(v_rms, gain), "noise_gain_mv_fc": gain, "noise_peaking_ns": peaking,
            "output_noise_uv": v_rms * 1e6, "resistor_noise_ratio": ratio}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    for name, value in figures(folder, temp_c).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
