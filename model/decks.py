"""ngspice decks of the block simulations the model is fitted to, and of the transistor train."""
import os

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
US = 1e-6
NS = 1e-9

# pulse deck: 4 fC, 100 fC and 1 pC, then 1 uA into the summing node, then a ramp of current out
# of it that takes the shaper's output to its highest
PULSES = ((0.2 * US, 4e-15), (0.5 * US, 100e-15), (0.8 * US, 1e-12))
SUM_STEP = (1.4 * US, 1e-6)
SUM_RAIL = (1.8 * US, 2.1 * US, -150e-6)
PULSES_STOP = 2.2 * US

# buffer deck, input against vbl: 1 mV down and back, twenty 100 fC pulses, 100 mV up for 2 us,
# then 40 mV below rest so that c_l falls at its capped rate
BUFFER_STEP = (1.0 * US, 2.0 * US, -1e-3)
BUFFER_TRAIN = (2.5 * US, 200 * NS, 20)
BUFFER_PLATEAU = (7.0 * US, 9.0 * US, 0.1)
BUFFER_BELOW = (9.0 * US, 10.0 * US, -0.04)
BUFFER_STOP = 10.0 * US

# transconductor deck: released from park, then each input step against the reference
GM_RELEASE = 0.2 * US
GM_STOP = 5.0 * US
GM_ERRORS = (2e-3, -2e-3, 50e-3, -50e-3)

# comparator deck: dc sweeps of the input against vbl while calibrating, at codes 0, 63 and 32,
# coarse then fine about the coarse trip
COMPARATOR_SWEEP = (-30e-3, 30e-3, 1e-3)
COMPARATOR_FINE = (1e-3, 10e-6)
COMPARATOR_CODES = (0, 63, 32)
TRIANGLE = (0.8e-3, 2.8e-3, 6 * US)
OVERDRIVE = 5e-3

# hold deck, the cell alone: the csa's output falls as after the 100 fC pulse of the pulse deck,
# or as after a smaller one; the comparator's output is a bench source
# the shaper's output steps up and back while tracking: (up, back, size)
HOLD_TRACK = (0.3 * US, 0.8 * US, 10e-3)
# a 100 fC pulse at 1.5 us, the comparator high 7 to 75 ns after it: latency, stretch, the switch's
# injection and its step as the hold ends
HOLD_PULSE = (1.5 * US, 7 * NS, 75 * NS)
# the same at 2 us with the shaper's output as the pulse deck gave it, dip and all: the held error
HOLD_DIP = (2.0 * US, 7 * NS, 75 * NS)
# a 100 fC pulse at 2.5 us, the comparator stuck high from 7 ns after it to 4 us: the bound; the
# shaper's output steps up while holding (up, back, size)
HOLD_STUCK = (2.5 * US, 7 * NS, 4.0 * US)
HOLD_FROZEN = (2.55 * US, 3.3 * US, 10e-3)
# the comparator alone, high for 75 ns at 4.5 us
HOLD_LONE = (4.5 * US, 75 * NS)
# falls of 4 to 100 mV, each 0.5 us after the one before, from 5.5 us: the threshold
HOLD_FALLS = (5.5 * US, 0.5 * US, tuple(np.arange(4, 101, 2) * 1e-3))
# not counting from 30.5 us, a 100 fC pulse at 31 us with the comparator high 7 to 75 ns after it
HOLD_DISABLED = (30.5 * US, 31.0 * US)
HOLD_STOP = 31.6 * US
# how long a pulse of the csa's output is sent: it is cut to its rest there
HOLD_PULSE_LENGTH = 150 * NS

# transistor trains: 100 fC x 100 from 1 us
TRAIN_FIRST = 1.0 * US
TRAIN_COUNT = 100
TRAIN_CHARGE = 100e-15


def analog_channel():
    """The channel's netlist without its logic: the analog blocks and wire loads, flat, so that
    the benches drive pd, cal, park, acq and the trim code themselves."""
    path = os.path.join(ROOT, "blocks", "ec_channel.sp")
    with open(path) as handle:
        lines = handle.read().splitlines()
    body, inside, dropped = [], False, False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
            continue
        if word == ".ends":
            break
        if word.startswith("+"):
            if inside and not dropped:
                body.append(line)
            continue
        # the co-simulated logic and its bridges
        dropped = word.startswith("a") or word == ".model"
        if inside and word and not dropped:
            body.append(line)
    if not any(line.lower().startswith("xcsa") for line in body):
        raise RuntimeError(f"{path}: no csa instance found")
    return "\n".join(body)


def reference(rep):
    """The bias generator, its replica node held at the level the channel's operating point gave
    it, so that vbl and vblp sit where they do in the channel without the csa's own run time."""
    return ("xbias pd ib_csa1 ib_csa2 ib_csasf ib_shaper ib_buffer ib_gm ib_comparator ib_dac rep vbl vblp "
            f"vdd vss ec_bias\nvrep rep 0 dc {rep:.9g}")


def head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\nvss vss 0 0\nvdd vdd 0 {{vdd}}\n"


def modes(park=False, cal=False):
    """Logic levels held as in the counting state (or parked, or calibrating); code 32; vth 2 mV
    over vbl. done is high only while counting."""
    level = lambda on: "{vdd}" if on else "0"
    return "\n".join([
        "vpd pd 0 0",
        f"vcal cal 0 {level(cal)}",
        f"vpark park 0 {level(park)}",
        "vacq acq 0 0",
        f"vdone done 0 {level(not (park or cal))}",
        "vt5 trim5 0 {vdd}",
        "vt4 trim4 0 0", "vt3 trim3 0 0", "vt2 trim2 0 0", "vt1 trim1 0 0", "vt0 trim0 0 0",
        "bvth vths 0 v = v(vbl) + 2m",
        "rvth vths vth 1k",
    ])


def triangle_pwl(pulses):
    """PWL points of triangular current pulses 2 ns wide: (start, charge) pairs."""
    points = ["0 0"]
    for start, charge in pulses:
        peak = charge / 1e-9
        points += [f"{start:.6g} 0", f"{start + 1e-9:.6g} {peak:.6g}", f"{start + 2e-9:.6g} 0"]
    return " ".join(points)


def pulses_deck(header, netlist):
    """Csa and shaper: the channel parked, so the baseline holder neither moves nor corrects."""
    step_time, step = SUM_STEP
    rail_start, rail_stop, rail = SUM_RAIL
    return head("model fit: csa and shaper pulse response, baseline holder parked", header, netlist) + f"""
{analog_channel()}
{modes(park=True)}
cdet in vss 5p
iq 0 in pwl({triangle_pwl(PULSES)})
isum 0 sum pwl(0 0 {step_time:.6g} 0 {step_time + 1e-9:.6g} {step:.6g} {rail_start:.6g} {step:.6g} {rail_stop:.6g} {rail:.6g})
.options klu
.control
save v(csa_out) v(sh_out) v(vbl)
tran 0.1n {PULSES_STOP:.6g} 0 0.25n
wrdata pulses.dat v(csa_out) v(sh_out) v(vbl)
.endc
.end
"""


def buffer_stimulus(pulse_time, pulse_rise):
    """PWL of the buffer's input against vbl: the step, a train of the given pulse, the plateau."""
    points = [(0.0, 0.0)]
    start, back, size = BUFFER_STEP
    points += [(start, 0.0), (start + 1e-9, size), (back, size), (back + 1e-9, 0.0)]
    first, period, count = BUFFER_TRAIN
    # the pulse is cut where it starts and ends at rest, so the train stays on one baseline
    rise = np.asarray(pulse_rise) - pulse_rise[0]
    rise[-1] = 0.0
    for k in range(count):
        points += [(first + k * period + t, v) for t, v in zip(pulse_time, rise)]
    up, down, size = BUFFER_PLATEAU
    points += [(up, 0.0), (up + 1e-9, size), (down, size)]
    start, _, below = BUFFER_BELOW
    points += [(start + 1e-9, below)]
    return points


def buffer_deck(header, netlist, rep, pulse_time, pulse_rise):
    """The baseline holder's buffer alone on its bias, input from vbl plus a stimulus."""
    points = buffer_stimulus(pulse_time, pulse_rise)
    rows = "\n".join(f"+ {t:.9g} {v:.6g}" for t, v in points)
    return head("model fit: baseline holder buffer, steps, pulses and slewing", header, netlist) + f"""
{reference(rep)}
xbuffer in blh blh vblp acq park ib_buffer vdd vss ec_blh_buffer
cw_blh blh vss 0.05p
cw_vbl vbl vss 0.3p
cw_vblp vblp vss 0.1p
vpd pd 0 0
vpark park 0 0
vacq acq 0 0
vstim stim 0 pwl(
{rows}
+ )
bin ins 0 v = v(vbl) + v(stim)
rin ins in 1.1k
cw_sh in vss 0.25p
.control
save v(in) v(blh) v(vbl)
tran 0.5n {BUFFER_STOP:.6g} 0 2n
wrdata buffer.dat v(in) v(blh) v(vbl)
.endc
.end
"""


def hold_stimulus(pulse_time, pulse_fall, pulse_rise):
    """PWL points of the hold deck's sources, against their rests: the shaper's output (in, the
    pulse's rise), the csa's output (trig, the pulse's fall below its rest, scaled to each fall),
    the comparator's output (comp, as a share of vdd) and counting (en, as a share of vdd)."""
    pulse_time = np.asarray(pulse_time, dtype=float)
    # the pulses are cut where they start and end at rest, so each one leaves the coupling as it was
    fall = np.asarray(pulse_fall, dtype=float) - pulse_fall[0]
    fall[-1] = 0.0
    rise = np.asarray(pulse_rise, dtype=float) - pulse_rise[0]
    rise[-1] = 0.0
    peak = float(np.max(fall))

    def pulse(start, size):
        return [(start + t, -v * size / peak) for t, v in zip(pulse_time, fall)]

    def high(start, stop):
        return [(start, 0.0), (start + 0.2 * NS, 1.0), (stop, 1.0), (stop + 0.2 * NS, 0.0)]

    def step(up, back, size):
        return [(up, 0.0), (up + 1 * NS, size), (back, size), (back + 1 * NS, 0.0)]

    trig, comp = [(0.0, 0.0)], [(0.0, 0.0)]
    start, on, off = HOLD_PULSE
    trig += pulse(start, peak)
    comp += high(start + on, start + off)
    start, on, off = HOLD_DIP
    trig += pulse(start, peak)
    comp += high(start + on, start + off)
    shaped = [(start + t, v) for t, v in zip(pulse_time, rise)]
    start, on, stop = HOLD_STUCK
    trig += pulse(start, peak)
    comp += high(start + on, stop)
    start, length = HOLD_LONE
    comp += high(start, start + length)
    first, period, falls = HOLD_FALLS
    for k, size in enumerate(falls):
        trig += pulse(first + k * period, size)
    stop, start = HOLD_DISABLED
    _, on, off = HOLD_PULSE
    trig += pulse(start, peak)
    comp += high(start + on, start + off)
    shaper = [(0.0, 0.0)] + step(*HOLD_TRACK) + shaped + step(*HOLD_FROZEN)
    en = [(0.0, 1.0), (stop, 1.0), (stop + 0.2 * NS, 0.0)]
    return {"in": shaper, "trig": trig, "comp": comp, "en": en}


def hold_pulse_grid():
    """Times from a pulse's start at which the csa's fall is sent: fine over its edge, then coarser."""
    return np.concatenate([np.arange(0, 20 * NS, 0.25 * NS), np.arange(20 * NS, HOLD_PULSE_LENGTH, 1 * NS)])


def hold_deck(header, netlist, rep, rest, csa_rest, pulse_time, pulse_fall, pulse_rise):
    """The baseline holder's track-and-hold alone on the buffer's bias line, between sources at
    the shaper's output (its rest, rising as pulse_rise once) and the csa's output (its rest,
    falling as pulse_fall), with the buffer's input as its load, as in the hold block bench. The
    hold is read on the cell's node hold, as that bench reads it."""
    points = hold_stimulus(pulse_time, pulse_fall, pulse_rise)
    unit = "ib_buffer ib_buffer vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    units = "\n".join(f"xd{k} {unit}" for k in range(10))
    levels = {"in": f"{rest:.9g}", "trig": f"{csa_rest:.9g}", "comp": "0", "en": "0"}
    sources = []
    for name, rows in points.items():
        scale = "v(vdd) * " if name in ("comp", "en") else ""
        text = "\n".join(f"+ {t:.9g} {v:.6g}" for t, v in rows)
        sources.append(f"vs_{name} s_{name} 0 pwl(\n{text}\n+ )\n"
                       f"b{name} {name} 0 v = {levels[name]} + {scale}v(s_{name})")
    return head("model fit: baseline holder's track-and-hold, trigger, stretch, bound and injection",
                header, netlist) + f"""
{reference(rep)}
xhold in trig comp en out ib_buffer vdd vss ec_blh_hold
* the buffer's bias line: its ten 1/2 nmos units
{units}
* the buffer's input (its level shifter's gate) and the wire to it
cbuf out vss 50f
cw_blhin out vss 0.02p
cw_vbl vbl vss 0.3p
cw_vblp vblp vss 0.1p
vpd pd 0 0
{chr(10).join(sources)}
.control
save v(in) v(trig) v(comp) v(en) v(out) v(xhold.hold)
tran 0.1n {HOLD_STOP:.6g} 0 0.5n
wrdata hold.dat v(in) v(trig) v(comp) v(en) v(out) v(xhold.hold)
.endc
.end
"""


def gm_deck(header, netlist, rep):
    """The transconductor on its bias, its output into the summing node held at vbl."""
    runs = []
    for k, error in enumerate(GM_ERRORS):
        runs.append(f"alter verror dc = {error:.6g}\ntran 1n {GM_STOP:.6g} 0 5n\nwrdata gm{k}.dat i(vsum) v(in)")
    release = GM_RELEASE
    return head("model fit: baseline holder transconductor, input steps from park", header, netlist) + f"""
{reference(rep)}
xgm in vbl sum park ib_gm vdd vss ec_blh_gm
cw_vbl vbl vss 0.3p
vpd pd 0 0
vpark park 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 1e-9:.6g} 0)
verror in vbl dc 0
esum held 0 vbl 0 1
vsum sum held 0
cw_sum sum vss 0.05p
.control
save i(vsum) v(in)
{chr(10).join(runs)}
.endc
.end
"""


def comparator_deck(header, netlist, rep):
    """Comparator and trim dac on their bias: trips while calibrating at three codes, the trip and
    hysteresis while counting at code 32 from a slow triangle, and the delay at 5 mV overdrive."""
    low, high, step = COMPARATOR_SWEEP
    reach, fine = COMPARATOR_FINE
    sweeps = []
    for code in COMPARATOR_CODES:
        bits = [(code >> k) & 1 for k in range(6)]
        sweeps += [f"alter vt{k} dc = {'$vv' if bit else '0'}" for k, bit in enumerate(bits)]
        sweeps.append(f"dc vdcn {low:.6g} {high:.6g} {step:.6g}")
        sweeps.append(f"meas dc coarse{code} when v(comp)=$half rise=1")
        sweeps.append(f"let low = coarse{code} - {reach:.6g}\nlet high = coarse{code} + {reach:.6g}")
        sweeps.append('set low = "$&low"\nset high = "$&high"')
        sweeps.append(f"dc vdcn $low $high {fine:.6g}")
        sweeps.append(f"wrdata comparator_code{code}.dat v(comp)")
    start, span, rise = TRIANGLE
    return head("model fit: comparator and trim dac, trips, hysteresis and delay", header, netlist) + f"""
{reference(rep)}
xcomparator inp vth vbl cal trp trn comp ib_comparator vdd vss ec_comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 cal trp trn ib_dac vdd vss ec_trim_dac
cw_vbl vbl vss 0.3p
cw_trp trp vss 0.05p
cw_trn trn vss 0.05p
ccomp comp vss 20f
vpd pd 0 0
vcal cal 0 {{vdd}}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 {{vdd}}
vvth vth vbl dc 2m
* input against vbl: a level, a triangle of height span over {rise / US:g} us up and down, a cr-rc pulse
vdcn dcn 0 0
vspan span 0 0
vamp amp 0 0
bin ins vbl v = v(dcn) + v(span) * (time < {rise:.6g} ? time / {rise:.6g} : max(0, 2 - time / {rise:.6g})) + (time > 20n ? v(amp) * (time - 20n) / 12n * exp(1 - (time - 20n) / 12n) : 0)
rin ins inp 200
.control
op
let vv = v(vdd)
let half = vv / 2
set vv = "$&vv"
set half = "$&half"
{chr(10).join(sweeps)}
meas dc trip32 when v(comp)=$half rise=1
* counting at code 32: a triangle from the search trip, 0.33 mV/us
alter vcal dc = 0
let level = trip32 + {start:.6g}
set level = "$&level"
alter vdcn dc = $level
alter vspan dc = {span:.6g}
tran 1n {2 * rise:.6g} 0 2n
wrdata comparator_triangle.dat v(ins,vbl) v(comp)
meas tran rise_time when v(comp)=$half rise=1
let amplitude = $level + {span:.6g} * rise_time / {rise:.6g} + {OVERDRIVE:.6g}
alter vdcn dc = 0
alter vspan dc = 0
alter vamp dc = amplitude
tran 0.05n 150n
wrdata comparator_pulse.dat v(ins,vbl) v(comp)
.endc
.end
"""


def noise_deck(header, netlist):
    """The channel in the counting state: rest levels, then .noise against vbl (sparse solver)."""
    return head("model fit: channel noise in the counting state", header, netlist) + f"""
{analog_channel()}
{modes()}
cdet in vss 5p
iq 0 in dc 0 ac 1
.control
op
let sh_rest = v(sh_out)
let vbl_rest = v(vbl)
let rep_rest = v(rep)
echo "sh_rest = $&sh_rest"
echo "vbl_rest = $&vbl_rest"
echo "rep_rest = $&rep_rest"
noise v(sh_out,vbl) iq dec 20 1k 1g
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
"""


def train_deck(header, netlist, period, name):
    """The channel's analog blocks in the counting state from their operating point, 100 fC x 100."""
    stop_pulses = TRAIN_FIRST + TRAIN_COUNT * period
    stop = TRAIN_FIRST + (TRAIN_COUNT - 1) * period + 400 * NS
    peak = TRAIN_CHARGE / 1e-9
    return head(f"model bench: analog channel in the counting state, 100 fC x 100 every {period / NS:g} ns",
                header, netlist) + f"""
{analog_channel()}
{modes()}
cdet in vss 5p
itrain 0 in pulse(0 {peak:.6g} {TRAIN_FIRST:.6g} 1n 1n 1p {period:.6g})
istop 0 in pulse(0 {-peak:.6g} {stop_pulses:.6g} 1n 1n 1p {period:.6g})
.options klu
.control
save v(sh_out) v(blh) v(vbl) v(blh_in)
tran 1n {stop:.6g} 0 5n
wrdata {name}.dat v(sh_out) v(blh) v(vbl) v(blh_in)
.endc
.end
"""
