"""Model bench: fits the model to block simulations at this corner, then holds its baseline shift
under 100 fC trains against the channel's analog blocks on transistors, and prints its figures."""
import os
import sys

import numpy as np

from measure.waveform import MeasureError, at, load

from . import decks, spice
from .chain import SHIFT_AFTER, SHIFT_BEFORE, Chain
from .fit import (fit_buffer, fit_comparator, fit_csa, fit_hold, fit_shaper, fit_transconductor, load_hold,
                  output_noise, transresistance)

NS = 1e-9
# charges of the integral nonlinearity, up to 500 fC
INL_CHARGES = np.arange(10, 501, 10) * 1e-15
# trains: 5 MHz is the row's, 10 MHz is printed beside it
TRAINS = ((200 * NS, "bl_agreement_mv", "shift"), (100 * NS, "bl_agreement_10mhz_mv", "shift_10mhz"))


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.cpu = {}

    def simulate(self, name, text):
        log, seconds = spice.run(self.folder, name, text)
        self.cpu[name] = seconds
        return log

    def path(self, name):
        return os.path.join(self.folder, name)

    # fits

    def fit(self):
        log = self.simulate("noise", decks.noise_deck(self.header, self.netlist))
        base = spice.printed(log, "sh_rest")
        vbl = spice.printed(log, "vbl_rest")
        rep = spice.printed(log, "rep_rest")

        self.simulate("pulses", decks.pulses_deck(self.header, self.netlist))
        time, wave = load(self.path("pulses.dat"), ["csa_out", "sh_out", "vbl"])
        (small_time, small), (large_time, _), (overload_time, _) = decks.PULSES
        floor = float(np.min(wave["csa_out"][(time > overload_time) & (time < decks.SUM_STEP[0])]))
        csa = fit_csa(time, wave["csa_out"], small_time, small, floor)
        resistance = transresistance(time, wave["sh_out"], *decks.SUM_STEP)
        swing = float(np.max(wave["sh_out"][time > decks.SUM_RAIL[0]]))
        shaper = fit_shaper(time, wave["csa_out"], wave["sh_out"], small_time, resistance, swing, base)

        # the track-and-hold, driven by the 100 fC pulse's csa and shaper outputs as simulated
        csa_time = decks.hold_pulse_grid()
        csa_fall = at(time, wave["csa_out"], large_time) - np.interp(large_time + csa_time, time, wave["csa_out"])
        sh_rise = np.interp(large_time + csa_time, time, wave["sh_out"]) - at(time, wave["sh_out"], large_time)
        self.simulate("hold", decks.hold_deck(self.header, self.netlist, rep, base, csa.rest, csa_time, csa_fall,
                                              sh_rise))
        hold_time, hold_wave = load_hold(self.path("hold.dat"))
        hold = fit_hold(hold_time, hold_wave, self.vdd, csa_time, csa_fall, decks.HOLD_TRACK, decks.HOLD_PULSE,
                        decks.HOLD_DIP, decks.HOLD_STUCK, decks.HOLD_FROZEN, decks.HOLD_LONE, decks.HOLD_FALLS,
                        decks.HOLD_DISABLED)

        # the buffer is driven by the 100 fC pulse as the shaper gave it
        pulse_time = np.arange(0, 199 * NS, 0.5 * NS)
        pulse_rise = np.interp(large_time + pulse_time, time, wave["sh_out"]) - at(time, wave["sh_out"], large_time)
        self.simulate("buffer", decks.buffer_deck(self.header, self.netlist, rep, pulse_time, pulse_rise))
        time, wave = load(self.path("buffer.dat"), ["in", "blh", "vbl"])
        buffer = fit_buffer(time, wave["in"], wave["blh"], decks.BUFFER_STEP, decks.BUFFER_TRAIN,
                            decks.BUFFER_PLATEAU, decks.BUFFER_BELOW)

        self.simulate("gm", decks.gm_deck(self.header, self.netlist, rep))
        runs = {}
        for k, error in enumerate(decks.GM_ERRORS):
            time, wave = load(self.path(f"gm{k}.dat"), ["current", "in"])
            runs[error] = (time, wave["current"])
        gm = fit_transconductor(runs, decks.GM_RELEASE, decks.GM_STOP)

        self.simulate("comparator", decks.comparator_deck(self.header, self.netlist, rep))
        sweeps = {}
        for code in decks.COMPARATOR_CODES:
            level, wave = load(self.path(f"comparator_code{code}.dat"), ["comp"])
            sweeps[code] = (level, wave["comp"])
        time, wave = load(self.path("comparator_triangle.dat"), ["in", "comp"])
        triangle = (time, wave["in"], wave["comp"])
        time, wave = load(self.path("comparator_pulse.dat"), ["in", "comp"])
        pulse = (time, wave["in"], wave["comp"])
        comparator, dac = fit_comparator(sweeps, triangle, pulse, self.vdd)

        freq, spectrum = load(self.path("noise.dat"), ["input", "output"])
        noise = output_noise(freq, spectrum["output"])
        return Chain(csa, shaper, buffer, gm, comparator, dac, noise, vbl, hold)

    # the transistor trains

    def transistor_shift(self, period, name):
        self.simulate(name, decks.train_deck(self.header, self.netlist, period, name))
        time, wave = load(self.path(f"{name}.dat"), ["sh_out", "blh", "vbl", "blh_in"])
        last = decks.TRAIN_FIRST + (decks.TRAIN_COUNT - 1) * period
        before = at(time, wave["sh_out"], decks.TRAIN_FIRST - SHIFT_BEFORE)
        after = at(time, wave["sh_out"], last + SHIFT_AFTER)
        return abs(after - before)


def parameters(chain):
    """The fitted parameters as figures, in the units they are read in."""
    csa, shaper, buffer, gm = chain.csa, chain.shaper, chain.buffer, chain.gm
    peak, peaking = chain.peak(4e-15)
    return {
        "gain_mv_fc": peak / 4e-15 * 1e-12,
        "peaking_ns": peaking / NS,
        "enc_e": chain.enc_electrons(),
        "noise_uv": chain.noise.rms() * 1e6,
        "csa_cf_ff": csa.cf * 1e15,
        "csa_decay_ns": csa.tau_decay / NS,
        "csa_rise_ns": csa.tau_rise / NS,
        "csa_room_mv": csa.room * 1e3,
        "shaper_gain": shaper.gain,
        "shaper_rsh_kohm": shaper.transresistance / 1e3,
        "shaper_tau_ns": shaper.tau_shape / NS,
        "shaper_filter_ns": shaper.tau_filter / NS,
        "shaper_swing_mv": (shaper.swing - shaper.base) * 1e3,
        "slew_up_v_per_us": buffer.slew_up * 1e-6,
        "slew_down_v_per_us": buffer.slew_down * 1e-6,
        "slew_ratio": buffer.slew_down / buffer.slew_up,
        "buffer_tau_ns": buffer.tau_linear / NS,
        "buffer_gain_tau_ns": buffer.tau_gain / NS,
        "buffer_overload_mv": buffer.overload * 1e3,
        "buffer_dump_mv": buffer.dump * 1e3,
        "buffer_offset_mv": buffer.offset * 1e3,
        "gm_rate_ua_per_us_mv": gm.rate * 1e6 * 1e-6 * 1e-3,
        "gm_offset_mv": gm.offset * 1e3,
        "gm_low_ua": gm.low * 1e6,
        "gm_high_ua": gm.high * 1e6,
        "loop_crossover_khz": chain.loop_crossover() / 1e3,
        "comparator_trip_mv": chain.comparator.trip * 1e3,
        "comparator_run_shift_mv": chain.comparator.run_shift * 1e3,
        "comparator_hysteresis_mv": chain.comparator.hysteresis * 1e3,
        "comparator_delay_ns": chain.comparator.delay / NS,
        "dac_step_mv": chain.dac.step * 1e3,
        "hold_threshold_mv": chain.hold.threshold * 1e3,
        "hold_latency_ns": chain.hold.latency / NS,
        "hold_stretch_ns": chain.hold.stretch / NS,
        "hold_bound_ns": chain.hold.bound / NS,
        "hold_track_ns": chain.hold.tau_track / NS,
        "hold_error_mv": chain.hold.error * 1e3,
        "hold_release_mv": chain.hold.release * 1e3,
    }


def report(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        sys.exit(f"model bench: {error} is not set; run it through signoff sim")
    try:
        chain = bench.fit()
        chain.save(os.path.join(folder, "model.json"))
        for name, value in parameters(chain).items():
            report(name, value)
        report("inl_pct", chain.linearity(INL_CHARGES)[1])
        report("fit_cpu_s", sum(bench.cpu.values()))
        for period, figure, label in TRAINS:
            transistor = bench.transistor_shift(period, f"train_{int(round(period / NS))}ns")
            model = chain.baseline_shift(decks.TRAIN_FIRST, period, decks.TRAIN_COUNT, decks.TRAIN_CHARGE)
            report(f"{label}_transistor_mv", transistor * 1e3)
            report(f"{label}_model_mv", model * 1e3)
            report(figure, abs(model - transistor) * 1e3)
        report("cpu_s", sum(bench.cpu.values()))
    except (MeasureError, ValueError, OSError) as error:
        sys.exit(f"model bench: {error}")


if __name__ == "__main__":
    main()
