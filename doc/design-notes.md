# Design notes

Each entry is a failure met while designing the first cut: what was seen, its cause and the fix.
Figures name the run that gave them; all are schematic simulations.

## Charge-sensitive amplifier

**The load had no cascode, and M1 was in moderate inversion.** The first cut's load was one pmos
(320/4), and M1 was 32 units of 10/0.15 at 300 uA, gm/I_D 18.7 /V; at ss, 1.62 V, 0 C the high
node sat 0.344 V below vdd, room for one device only. The rework (csa block bench, schematic,
`signoff sim signoff/local/blocks.toml csa --corner C`):

- M1 is 100 units at 360 uA: gm/I_D 22.5 at tt, 27 C, 24.1 at ss, 0 C, 20.0 at 85 C.
- The load is xm4 320/1.5 cascoded by xm5 320/0.5 in weak inversion. The cascode's gate comes
  from one xm5 unit at 5 uA under 40 kOhm, so xm4 keeps about 0.2 V across it. The I1 reference
  is cascoded the same way.
- The follower is an lvt nmos of 240 um with its body on its source (its own p-well in a deep
  n-well), so no body effect: the high node rests 0.45 V below vdd at ss, 0 C (0.78 V at tt).
- Headroom, |vds| - |vdsat|, at rest and at the peak of a -100 fC pulse:

  | corner | xm4 at rest | xm4 at -100 fC | xm5 at rest | xm5 at -100 fC | -100 fC step |
  |---|---|---|---|---|---|
  | tt, 27 C | 81 mV | 62 mV | 477 mV | 215 mV | 97 % |
  | ss, 1.62 V, 0 C | 94 mV | 38 mV | 153 mV | -49 mV | 88 % |
  | ss, 1.62 V, 85 C | 89 mV | 59 mV | 258 mV | 22 mV | 93 % |
  | ff, 1.98 V, 85 C | 57 mV | 41 mV | 885 mV | 616 mV | 101 % |

  (rest figures at tt, ss and ff of the first rework step at 300 uA; -100 fC figures at 360 uA.)
  So at ss, 0 C a -100 fC pulse lifts the high node until xm5 is 49 mV into triode at the peak,
  and the CSA's step falls 12 % short for that pulse. That is the budget for the upward swing: the
  -100 fC pulse in the 4 fC train still costs no count (train at ss, row count: 0).
- Phase margin at 5 pF: 66 to 81 deg over tt, ss, ss hot and ff (csa bench); the loops bench
  gives 67.1 at ss and 83.0 at ff.

**Cf 0.333 pF with Rf 36 kOhm and Rin 6.75 kOhm.** Rf Cf stays 12 ns (Rf is now 34.5 kOhm, for the
extracted core's peaking time; Drawn core). Rf's noise current falls as
1/Rf, and Rin follows Rf so that the gain, which goes as Rf/(Rin Csh), stays put: 1.00 to 1.18
mV/fC over the three corners and temperatures (pulse bench). The CSA's step per charge rises to
2.1 mV/fC, so it is linear within 5 % up to 91 fC at ff (175 fC at ss), and the shaped peak to
143 fC at ff; pulse.csa_floor_mv keeps 163 to 213 mV of room beyond the 100 fC step (whole run of
commit 9c39501, extracted core). With Cf
smaller the CSA rises more slowly, and the peaking time at ss, 85 C reached 24.94 ns; Cc went from
0.15 to 0.12 pF and M1's current from 300 to 360 uA, which brought it to 24.40 ns.

**The vbl replica.** It is 10 units of M1, diode-connected, fed 37.4 uA (4 % denser than M1) and
drawn beside M1 in the CSA; the bias generator feeds it and filters its level. csa_out - vbl is
-1.6 to +2.6 mV over ss, ss hot and ff (csa bench, replica_offset_mv). In 8 mismatch samples at
ss the comparator had been low at least 1.18 us when done rose, and the shaper was within 1.02 mV
of its final value (mc, ss, 8 samples).

## Shaper

**The first shaper OTA had positive feedback.** The summing node went to the pair side whose drain
drives the second stage, so the loop was regenerative and the output did not move for a 4 fC pulse
(shaper block bench, tt). Fix: `sum` on the mirror's diode side, `vbl` on the other.

**Open-loop gain of 28 dB.** The 0.35 um lvt pair had 0.3 V across it and a drain conductance of
0.1 mS, so the first stage gave a gain of 7 (operating point of the shaper block bench, tt). Fix:
0.5 um pair 80 um wide with its body on its source, loads widened to drop their V_GS; 41 dB open
loop, and the closed-loop gain error fell to 3 %.

**Parking Rin on vbl moved vbl by 30 mV.** During the search Rin's CSA end was tied to vbl; the
shaper's input offset then drove 0.5 uA through Rin into vbl's 60 kOhm filter (static op of the
loop netlist, ff). Fix: the switch shorts Rin instead, so nothing flows.

## Baseline holder

**A single current-limited stage cannot be both slew-limited and fast.** The first buffer was a
current-mirror OTA whose output currents were the slew limits. Its bandwidth is bounded by
SR/(2 pi n U_T), 40-55 kHz here (buffer block bench, all corners), below the 150 kHz the
baseline loop needs. Fix: a gain stage of about 7 ahead of a follower whose drain current is
capped (the structure of the reference thesis, "Fast binary front-end", section 5.3), with
the common mode of the gain stage held at a replica of the follower's level.

**Load-to-tail mismatch became offset.** With the gain stage's loads set by unit count, CLM left
them 10 % above half the tail at ff, 85 C, and the excess crossed the 200 kOhm pair: 11 mV of
systematic offset (buffer block bench, ff). Fix: a slow common-mode loop trims one load unit a
side.

**The common-mode loop latched at power-up.** From power-down the loads started off, the tail
pulled both outputs to 0.05 V, the replica level was dragged down through the resistors and the
loop's own pair had no headroom to recover (whole-channel wake run, tt). Fix: four of five load
units a side are fixed, so the outputs cannot collapse.

**The buffer's replica moved vbl.** Its 2.5 uA flowed into the park node, which is the bias
generator's replica diode, and shifted vbl by 12 mV. Fix: two sink units return the current.

**Idle acq units leaked 180 nA at ff, 85 C.** The acq switches sat on the source side of lvt
units that stayed weakly on (buffer block bench, ff). Fix: switches on the drain side, standard vt.

**The integrator's pmos pair was in triode.** The integrator output rests near 0.9 V, above what
a pmos pair at a 0.6 V input common mode leaves; its dc gain was about 25 and the loop crossed at
30 kHz (loop-gain run, tt). Fix: nmos pair, then longer devices and nmos cascodes; dc gain near
1500 at every corner, crossover 160 kHz with 1.4 pF.

**The baseline moved with the detector's current.** With an integrator gain of 184, the 2.5 uA
that a 100 fC train at 5 MHz draws through Rf and Rin moved the baseline by 0.8 mV. The cascodes
above cut this to about 0.1 mV.

**Baseline shift under a 100 fC train.** At 0.02 V/us up and 0.05 V/us down (the first-cut
rates), C_L stayed 2.7 mV over the baseline under a 100 fC train at 5 MHz, so the baseline sat
2 to 3 mV low (train run, tt). About a third of each pulse's climb is charge dumped from the
capped drain node when the cap engages, the rest is the up-slew and the gain stage's overload
recovery. Lowering the up rate cut the shift, but then a -100 fC pulse, which the buffer follows
down, took longer to climb back and lifted the baseline 2.6 mV for 1.5 us, over the threshold,
so seven 4 fC pulses were lost (train run, tt). The two effects pull the slew rates apart; the
buffer ran at 0.007 V/us up and 0.055 V/us down with one small cap device (block bench, tt; now
0.008 and 0.06, see the mismatch entry below). Some of the ten 4 fC pulses right after the 100 fC
train are still lost at every corner (3 to 8 of ten, whole run of commit b380e7a); that case is
its own row, count_after_burst, met since by the track-and-hold (below).

**The charge dumped from the cap's node was not the larger part of the shift.** At rest the
cap's surplus over the sink had nowhere to go, so `top` sat near vdd with the 0.588/20 cap device
in triode, and its channel charge was dumped into C_L each time the cap engaged. A pmos clamp from
`top` to a 112 nA sink, gated by `out`, now holds `top` near out + 0.45 V at rest and keeps the
cap in saturation. The shift fell from 3.15 to 2.46 mV at tt (train). With the rates kept, that
is as far as cutting the dump goes. Run against an ideal baseline loop, the buffer gave 2.2 mV at
tt with the clamp, and 1.07 mV when the up-slew unit was nearly switched off. So the up current
during each pulse gives about 1.2 mV, and the charge it does not explain gives about 0.9 mV. Three
attempts that did not help (same run, tt): a gain stage with 2 or 3 times the current (2.17 and
2.44 mV), because the stage overloads further on each pulse; a wider or body-tied clamp (2.2 to
2.3 mV); and a 1/0.5 follower (2.11 mV), which costs offset. A 20 fF capacitor added on `top`
raised the shift by 2.7 mV, so that node must stay small in layout.

**What the present buffer can reach, on the model.** The fitted model (commit f9ddc1e, fits at tt,
ss and ff on the extracted core) splits the climb per 100 fC pulse into the capped up-slew, the
dump as the cap engages and the gain stage's lag, about a third each (per pulse at tt: 0.51, 0.53
and 0.31 mV; ss 0.29, 0.39 and 0.21 mV). The model's shift 200 ns after the burst is 3.93, 6.20
and 2.92 mV at tt, ss and ff (transistors 3.77, 5.67 and 2.86 mV). The shift is the train's
settled state, so the loop's crossover does not move it: from half to eight times the
transconductor's rate the shift changed by 0.02 mV or less, while the lift after a -100 fC pulse
grew with it. Over 1,200 points a corner (up-slew 1/8 to 3 times, down-slew 1/4 to 2 times, dump 1
to 0, crossover 1/2 to 8 times) no point reached 0.8 mV at any corner; the nearest (up 1/8, down
1/4, no dump, crossover 63 kHz) gave 0.98, 2.10 and 0.71 mV and still lost six pulses at ss.
Points that pass everywhere also need the gain stage's lag cut to a quarter (about 7 ns) and the
dump to a quarter, which the buffer's structure does not allow: more gain-stage current made the
shift worse before (above).

**Fourth attempt: the slew bank halved.** Three of the six units that feed the slew bank removed
(150 nA in place of 300 nA), which halves both slews and the clamp's sink. On transistors the shift
rose from 3.77 to 4.56 mV at tt, six pulses were still lost, and the baseline moved 5.9 mV against
vbl because the follower's current no longer matched its replica (train bench at tt, a scratch
copy with the schematic and its extracted netlist both changed; not kept). The model had predicted
3.18 mV: the down-slew current is also the follower's bias and sets the buffer's linear time
constant, which the model's buffer treats as independent. With that time constant scaled as the
down current to the power -0.68 (fitted on this one run) the model gives 4.32 mV. Sweeps and
records on the model must tie the two before they are used to size the buffer.

**A gated holder with a delay at its input (reviewed, not built).** The only change the model passes at
every corner isolates C_L while the comparator is high (its output plus 2 ns), keeps the gain
stage's own loop closed, delays the buffer's input by 8 to 12 ns so the dump and the first climb
do not reach C_L before the gate shuts (G1), and releases the gate after at most 200 ns: 0.29 to
0.42, 0.48 to 0.60 and 0.25 to 0.36 mV at tt, ss and ff, no pulse lost, the -100 fC case clean,
and the 10 MHz shift 1.6 to 5.0 mV. Without the delay it gives 1.51, 2.30 and 0.94 mV and loses six
at ss, as G1 and G2 found. It rests on an assumption the model cannot settle: the gain stage must
stay linear while C_L is held; if it overloads the shift returns to 2.7 to 5.2 mV. A plain RC
filter in place of the delay gives 0.8 to 1.5 mV with four errors at ff. Its design review (D1 to
D6 in the review table) ran the buffer and the comparator at block level: with the output
isolated the gain stage overloads on every pulse, and the comparator falls while the delayed
input is still 2.9 to 3.5 mV up, so the plan as written leaves 0.9 to 2.3 mV after the burst at
ss. A track-and-hold on the delayed input, with C_L left connected and the release 25 to 30 ns
after the comparator falls, gave 0.008 to 0.025 mV a pulse there; it needs a delay that meets its
time-domain requirement without slowing the shaper's output (D5, D6), the gate in the model (G3),
and a transistor prototype before it is built.

**Fifth attempt, built: a track-and-hold at the buffer's input, opened by a trigger on the CSA's
output (ec_blh_hold).** No delay line meets the gated holder's need: ideal Bessel delays of order 2
to 5 and 10 to 16 ns, run on the shaper's 100 fC pulse, still let 2 to 33 mV reach the buffer by
the time the comparator can act (numerical study on the parked channel's pulses, tt, ss, ff). But
the CSA's output leads the shaper's output by about 5 ns: it has fallen 20 mV 1.4 to 1.6 ns after a
100 fC charge arrives, and the shaper's output first rises 0.2 mV at 6.4 to 7.9 ns. A trigger on the
CSA's output therefore opens a switch between the shaper's output and the buffer before the pulse
reaches it; the comparator keeps it open while it is high, a 30 ns stretch lets the tail pass, and a
400 ns bound keeps a stuck comparator from freezing the loop. A second trigger holds negative
pulses out too. The block is schematic; the drawn buffer is unchanged. It went to a design review
first (H1 to H7 in the review table). The shift after the 100 fC train fell from 3.77, 5.67 and
2.86 mV to 0.13, 0.12 and 0.30 mV at tt, ss and ff, count_after_burst and count are met at every
corner, and the 10 MHz shift is 1.2, 10.6 and 2.1 mV against 18.7, 26.5 and 13 mV (train bench,
schematic hold and the drawn core extracted, CI run of 5012f30). Failures met on the way:
- The first track-and-hold, 20 kOhm into 0.5 pF on each side of the switch, took 5 % off the gain
  and put 3 % on the enc (1413.8 to 1452.5 e- at tt, 85 C; noise bench by signoff sim, schematic
  hold, core extracted): the shaper's 1.1 kOhm output filter drove the branch. 100 kOhm into
  0.4 pF, with nothing on the near side, sees over 120 kOhm at 5 MHz: enc 1486 e- at ss, 85 C
  against 1473 before, gain 0.971 to 1.175 (CI run of 5012f30, core extracted).
- Equal capacitors on both sides (for an even split of the switch's charge) kept the pulse's residue
  on the near side through 200 kOhm: 4.5 mV there at the release, shared into the held side (hand
  run of the block fed the parked channel's pulses, tt). The near side has no capacitor now.
- The shaper's output dips 4 to 8 mV 1.5 to 5 ns after the charge, before the trigger can act; the
  hold keeps what of it passed the low-pass (-0.03 to -0.5 mV, shorter low-passes more; hand runs
  of the block fed the parked channel's pulses, and the review's H2).
- A pmos trigger against a 2:1 load took its threshold from its channel-length modulation: 10 mV at
  ff, 45 at tt, 80 at ss (hand runs of the hold bench). A cascode holds its drain where its
  replica's is; with a 1.5:1 load the threshold is 45 to 50 mV of the CSA's fall at tt, ss and ff
  and up to 60 mV at the crossings (about 19 to 25 fC; hold bench, CI run of 5012f30 and `make
  crossings`). An nmos pair with a 2:1 offset was too slow near its threshold (over 80 mV, 4 to
  5 ns late). A 1.25:1 load fired faster still but left about 9 mV of threshold at dc, under
  two sigma of the pair's estimated mismatch (hand runs of the hold bench on the kit's corner
  libraries), so the load is 1.5:1.
- The coupling's undershoot after a -100 fC pulse came within 17 mV of the threshold with a 50 ns
  coupling (review H1); 2 MOhm and 0.2 pF make it about 0.5 us.
- With the hold's 45 ns low-pass, a -100 fC pulse lifted the baseline 2.4 to 3.4 mV for about 1 us,
  over the threshold, and one 4 fC pulse was lost at tt and ff (train bench by signoff sim on that
  version, schematic hold, core extracted). A second trigger on a rise
  of the CSA's output now holds negative pulses for 100 ns after it ends; count is 0 at every corner
  (CI run of 5012f30).
- With a dummy on the held side only, each release left half the switch's charge on the held node,
  0.4 to 1.4 mV (model fit of the hold, first version). A dummy on each side leaves 0.02 to 0.26 mV
  at the corners and up to 0.44 mV at the crossings (hold bench, CI run of 5012f30 and `make
  crossings`, schematic).
- The injection and release rows were first written at 0.3 mV before their budget; the budget is
  0.5 mV each (held for about 0.6 of each 200 ns period, 0.5 mV is 0.3 mV of the 0.8 mV shift the
  count allows); the corners give 0.16 to 0.37 mV held and 0.02 to 0.26 mV at the release (hold
  bench, CI run of 5012f30, schematic).
- With the negative trigger blanked only while a positive hold was on, the 10 MHz shift (a stretch
  row) rose from 18.7 and 26.5 mV (before the block) to 31.6 and 36.8 mV at tt and ss: under 100 fC
  pulses the negative trigger's coupling follows csa_out's mean, so between pulses csa_out reads as
  a rise, the negative holds joined the positive ones, the 400 ns bound ended them, and the buffer
  then tracked the rest of the train (train bench by signoff sim on those versions). With the
  negative trigger disconnected (a scratch copy) the train read 0.88 mV at tt but lost the 4 fC pulse after the -100 fC one. The negative trigger now starts
  nothing within about 300 ns of a positive hold: 1.2, 10.6 and 2.1 mV at tt, ss and ff, and count
  is 0 (train bench, CI run of 5012f30). Read 200 ns after the train, as the row reads it; within the train the baseline
  still swings, to -10 mV at tt and -32 mV at ss (baseline curve of the CI run of 5012f30): the
  holds merge, the bound ends them, the buffer climbs until the holds part, and the cycle repeats.
  A bound that re-arms on each pulse, or a stretch that ends with the comparator's low time, is the
  next step for 10 MHz; it is not built.

**Bursts below, near and above the trigger.** The bursts bench runs the channel through a real
wake, then one 5 MHz burst of a single charge from 22 us and ten 4 fC pulses from 200 ns after the
burst's last pulse. Each charge is its own run, so the six run side by side. The shift is read as
the train bench reads it, at sh_out 5 ns before the burst's first pulse and 195 ns after its last.
Bursts of 30 pulses are long enough. At tt the shift settles within about 5 us of the burst's start
(15 fC), and 30, 40 and 50 pulses gave the lost counts of a 100-pulse burst at every charge with shifts
within 0.01 mV of it; at ss the 6 and 22 fC bursts of 30 and 100 pulses agreed within 0.015 mV
(`signoff sim signoff/channel.toml bursts --corner tt -j 2 --at burst_fc=5,6,8,15,22,30 --at
burst_count=N`, and at ss for 6 and 22 fC; core extracted, hold schematic):

| burst (tt) | 5 fC | 6 fC | 8 fC | 15 fC | 22 fC | 30 fC |
|---|---|---|---|---|---|---|
| 100 pulses: lost, shift (mV) | 0, -0.797 | 0, -0.965 | 0, -1.298 | 3, -2.355 | 5, -3.203 | 0, +0.030 |
| 30 pulses: lost, shift (mV) | 0, -0.795 | 0, -0.963 | 0, -1.295 | 3, -2.352 | 5, -3.201 | 0, +0.021 |

On the present design the bench gives (`signoff sim signoff/channel.toml bursts --corner C -j 2`,
30 pulses, core extracted, hold schematic):

| burst | tt: lost, shift (mV) | ss: lost, shift (mV) | ff: lost, shift (mV) |
|---|---|---|---|
| 5 fC | 0, -0.795 | 0, -0.859 | 0, -0.705 |
| 6 fC | 0, -0.963 | 0, -1.043 | 0, -0.853 |
| 8 fC | 0, -1.295 | 0, -1.410 | 0, -1.137 |
| 15 fC | 3, -2.352 | 7, -2.665 | 2, -1.923 |
| 22 fC | 5, -3.201 | 9, -3.844 | 4, -2.471 |
| 30 fC | 0, +0.021 | 0, -0.283 | 0, +0.145 |

A run of 30 pulses took 1.0 to 2.0 min (100 pulses 2.5 to 3.9 min at tt), and the six charges
of one corner 3.5 to 5.3 min two at a time, on a host shared with other runs. No burst lost a
count within itself. The lost counts are those the design review found (R17); its
shifts read 0.3 to 0.4 mV smaller (1.97 mV at 15 fC, tt), from decks that were not kept, so the
difference is not traced. Three of the bench's rows are missed: count_after_bursts at 15 and 22 fC
at every corner, shift_after_held_bursts at 8, 15 and 22 fC at every corner, and
shift_after_small_bursts at 6 fC at ss (1.043 mV against 1 mV).

Below the trigger the shift grows in proportion to the charge: 0.16, 0.17 and 0.14 mV a fC at tt,
ss and ff. That is the baseline loop restoring the mean of a unipolar train, since the buffer is
still linear at these charges (below). Its output's area is 27 mV ns a fC at tt, so at 5 MHz
its mean rises 0.136 mV a fC, about 0.17 mV at the shaper's output through the buffer's gain of
0.8 (model fit, tt). A 5 MHz burst therefore reaches 0.8 mV near 5 fC (4.6 fC at ss) whatever the
buffer's linear range, and every pulse from there up must be held for the 0.8 mV row.

**The buffer's linear limit is 8 to 16 fC, not 2.5 fC.** The hold_linear deck drives the buffer
through the track-and-hold with en low (tracking), with one CR-RC pulse every 3 us from 0.25 to
30 fC. Each pulse has the peak and area of the channel's own 4 fC pulse at the corner (pulse bench,
core extracted: 1.068, 0.973 and 1.084 mV/fC with time constants of 11.7, 14.2 and 10.15 ns at tt,
ss and ff). The climb is read 195 ns after each pulse starts, where the next pulse of a 5 MHz train
would start, and the area of the buffer's excursion over 2.5 us after it. The limit is the charge
at which the climb falls 20 % below the line through the pulses of 1 fC and less:

| corner | buffer input (mV/fC) | limit (fC) | at the buffer's input (mV) | limit by area (fC) |
|---|---|---|---|---|
| tt, schematic buffer | 0.411 | 10.2 | 4.21 | 9.0 |
| ss, schematic buffer | 0.365 | 7.9 | 2.88 | 7.5 |
| ff, schematic buffer | 0.435 | 13.8 | 6.02 | 12.6 |
| tt, extracted buffer | 0.395 | 11.4 | 4.49 | 11.4 |
| ss, extracted buffer | 0.354 | 8.3 | 2.95 | 9.5 |
| ff, extracted buffer | 0.413 | 15.8 | 6.53 | 15.2 |

The schematic rows are `signoff sim signoff/local/blocks.toml hold_linear --corner tt,ss,ff`; the
extracted rows ran the same deck from a scratch configuration that includes channel.toml, with the
corner's pulse given by `--at`. The buffer follows pulses of 2.9 to 6.5 mV at its input in
proportion, so the linear range of about 1 mV (2.5 fC) assumed in the architecture's baseline
holder budget is not borne out. What sets the shift below the trigger is the mean of the train,
as above.

**The trigger's threshold under mismatch.** Over 16 fixed-seed samples at tt the hold bench's
threshold runs from 25 to 80 mV of the CSA's fall, mean 50.3 mV and sigma 19.1 mV (about 10 to
33 fC; the bench steps 5 mV up to 50 mV and 10 mV above), and no sample holds at rest
(`signoff sim signoff/channel.toml hold --corner tt --samples 16 -j 2`, schematic). Three sigma is
57 mV, about 24 fC at 2.4 mV a fC.

**Offset sizing against the climb.** A per-device sensitivity of the offset (each device's
delvto moved by 1 mV at the operating point) times the kit's mismatch per area gives the offset
rms. It matched every sample of the block bench within 0.03 mV. The gain stage's pair, the
follower against its replica, the level shifters and their current sources were most of it. The
level shifters went to 32/4 and their sources, the common-mode pair and its loads to four times
the area, with no cost in climb. Two larger pairs cost climb: an lvt 16/4 pair matched well but
doubled the shift (4.0 mV at tt), so the pair is a standard-vt 16/1. A standard-vt follower and
replica matched better but lifted the shift at ss from 2.9 to 4.6 mV, so they stay lvt. The rms
from the sensitivities is 2.0 mV, but the 16 fixed-seed samples of the block bench give 3.14 mV.
Their draws happen to line up on the pair, follower and level shifters, so the row is still
missed (buffer bench, tt, 16 samples).

## Drawn core

The three core cells are drawn by short Magic Tcl scripts under `layout/` that place the kit's
device generators and wire them by hand; `make layout` writes the GDS into `build/layout/` and
`signoff run signoff/core.toml` extracts them (capacitance only), matches them in netgen and runs
one row on each block alone. The channel's benches simulate the three extracted netlists.

- **ec_csa** (109.9 x 160.0 um): M1 in five rows of 26 fingers, each row two dummies, ten M1 units,
  a two-unit replica pair in the middle and ten M1 units, so M1 and its replica share a centre.
  Cf is drawn beside the short `in` column with its bottom plate (out) facing away from the input;
  Rf lies along the bottom edge. The follower has its own p-well in a deep n-well, with its body on
  out_n. Extracted wiring: 88 fF on `in`, 113 fF on `hi`, 48 fF on `out`.
- **ec_blh_buffer** (281.2 x 117.0 um): the gain stage's pair ABBA, its loads ABBA BAAB with the
  trimmed pair in the middle, the level shifters ABBAABBA in five wells with their sources
  interleaved, the follower beside its replica, the 28 nmos units of the slew bank in one
  common-centroid row, C_L as four MIM units. Extracted wiring: 2.8 fF on `top`, 51 fF on out_n.
  The schematic is restated as drawn (the level shifters as four units of 8/4, the pair as two of
  8/1, the replica as two of 5/0.5, C_L and the common-mode loop's capacitor as four units); the
  buffer's offset over 16 samples is then 2.23 mV rms (block bench, tt).
- **ec_blh_gm** (as before): its two degeneration resistors moved to the kit's 0.35 um width.

**Magic reads the MIM's top-plate metal over its bottom plate as wiring.** About 84 aF/um2 appears
on top of each MIM capacitor, so the extracted Cf, Cc and C_L read about 5 % larger than drawn
(extracted netlists of all three cells). The extracted CSA's gain is 2.5 % lower for it, and with
Rf at 36 kOhm the peaking time at ss, 85 C reached 24.98 ns (pulse bench, extracted). Rf went to
34.5 kOhm (11.5 ns): 23.48 ns, and enc at ss, 85 C 1473 e- (noise bench, extracted).

**The drawn buffer climbs more on each pulse.** Its climb per 100 fC pulse (buffer_pulses
deck without its device probe, at tt) is 0.124 mV drawn against 0.075 mV on the schematic: the
capacitance on the gain stage's nodes (x, xb, vx, cm) gives about 0.025 of it, the level
shifters' wells to the substrate on si and so (about 48 fF each, physical, and absent from the
schematic) about 0.021, and `top` 0.010. With the extracted core the train bench at tt gives a
baseline shift of 3.96 mV (2.49 on the schematic), count_after_burst 6 and the 10 MHz shift 20.0
mV; baseline_shift stays within its 8 mV. Rearranging the drawing had already brought the climb
down from 0.154 mV; further cuts need design changes (level shifters in a shared well with their
bodies on vdd, smaller gain-stage nodes), which would also move the offset.

**Simulation time with the extracted core.** The train bench at tt took 26.4 minutes with the
extracted core, about twice the schematic's. The transient's largest step had defaulted to the
1 ns print step; capped at 5 ns it ran the first 30 us in 176 s against 268 s, and the baseline,
the pulses' peaks and the counts agreed within 0.01 mV (hand runs of the train deck to 30 us, tt,
extracted core). The train and wake_pulsed benches now cap the step at 5 ns, and the wake deck
(wake and mc) at 10 ns: on one mc sample at ss the code, the offset and the trim step were the
same as with 5 ns and the baselines within 2 uV, while a 20 ns cap moved the offset by 0.1 fC
(hand runs of the mc deck, extracted core). The pulse bench keeps its 0.5 ns step: capped at 5 ns
its 4 fC peaking time at ss, 85 C moved from 23.48 to 22.02 ns.

## Noise

**The equivalent noise charge was over its 1500 e limit.** Four attempts are recorded (noise
bench, `signoff sim signoff/channel.toml noise`, schematic):

1. The first cut gave about 2700 e at tt, 27 C. Most of the output noise lay above the shaping
   band, where the shaper's loop no longer shapes the OTA's own noise, and the pmos rail's diode
   was multiplied 18 times into the tail. Fix: the 2.2 kOhm-0.8 pF output filter outside the loop
   and an RC filter on the pmos rail; 1715 e.
2. The shaper sees vbl with a noise gain near 2, and the OTA's nmos loads (w/l = 24) gave the
   largest noise current in the channel. Fix: vbl filtered by 240 kOhm and 4 pF after the M1
   replica (corner 0.17 MHz), loads at w/l = 6 with more overdrive and less gm; 1560 e.
3. The standard-vt loads at w/l = 6 left the pair in triode at ff, 85 C, so they went to lvt
   devices at w/l = 12, 1.4 times the first cut's overdrive; Rin
   3.7 kOhm, Rsh 6.85 kOhm, Csh 1.46 pF keep the peaking time under 25 ns with the filter in;
   1506 e at tt, 27 C. In the whole run of commit b380e7a the row reads 1381 to 1710 e: 1494 e
   at tt, 27 C, and 1634 to 1710 e at 85 C, where it is missed.

4. The CSA's rework and the shaper's pair (this design). Cf 0.333 pF, Rf 36 kOhm, Rin 6.75 kOhm
   and M1 at 360 uA, as in the CSA's notes. At ff, 1.98 V, 85 C the bias is 1.6 times nominal,
   and the shaper's pair (lvt, bodies on the tail) went into triode: vds 0.2 V against a vdsat
   of 0.25 V, with the loads at 0.74 V of v_gs. Its loop gain fell, the gain fell to 0.96
   mV/fC and the enc rose to 1542 e-. A standard-vt pair mended ff (1420 e-) but left the tail
   device no room at ss, 1.62 V, 0 C, where the peaking time reached 36 ns. The pair's bodies
   now sit on vdd: the body effect lifts the tail most where the supply is highest. enc at 85 C
   is then 1405 e- at tt, 1467 e- at ss and 1423 e- at ff (noise bench, schematic, with the
   transconductor extracted), so the row is met on the schematic, with 2 % of margin at ss.

**Where the noise comes from.** Per-device `.noise` at the shaper output against vbl, integrated
1 kHz to 1 GHz (the noise bench's deck with `noise v(sh_out,vbl) iq dec 20 1k 1g 1`, `setplot
noise2`, `print all`; schematic), as shares of the output noise power:

| source | before, ss, 85 C (1710 e-) | after, ss, 85 C (1467 e-) | after, ff, 85 C (1423 e-) |
|---|---|---|---|
| CSA input device M1 | 21 % | 20 % | 19 % |
| CSA feedback resistor Rf | 16 % | 12 % | 11 % |
| shaper OTA loads (two devices) | 14 % | 12 % | 11 % |
| shaper OTA input pair | 9 % | 7 % | 7 % |
| shaper output filter resistor | 4 % | 5 % | 5 % |
| Rin | 5 % | 4 % | 4 % |
| Rsh | 3 % | 4 % | 4 % |
| shaper second stage | 2 % | 3 % | 3 % |
| CSA load xm4 | 1.5 % | 2.5 % | 3 % |
| vbl filter resistor | 3 % | 1.4 % | under 1.4 % |

The shares of the shaper's own sources fell less than the CSA's gain per charge rose, since the
channel's gain was kept: the OTA's noise sees a noise gain of 1 + Zf/Rin, which Rin's rise cuts
only in part. The next levers, if the extracted core needs them: M1's current (the power at tt is
1.92 mW of 2.2 before the last 60 uA), and the output filter's resistor (half the resistance and
twice the capacitance cut its share by half).

**Mismatch: the buffer's offset and its up rate.** The first whole `signoff run` with mismatch
held three of 48 searches on a baseline that had not settled, and at tt one search ran the trim to
code 63 (offset 1.1 fC). Two causes, both in the buffer:

- Its offset was 7.7 mV rms (operating point of the counting channel, 16 seeds, tt): the level
  shifters (lvt pfet 4/1, 4.4 mV rms a device) and the gain stage's load units (lvt pfet 1/2)
  entered it whole. The budget gives the baseline holder 2 mV rms. Fix: level shifters 16/4,
  every 0.5 uA pmos unit 2/4; 3.9 mV rms. The rest is the gain stage's pair and the follower
  against its replica, and is still over the budget.
- The up rate is the difference of the capped drain current and the sink, about a seventh of
  each, and the two came from separate single units off ib: over 12 mismatch samples of the
  buffer block bench the up rate ran from 0.001 to 0.014 V/us, and in the operating point of
  one channel sample (seed 9, tt) it was below zero and C_L sat at the rail. Fix: one nmos bank of 37.5 nA units gives both (8 to
  the sink, 9 to the cap's diode), and the cap is 1:1 with its diode at 0.588/20; 0.008 to
  0.011 V/us over the same samples. The longer cap device adds channel charge on top: the
  baseline shift at tt is 3.15 mV against 2.24 mV in the whole run before; with the cap at
  0.588/8 and the 1/2 units back it was 2.75 mV (train runs at tt), so the cap's length and the
  larger units share the rise; count_after_burst at tt
  went from 2 to 5. A follower at 2/2, tried for its offset, raised the shift to 4.5 mV and was
  taken back to 2/0.5.

**The baseline was still moving when the search ended.** Reconnecting Rin at the end of the
search steps the shaper's output by the CSA's offset against vbl times Rsh/Rin, up to 21 mV in
one mismatch sample at ss; a rise looks like a pulse to the slew-limited buffer, which climbed
after it at 0.006 V/us, and the baseline was 7 mV off at the calibration pulse (whole `signoff
run`, mc at ss, samples 4 and 9 gave no value). Tried: acq high for the first 10 of the 20
SETTLE cycles; samples 1 to 4 at ss then settled by 18.45 us (`signoff sim ... mc --corner ss
--samples 4`). But under 100 fC pulses at 5 MHz the fast buffer followed the pulses, the baseline
fell 49 mV and overshot 10 mV after them, and the offset after a pulsed wake read -1.6 fC at tt
(whole `signoff run`, wake_pulsed), so the change was taken back: a pulse-proof wake matters more
than the two quiet samples. Still open: the step itself has to go, and neither way at hand
removes it. Keeping Rin connected through the search while a switch shorts the CSA's feedback
holds the CSA's output and Rin's current, but the switch must stay above about 2 kOhm for the
CSA's loop to keep its phase margin at 5 pF, and a 100 fC pulse then reaches the shaper like a
10 fC one (estimate from Q times the switch's resistance against Q/Cf times Rf Cf; not
simulated). The step is the CSA's output against vbl (4.5 mV rms over 8 seeds at tt, counting
channel's operating point) times Rsh/Rin; a smaller spread, from a larger vbl replica and longer
CSA mirrors, is the next attempt. That has since been done: the replica is 10 M1 units drawn
beside M1, the CSA's mirrors are cascoded, and over the whole run's 48 mc samples (commit 9c39501,
extracted core) every search gave a value, with the shaper within 0.53 mV of its final value and
the comparator low for 3.49 us or more at done without mismatch.

## Wake-up and calibration

**Rin's reconnection step, three attempts.** At the end of the search Rin is reconnected and the
shaper's output steps by the CSA's output against vbl times Rsh/Rin; a rising step is followed
by the buffer at its capped up rate. In four mismatch samples at ss (`signoff sim
signoff/channel.toml mc --corner ss --samples 4`, schematic, with the first-cut sequence) the
step was +5 to +22 mV, the shaper was still 1.8 to 15 mV from its final value at done, and in
three samples the comparator was high when done rose.

1. acq (then 1.3 V/us) for the first half of SETTLE. Taken back before: under 100 fC pulses the
   fast buffer followed the pulses and the baseline fell 49 mV.
2. acq cut to one 0.5 uA unit (0.1 V/us up) and kept on for the first 29 of 35 SETTLE cycles, ACQ
   shortened from 90 to 75 cycles so the wake-up stays at 18.05 us. The quiet samples were within
   0.36 mV of their final value at done and the comparator had been low for 0.99 us or more (same
   four samples). Under 100 fC pulses at 5 MHz the baseline still fell 42 mV during SETTLE at ss
   and offset_after_pulsed_wake read -1.1 fC (`signoff sim ... wake_pulsed --corner tt,ss`), so
   acq left SETTLE again. Even at 0.1 V/us the fall is far more than the up rate alone explains
   (about 1 mV of excess a pulse was expected); its cause has not been found yet.
3. acq off in SETTLE, SETTLE 35 cycles and ACQ 75 (acq 50), acq at 0.1 V/us, which is enough to
   settle C_L from the park level within ACQ (the same codes came out of the search in all four
   samples as with 1.3 V/us). Without mismatch the shaper is within 0.42, 0.72 and 0.23 mV of its
   final value at done at tt, ss and ff, and the comparator has been low for 3.2, 1.6 and 7.5 us
   (`signoff sim signoff/channel.toml wake --corner tt,ss,ff`); offset_after_pulsed_wake reads 0.7
   fC at tt and 0.2 fC at ss. The 22 mV sample still stood 4.1 mV off at done, so the step itself
   must shrink. A vbl replica of ten M1 units in place of one is being tried with the CSA's rework
and is not in this design yet.

**Staircase length.** The mc runs spent over half their time on a staircase of 1 us steps. With
250 ns steps a run ends at 27.6 us in place of 46.8 us. On four seeds at ss (first-cut sequence)
the search gave the same codes with both staircases, and the offsets read 0.1 to 0.2 fC higher
with the short one, because the trip was read 11 us earlier while Rin's step was still settling;
the old post gave no value for the fourth seed (`signoff sim ... mc --corner ss --samples 4`, the
old deck and post from the first landing in a scratch configuration).

**Trim step measured.** The untrimmed offset was computed with a nominal 0.5 mV step. The wake
deck now holds a second comparator and DAC in searching mode whose input is ramped across vbl
at code 0 and at code 63; the step is their difference over 63: 0.556, 0.585 and 0.548 mV at tt,
ss and ff (wake bench, schematic).

**trim_range moved with the mismatch draws, not with the circuit.** When the track-and-hold joined
the channel's netlist ahead of the buffer, the transconductor and the logic's bridges, every
later device drew new fixed-seed mismatch, and trim_range at ss went from -0.951 to -1.263 (3
sigma of 16 samples; offset_untrimmed up to 16.8 fC in sample 7; CI run of the README). The same
block placed last in the netlist, so the other devices keep their earlier draws, gave -0.940 (mc at
ss, 16 samples, scratch copy): the hold, open and carrying no dc current through the calibration,
does not move the offset. The row simply has no margin: 3 sigma of the code is about the whole
range at ss with either set of draws, since the buffer's offset is 2.23 mV rms against its 2 mV
budget. The order was left as designed (the block beside the buffer it feeds), since picking the
order that passes would be picking draws. A DAC step 26 % wider (the replica resistor from 35 to
44 um, 46 to 58 mV) gave -1.039 at ss and put offset_cal at 0.9 fC at ff (mc at tt, ss, ff, 16
samples each, scratch copy, not kept). trim_range stands pending; the lever left is the buffer's
offset.

**Offset contributors at ss, not finished.** The search's code spreads by 12.6 codes at ss over the
16 locked samples (7.5 mV at the comparator's input; `signoff sim signoff/channel.toml mc --corner
ss --samples 16`, extracted core, same draws as the README's run: trim_range -1.263, offset_cal -0.2
to 0.6 fC). Each block in the threshold's path was run alone from the block decks in
`signoff/local/blocks.toml`, on the bias generator and with its next stage's load:

| term | mV rms at ss | run |
|---|---|---|
| buffer, input to output | 2.21 | buffer, 16 samples |
| transconductor, input where its current is zero | 1.44 | gm, 16 samples |
| comparator's first-stage pair | 2.84 | offset_comparator_shares, vth0 sensitivities |
| comparator's first-stage load resistors | 1.20 | same |
| comparator's later stages (second stage 1.1 a device, third 0.34) | 1.68 | same |
| DAC cells and reference at mid-scale | 0.05 | same |
| sum in quadrature | 4.4 | |

The comparator's rows are each device's threshold (or resistance) moved at the operating point, times
the kit's sigma for its area, at mid-scale; they take vth0 alone. The kit's Monte Carlo moves toxe and
nfactor too, and on the present lvt 48/0.5 pair gives 3.23 mV a device, 4.6 mV on the pair (design
review of revision 4, R27's check at 150 samples), which lifts the sum to about 5.7 mV. The gap to
7.5 mV (a sigma from 16 samples has an 18 % standard error) is not traced yet, and the comparator's
and DAC's own 16-sample runs at ss are not done. Even so the first-stage pair is the largest single
term, so the area goes there first: an lvt pair of about 150 um2 a device (R27 showed that a
standard-vt pair leaves the tail no room at ss, 1.62 V, 0 C), wider load resistors and a larger
second stage. That change is not made yet (signoff/pending, offset_contributors).

## Comparator

**A -100 fC pulse was counted.** The CSA output rises 135 mV in 2 ns, the summing node jumps
19 mV before the shaper's loop answers, and the feedback capacitor carries the jump to the output
as a 10 mV spike 1 ns wide, which the comparator counted (train run, tt). Fix: a pulse-width
filter after the comparator passes a rising edge only once the raw decision has been high for
about 3 ns; a threshold pulse holds it for 13 ns or more.

## Benches

**PULSE with a zero width.** ngspice takes PW = 0 as its default, the stop time, so the first
train bench drove a steady 4 uA instead of triangles. Fix: PW = 1 ps.

**Trapezoidal ringing in the start-up current.** The reference current alternated by 2 % between
time points, so the settling time read 5 us. Fix: Gear integration in that deck.

**The loop-gain bench lost sh_out.** When the shaper's injection moved to the node ahead of its
output filter, sh_out dropped out of the deck's `save` list, and the operating-point line that
reads it failed at every corner (whole `signoff run`, before the buffer's mismatch fix). Fix:
sh_out saved again.

**A train run past its time-out.** CI on commit 761c9e0 ended SIGNOFF FAIL on the channel after
36 min, while the same commit's CI run here ended SIGNOFF OPEN; the part of CI's output that was
kept does not name the failed item. A clean clone's `.ci/run` of that commit, repeated here on a
busier host, took 50 min 47 s and ended OPEN, with each train run at 25 min against its 30-minute
time-out, so a time-out on a slower host is the likely cause. Cause of the slowness: Magic writes
every gate stripe of the drawn cells as its own transistor, so the extracted ec_csa held 306
devices against the schematic's 37, and the channel 570 in all against 187. Fix: `make extracted`
merges parallel fingers of the same width and length into one multi-finger device each, as the
schematic writes them (`scripts/merge_fingers.py`), and channel.toml signs off on those netlists;
every capacitor and net stays as Magic wrote it. On the train bench at tt the merged netlists gave
the same figures (baseline shift 3.7737 against 3.7738 mV, 6 counts after the burst, power 2.0271
mW) in 10 min 11 s against 25 min, both on the same busy host (`signoff sim
signoff/channel.toml train --corner tt`), and the pulse bench's gain and peaking at tt, 27 C
agreed within 0.0001 mV/fC and 0.001 ns. The mismatch samples draw differently, since the number
of device instances changed. The pulse and mc benches' time-outs were raised to 20 minutes.

**The pulse bench ran its whole wake at 0.5 ns.** Its transient gave no step cap, so ngspice
capped the step at the 0.5 ns print step over all 25.5 us, and each run took about 4 minutes on a
loaded host (whole `signoff run` of commit 6c421c7, 9 runs, 36.5 core-minutes). With a 1 ns cap a run
at tt, 27 C takes 1.5 minutes; gain reads 1.0703 and 1.1446 mV/fC against 1.0678 and 1.1391 (0.2 and
0.5 %), peaking 17.61 against 17.60 ns (`signoff sim signoff/channel.toml pulse --corner tt --at
temp=27`, extracted core; a 2 ns cap gave 1.0719 and 1.1468). The gain moves with the step about
linearly, so the 0.5 ns figure itself sits a few tenths of a percent from the converged one, far
inside the row's 10 % margin. The cap is 1 ns.

**The train past its time-out on a slower host.** A clean clone's `.ci/run` of commit f4cd05f,
whose change was to documents alone, ended SIGNOFF FAIL on the channel after 72 min: all three
train runs passed their 30-minute time-out, so baseline_shift, power, count_tt, count,
count_after_burst and counter_reading had no value. Cause: the host runs a core about three times
slower than the one the time-outs were set on; in the same run a pulse run took 5.3 to 7.1 min
and an mc sample 3.8 min on average, against about 1.9 and 1.1 core-minutes in the CI run of fb930b7
(README, Results), and the pulse bench alone, six runs at a time, took 4.4 to 5.6 min a run. The
train's longest run took 10.3 min there. Fix: the train's time-out is 60 minutes; a hung run still
fails it. In the clean clone's `.ci/run` of commit 266161c on the same host the three train runs
took 25.9 to 29.6 min, and the whole run 62 min 34 s.

**The threshold staircase put in wrong charges.** The wake and mc decks drew their staircase from a
behavioural current source, a unit triangle scaled by floor() of the time. Its corners were not
breakpoints, and with the transient step capped at 10 ns some steps were integrated across the
triangle: mc sample 6 at ss counted a step at 1.0 fC that put 1.47 fC in, missed 1.1 and 1.2 fC,
and read an offset of -1.0 fC, on the row's limit (CI run of commit d7e4632; the steps at 0.6,
1.6, 2.0 and 2.4 fC were also high, by up to 0.47 fC). Five of the 16 staircases at ss were not
monotonic. Fix: one PWL source with every triangle's corners written out. The same sample then
read -0.7 fC with the pulses within 2 % of their charge, and the 16 samples at ss -0.7 to 0.5 fC,
every staircase monotonic (`signoff sim signoff/channel.toml mc --corner ss --samples 16`). The
train and pulse benches use independent pulse sources, whose corners are breakpoints: their 4 fC
pulses agreed within 1 % over the train (tt).

## Crossings of the ranges

Each block's own bench was run once outside CI at the slow corner (ss, 1.62 V, 0 C, high R and C)
and at four crossings: slow and hot (ss, 1.62 V, 85 C), fast and hot at low supply (ff, 1.62 V,
85 C), and the passives against the transistors (ss transistors with low R and C at 1.62 V, 0 C;
ff transistors with high R and C at 1.98 V, 85 C). The corners are in `signoff/local/blocks.toml`
and `make crossings` runs them (`signoff sim signoff/local/blocks.toml BENCHES --corner
ss,ss_hot,ff_low_supply,ss_rc_low,ff_rc_high`, schematic, commit of this entry's merge).

| block, bench | ss | ss hot | ff, 1.62 V, 85 C | ss, low R and C | ff, high R and C |
|---|---|---|---|---|---|
| shaper: gain at 4 fC (mV/fC), peaking (ns) | 0.91, 19.7 | 0.89, 20.5 | 1.10, 16.2 | 1.17, 15.1 | 0.86, 20.9 |
| transconductor: gm at 160 kHz (uS) | 144 | 121 | 189 | 225 | 123 |
| bias: start-up (us), reference (uA) | 0.14, 7.5 | 0.15, 9.3 | 0.13, 13.6 | 0.12, 11.7 | 0.15, 9.0 |
| comparator: step (mV), half-range (mV) | 0.56, 17.6 | 0.60, 19.0 | 0.54, 16.9 | 0.43, 13.6 | 0.72, 22.7 |
| comparator: pulse excess at tau 10 ns (mV), hysteresis (mV) | 0.10, 0.12 | 0.11, 0.13 | 0.14, 0.15 | 0.09, 0.12 | 0.13, 0.16 |
| buffer: up slew over 16 samples (V/us) | 0.0047-0.0070 | 0.0054-0.0073 | 0.0079-0.0103 | 0.0060-0.0088 | 0.0079-0.0099 |
| buffer: offset, sigma of 16 samples (mV) | 3.14 | 3.18 | 3.20 | 3.21 | 3.12 |
| hold: latency (ns), stretch (ns), threshold (mV of the CSA's fall) | 2.37, 33.6, 50 | 2.50, 33.5, 60 | 2.06, 22.6, 45 | 2.33, 25.1, 50 | 1.90, 36.0, 45 |
| hold: injection, release (mV), bound (ns) | 0.22, 0.32, 424 | 0.21, 0.22, 439 | 0.29, 0.13, 324 | 0.30, 0.44, 330 | 0.26, 0.005, 483 |

Every block works at every crossing (the hold's row added with the track-and-hold: `signoff sim
signoff/local/blocks.toml hold --corner C --samples 0`, and the ss column from the channel's hold
bench). Two figures move with the passives against the
transistors and need the channel to be run there. The comparator's step follows the resistors
of the trim DAC's replica and of the first-stage loads, so at ss with low R and C the half-range
falls to 13.6 mV, below the 15.7 mV budget the trim range was planned on. The shaper's gain
rises to 1.17 mV/fC at the same crossing, since Csh is low while the transistors are slow.
The channel's pulse and mc benches have since run there (below).

**The channel at the crossings of the passives.** `signoff/local/channel_crossings.toml` adds the
two corners to the channel's configuration, outside CI; `make crossings-channel` runs pulse and
mc there. Runs of the design with the CSA's rework and the shaper pair's bodies on vdd, before
the last change of Rf (36 kOhm) and of the output filter, schematic with the transconductor
extracted (`signoff sim signoff/local/channel_crossings.toml pulse --corner C`, and mc with 8
samples):

| figure | ss, low R and C | ff, high R and C |
|---|---|---|
| gain (mV/fC) | 1.29 to 1.42 (missed above 1.3 at 0 and 27 C) | 0.90 to 0.94 |
| peaking (ns) | 13.1 to 15.7 | 22.5 to 26.3 (missed above 25 at 85 C) |
| offset_cal (fC), 8 samples | 0.2 to 0.5 | -1.0 to 0.8 |
| trim_range, 3 sigma of 8 samples | -0.55 to 0.59 | -0.57 to 0.38 |
| trim step (mV) | 0.39 to 0.54 | 0.65 to 0.79 |

The gain goes as 1/Cf with Rsh/Rin fixed, so the MIM's corner moves it whole: the low-C corner
with slow transistors reads 35 % above the high-C one. The peaking time goes with the products
Rf Cf and Rsh Csh, so high R with high C lengthens it, and with the fast transistors' larger bias
at 85 C it reached 26.3 ns. Neither can be mended by sizing within the architecture: a gain set
by a ratio of capacitors, or shaping times set by a ratio, would be a change to the architecture.
Both stand in the pending list (crossings_channel). At ff with high R and C the trim step is
0.8 fC at a gain of 0.9 mV/fC, so one sample's offset after calibration reads -1.0 fC, on the
row's bound.

## Model

The model (`model/`) has one class a block, in the circuit's terms: the CSA (step Q/Cf, decay
Rf Cf, rise time and the output's floor), the shaper (Rsh, its time constants, the output
filter and the swing), the baseline holder's buffer and transconductor, the comparator (trip,
hysteresis, delay), the DAC step and the noise. The model bench fits every parameter at the
row's corner from short decks of the blocks that include `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, so the drawn cells are their extracted netlists, then runs the 100 fC train at
5 and 10 MHz both on the model and on the channel's analog blocks with the logic held at its RUN
levels, started from the operating point.

**The model knows the track-and-hold.** A `Hold` block (trigger on the CSA's fall with its
latency, the comparator's extension, stretch, bound, the 45 ns track and the held and release
errors) sits between the shaper's output and the buffer, fitted from a deck of ec_blh_hold alone on
the buffer's bias line, fed the CSA's and the shaper's own 100 fC pulses. At tt the model's shift
after the 100 fC train is within 0.025 to 0.75 mV of the transistors' over tt, ss and ff (model
against transistors with the core extracted, model bench in the CI run of 5012f30). What it
leaves out: the negative trigger (no train of the model bench has a negative pulse), the trigger's
coupling (its threshold is fitted as a fall), the shaper's early dip (the held error is read from
the deck fed the real pulse), and at 10 MHz the merging of holds is a knife edge that the model's
shaper tail, a few ns longer than the real one, decides differently at ss (38.4 against 21.8 mV in
the first fit, model bench by signoff sim at ss on a first version of the block).

**The buffer needed more than its two slews.** A buffer of an up slew, a down slew and one linear
time constant gave 83 mV of baseline shift at 10 MHz against 18.7 mV on transistors (model bench,
tt). The buffer's gain stage is slow and overloads on every 100 fC pulse, and the cap's
engagement lifts C_L by a fixed step (the dump of the Baseline holder notes). The fitted buffer
has seven parameters: gain (0.80 at tt), the gain stage's lag and overload level, the linear time
constant, both slews and the dump (0.53 mV at tt). The buffer's gain below one raises the shift
seen at the shaper by 1/0.8.

**Fit decks hold the replica node.** Without the CSA's replica diode vbl rose to vdd in the
buffer's, transconductor's and comparator's fit decks, and with the CSA in them the comparator's
DC sweeps took over 3 minutes. The decks hold `rep` with a source at its level in the channel's
operating point.

**Noise from the channel's own spectrum.** A fit of white, 1/f and parallel noise at the input
came out 17 % low: below 1 MHz the output spectrum is the baseline loop's own noise, and above
100 MHz the shaper amplifier's, which no input source reproduces. The model takes the channel's
`.noise` output spectrum at the corner and weighs it with its own shaping.

**What the fits show against the plan's budgets.** The baseline loop's crossover is 126, 97 and
147 kHz at tt, ss and ff, below the 150 kHz the design review asked for (the loops bench gives
126 to 129 kHz at tt); the comparator's rows that this budget protects (wake, settled_at_done,
offset_cal) are met. The DAC step is 0.553 mV at tt, on the upper edge of the 0.50 to 0.55 mV
planned, and the down slew 0.064 V/us, above the 0.05 V/us planned for the -100 fC pulse, which
still costs no count. Figures from the model bench on the extracted core, `signoff sim
signoff/channel.toml model --corner C`.

**Linearity is out of reach on this architecture.** The stretch row inl reads 15.8 % at tt up to
500 fC on the model (37.5 % to 1 pC, `make model-linearity`), and the transistors agree at 1 pC
(428 mV against the model's 424 mV). At 500 fC the CSA's output would have to fall Q/Cf = 1.5 V
below its rest, and the room is 0.43 V (model fit, tt): above about 150 fC the rest of the charge
waits on the input until Rf makes room. On the model the shaper's peak stays on the line up to
210 fC, since the late charge still arrives within the shaping time; it is 5 % short at 300 fC
and 26 % short at 500 fC (`make model-linearity` on the parameters of `make model CORNER=tt`,
commit 1387f81). On transistors the peak grows faster than the charge: the pulse bench's 100 fC
gain is above its 4 fC gain at every corner and temperature, by 1.4 % at ff, 85 C to 16.2 % at
ss, 0 C and 6.9 % at tt, 27 C (`signoff sim signoff/channel.toml pulse --corner tt,ss,ff` on commit
33ddeb7, drawn core extracted), so the model's line does not describe the channel there. A range
for such charges is the second gain range that later work adds.

**Records on the model.** From the parameters that `make model CORNER=tt` fitted (commit
1387f81, extracted core). Counting efficiency for Poisson streams of 10^5 pulses each, fixed
seed, trim code 30 (`make model-efficiency`, 321 s of CPU):

| rate (MHz) | 0.5 | 1 | 2 | 5 | 10 | 20 |
|---|---|---|---|---|---|---|
| 4 fC | 0.981 | 0.964 | 0.932 | 0.853 | 0.738 | 0.312 |
| 100 fC | 0.960 | 0.924 | 0.856 | 0.695 | 0.512 | 0.317 |

Both fall as a paralysable dead time would, about 32 ns for 4 fC pulses and 73 ns for 100 fC
ones, the time over threshold. Over 1,000 wake-ups with 223 uV of seeded noise at the comparator
(`make model-wake`), the search gave code 30 in 972, 31 in 24 and 29 in 4; the offset after
calibration has a mean of 0.045 fC and a sigma of 0.087 fC, and its worst is 0.56 fC. The wake
record leaves out the acquisition's settling, Rin's reconnection step and mismatch.

**Fault that moves a model figure.** The drawn cells are simulated from their layouts, so a patch
to their schematics moves nothing. The planted fault draws the comparator's second hysteresis
device 1.5 um long; the fitted hysteresis rises from 0.141 to 0.269 mV at tt, over the 0.2 mV the
design review allows it, and the row comparator_hysteresis fails while model_agreement does not
move (0.134 mV).

## Logic

**Event counter.** The counter counts comp's rising edges in the comp domain in a free-running
Gray code, which the clk domain samples through two flops; frame takes the difference from the
last frame's reading and saturates it at 65535. Nothing is handed back to the comp domain, since
comp runs only when pulses arrive and a clear sent there could wait for ever. One frame must hold
fewer than 2^24 events (3.3 s at 5 MHz). In the train bench the counter read 303 against the 303
rising comp edges counted between the two frame strobes (tt).

**Logic bench.** `tb/ec_logic_tb.sv` drives ec_ctrl and ec_counter from a behavioural channel
(`tb/ec_channel_model.sv`: offset, hysteresis, seeded noise, DAC step, Poisson pulses during and
after calibration). It sweeps 195 offsets from -36 to +36 codes, checks every output at every
clk edge against the state lengths of the RTL, the code against the nearest code (the neighbour
is also taken within five noise sigmas of a midpoint), the vote and the single samples by
inverting comp on chosen samples, power-down in every state, and the counter against the pulses
sent, with saturation. Of 19 slips tried by hand in scratch copies of the RTL, it caught 18. A
single-flop synchroniser in place of two cannot show in an RTL simulation, which has no
metastability. The planted logic fault writes the majority of five as more than three votes.

**Flow.** `flow/run.py` runs the stock OpenROAD flow (sky130hd) on ec_logic, routed, with the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and a 5 % derate in the SDC. The
event counter's 24-bit increment became a ripple chain of half adders with ABC, 0.5 ns over the
10 ns comp period at the slow corner after synthesis, so synthesis runs with -noabc. Both corners
read one extraction, because the flow's extraction rules have one corner.
