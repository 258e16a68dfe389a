"""Records too long for CI, on the model fitted by `make model`: linearity, counting efficiency
and the offset over many wake-ups."""
import argparse
import os
import sys
import time

import numpy as np

from .chain import Chain

FC = 1e-15
NS = 1e-9
SEED = 20240
# counting efficiency: Poisson streams of one charge each
RATES_MHZ = (0.5, 1, 2, 5, 10, 20)
STREAM_CHARGES_FC = (4, 100)
STREAM_PULSES = 100_000
WAKES = 1000


def linearity(chain):
    charges = np.arange(10, 1001, 10) * FC
    peaks = [chain.peak(q, window=400 * NS)[0] for q in charges]
    print("charge_fc peak_mv peak_per_charge_mv_fc")
    for q, peak in zip(charges, peaks):
        print(f"{q / FC:9.0f} {peak * 1e3:8.2f} {peak / q * 1e-12:8.4f}")
    for top in (500, 1000):
        inside = charges <= top * FC
        _, inl = chain.linearity(charges[inside])
        print(f"inl_{top}fc_pct = {inl:.4g}")
    # where the peak first falls 5 % short of the small-charge gain
    ratio = np.asarray(peaks) / charges / chain.gain()
    short = np.nonzero(ratio < 0.95)[0]
    print(f"linear_5pct_fc = {charges[short[0]] / FC if short.size else charges[-1] / FC:.4g}")


def efficiency(chain):
    rng = np.random.default_rng(SEED)
    code = chain.calibrate()
    print(f"code = {code}")
    print("rate_mhz " + " ".join(f"efficiency_{q}fc" for q in STREAM_CHARGES_FC))
    for rate in RATES_MHZ:
        row = []
        for charge in STREAM_CHARGES_FC:
            times = np.cumsum(rng.exponential(1 / (rate * 1e6), STREAM_PULSES)) + 1e-6
            edges = chain.stream(times, np.full(times.size, charge * FC), code)
            row.append(edges.size / STREAM_PULSES)
        print(f"{rate:8g} " + " ".join(f"{value:14.5f}" for value in row), flush=True)


def wake(chain):
    rng = np.random.default_rng(SEED)
    noise = chain.noise.rms()
    codes = np.array([chain.calibrate(noise, rng) for _ in range(WAKES)])
    offsets = np.array([chain.offset_after_calibration(code) for code in codes.tolist()]) / FC
    print(f"noise_uv = {noise * 1e6:.4g}")
    print(f"wakes = {WAKES}")
    print(f"code_noiseless = {chain.calibrate()}")
    for code in np.unique(codes).tolist():
        print(f"code {code}: {np.count_nonzero(codes == code)}")
    print(f"offset_mean_fc = {offsets.mean():.4g}")
    print(f"offset_sigma_fc = {offsets.std():.4g}")
    print(f"offset_worst_fc = {offsets[np.argmax(np.abs(offsets))]:.4g}")
    print(f"within_1fc = {np.count_nonzero(np.abs(offsets) <= 1.0)}")


RECORDS = {"linearity": linearity, "efficiency": efficiency, "wake": wake}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parameters", default="build/model/{corner}.json")
    options = parser.parse_args()
    path = options.parameters.format(corner=options.corner)
    if not os.path.exists(path):
        sys.exit(f"{path}: no fitted parameters; run make model CORNER={options.corner} first")
    chain = Chain.load(path)
    print(f"model {options.record}, parameters {path}")
    start = time.process_time()
    RECORDS[options.record](chain)
    print(f"cpu_s = {time.process_time() - start:.1f}")


if __name__ == "__main__":
    main()
