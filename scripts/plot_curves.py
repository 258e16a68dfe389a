#!/usr/bin/env python3
# the datasheet's curves, from the waveforms of the last whole run (make test first):
#   python3 scripts/plot_curves.py build/signoff/channel/spec doc
# (make curves runs it)
import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.waveform import MeasureError, load  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "#202020", "ss": "#2060c0", "ff": "#c03020"}
LABELS = {"tt": "tt 1.8 V", "ss": "ss 1.62 V", "ff": "ff 1.98 V"}
US, NS = 1e-6, 1e-9
# pulse bench: 4 fC at 21 us, 100 fC at 23 us
PULSES = ((21 * US, "4 fC", 1e3), (23 * US, "100 fC", 1e3))
# train bench: 4 fC from 22 us, 100 fC from 47 us, ten 4 fC from 67 us, 100 fC at 10 MHz from 79 us
TRAINS = ((22, "4 fC"), (47, "100 fC"), (67, "4 fC"), (79, "100 fC, 10 MHz"))


def figure(width=6.0, height=3.4):
    fig, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, color="#e0e0e0", linewidth=0.6)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def pulse_shapes(spec, out):
    fig, panels = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    for axes, (start, label, scale) in zip(panels, PULSES):
        for corner in CORNERS:
            for temp, style in (("0", ":"), ("27", "-"), ("85", "--")):
                path = os.path.join(spec, "pulse", f"{corner}_temp_{temp}", "pulse.dat")
                time, wave = load(path, ["sh_out", "csa_out", "sum", "vbl", "done"])
                window = (time >= start - 10 * NS) & (time <= start + 150 * NS)
                axes.plot((time[window] - start) / NS, (wave["sh_out"][window] - wave["vbl"][window]) * scale,
                          style, color=COLOURS[corner], linewidth=0.9,
                          label=f"{LABELS[corner]}, {temp} C" if label == "4 fC" else None)
        axes.set_title(f"{label} at the shaper output", fontsize=9)
        axes.set_xlabel("time from pulse start (ns)", fontsize=8)
        axes.set_ylabel("sh_out - vbl (mV)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, color="#e0e0e0", linewidth=0.6)
    panels[0].legend(fontsize=5.5, ncol=1)
    save(fig, os.path.join(out, "curve_pulses.png"))


def noise_spectra(spec, out):
    fig, axes = figure()
    for corner in CORNERS:
        for temp, style in (("27", "-"), ("85", "--")):
            path = os.path.join(spec, "noise", f"{corner}_temp_{temp}", "noise_out.dat")
            data = np.loadtxt(path, ndmin=2)
            if data.shape[1] != 2:
                raise MeasureError(f"{path}: {data.shape[1]} columns, expected 2")
            axes.loglog(data[:, 0], data[:, 1] * 1e9, style, color=COLOURS[corner], linewidth=0.9,
                        label=f"{LABELS[corner]}, {temp} C")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("output noise (nV/rtHz)", fontsize=8)
    axes.set_title("Noise density at the shaper output, counting state, 5 pF", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=6)
    save(fig, os.path.join(out, "curve_noise.png"))


def baseline_trains(spec, out):
    fig, axes = figure(7.0, 3.4)
    for corner in CORNERS:
        path = os.path.join(spec, "train", corner, "train.dat")
        time, wave = load(path, ["comp", "sh_out", "done", "peak", "base", "vbl", "frame"])
        keep = time >= 20 * US
        # the baseline: the shaper output 5 ns before each 5 MHz slot, where every pulse has decayed
        moments = np.arange(20.195, time[-1] / US, 0.2) * US
        baseline = np.interp(moments, time[keep], wave["sh_out"][keep] - wave["vbl"][keep])
        axes.plot(moments / US, baseline * 1e3, color=COLOURS[corner], linewidth=0.9, label=LABELS[corner])
    for start, label in TRAINS:
        axes.axvline(start, color="#909090", linewidth=0.6)
        axes.text(start + 0.4, 0.92, label, transform=axes.get_xaxis_transform(), fontsize=6)
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("baseline, sh_out - vbl (mV)", fontsize=8)
    axes.set_title("Baseline through the trains, sampled between pulses", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=6, loc="lower left")
    save(fig, os.path.join(out, "curve_baseline.png"))


def read_figure(path, name):
    with open(path) as handle:
        for line in handle:
            found = re.match(rf"\s*{name}\s*=\s*(\S+)", line)
            if found:
                return float(found.group(1))
    raise MeasureError(f"{path}: no {name}")


def offsets(spec, out):
    fig, panels = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=100, sharey=True)
    folders = sorted(os.listdir(os.path.join(spec, "mc")))
    if not folders:
        raise MeasureError("no mc samples")
    for corner in CORNERS:
        names = [folder for folder in folders if folder.startswith(f"{corner}_sample_")]
        if not names:
            raise MeasureError(f"no mc samples at {corner}")
        before = [read_figure(os.path.join(spec, "mc", name, "post.log"), "offset_untrimmed_fc") for name in names]
        after = [read_figure(os.path.join(spec, "mc", name, "post.log"), "offset_fc") for name in names]
        panels[0].hist(before, bins=np.arange(-12, 12.1, 1.0), histtype="step", color=COLOURS[corner], label=LABELS[corner])
        panels[1].hist(after, bins=np.arange(-1.05, 1.06, 0.1), histtype="step", color=COLOURS[corner], label=LABELS[corner])
    panels[0].set_title("Threshold offset before trim", fontsize=9)
    panels[1].set_title("After the search", fontsize=9)
    for axes in panels:
        axes.set_xlabel("offset (fC)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, color="#e0e0e0", linewidth=0.6)
    panels[0].set_ylabel("samples", fontsize=8)
    panels[0].legend(fontsize=6)
    save(fig, os.path.join(out, "curve_offset.png"))


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a whole channel run")
    parser.add_argument("out", help="folder for the PNG files")
    options = parser.parse_args(arguments)
    if not os.path.isdir(options.spec):
        raise SystemExit(f"{options.spec}: no such folder; run the channel's sign-off first")
    pulse_shapes(options.spec, options.out)
    noise_spectra(options.spec, options.out)
    baseline_trains(options.spec, options.out)
    offsets(options.spec, options.out)


if __name__ == "__main__":
    main(sys.argv[1:])
