# essence-counter datasheet

essence-counter is one photon-counting channel for the readout ASIC of a PET or photon-counting CT
detector, in SKY130 with 1.8 V devices. A charge-sensitive amplifier integrates the charge of a
SiPM or photomultiplier pulse on a 5 pF detector, a CR-RC shaper forms a pulse of about 18 ns
peaking time, and a continuous-time comparator counts every pulse above a threshold set 2 fC over
the baseline. A baseline holder keeps the shaper's DC level at vbl under trains of large pulses:
a slew-rate-limited buffer follows the baseline but not the pulses, and a transconductor feeds its
difference from vbl back into the shaper's summing node. A track-and-hold at the buffer's input,
opened by a trigger on the charge amplifier's output, which leads the shaper's output by about
5 ns, keeps pulses over about 19 to 25 fC of either sign out of the buffer, so the baseline does not
move under trains of large pulses. A 16-bit event counter keeps the count of
each frame. At every release from power-down a wake sequencer starts the bias, settles the
baseline loop and runs a successive-approximation search that trims the comparator's offset with a
6-bit current-steering DAC, so the channel can be duty-cycled between frames.

The supply range is 1.62 to 1.98 V and the temperature range 0 to 85 C.

## Pins

| pin | direction | description |
|---|---|---|
| in | input | detector node, 5 pF to ground; positive charge (current into the pin) gives a positive pulse and is counted; negative charge, such as a photomultiplier anode's, gives a negative pulse and is not counted |
| vth | input | comparator threshold, vbl plus 2 fC times the gain, from a source in series with the vbl pin; a threshold referenced to ground adds vbl's noise, and the enc then fails its 1500 e- limit at ss, 85 C (1547 e- rms: the noise bench read against ground on commit 33ddeb7, drawn core extracted, outside CI) |
| vbl | output | baseline reference, from a replica of the input device, filtered |
| clk | input | 10 MHz sequencer clock |
| pd | input | power-down, high active; asynchronous; pd must be high while the supply ramps, since the logic has no power-on reset; the channel calibrates when pd is released |
| frame | input | frame strobe in the clk domain, one cycle high: freezes the last frame's count and starts the next |
| comp | output | comparator output, one pulse a counted event |
| trim5 .. trim0 | output | trim code found by the search, held in RUN |
| done | output | high once the search and the settling after it are over |
| vdd, vss | supply | 1.62 to 1.98 V, ground |

The count (16 bits, saturating at 65535) is read from the logic's `count` bus in the clk domain.

## Modes and sequence

| state | clk cycles | park | acq | cal | what happens |
|---|---|---|---|---|---|
| power-down (pd high) | | 1 | 0 | 0 | bias off, the buffer's capacitor and the integrator held at their park levels |
| BIAS | 20 | 1 | 0 | 1 | bias starts, Rin open |
| ACQUIRE | 75 | 0 | 1 for 50 | 1 | baseline loop settles with Rin open, the buffer at its fast up rate |
| SEARCH | 6 x 8 | 0 | 0 | 1 | the comparator is compared with vbl; one decision a bit, a majority of five on the last three bits |
| SETTLE | 35 | 0 | 0 | 0 | Rin reconnected, the baseline settles |
| RUN (done high) | | 0 | 0 | 0 | counts against vth with hysteresis; the code is frozen |

pd resets the sequencer and the counter asynchronously. The sequence leaves power-down two clk
edges after pd falls, and done rises 17.8 us after that.

## Electrical characteristics

The figures below are from one `.ci/run` on a clean clone of commit 5012f30 (2026-12-24), which
ran `signoff run` on signoff/channel.toml and signoff/core.toml; the table is what `make
datasheet` printed from that run's reports. The three drawn cells (ec_csa, ec_blh_buffer,
ec_blh_gm) are simulated from their extracted layouts with capacitance, the other analog blocks
from their schematics with junction areas, and the wiring between the blocks from estimated
loads. The logic is co-simulated in every channel bench. Corners: tt 1.8 V 27 C; ss 1.62 V 0 C
with high R and C; ff 1.98 V 85 C with low R and C. Rows with temperatures run each corner at 0,
27 and 85 C, and offset_cal, trim_range and offset_untrimmed run 16 mismatch samples at each
corner. "typ" is the mean at tt (27 C where the row has temperatures), "worst" the value nearest
its limit, and "margin" its distance to that limit. Rows under the core are the drawn blocks alone
on their extracted layouts (csa_phase_margin at 5 pF, the buffer's slews, the transconductance).

### channel: OPEN, run of 2026-12-24 05:59 UTC (build/signoff/channel)
| row | kind | limit | min | typ | max | worst | at | unit | margin | status; source |
|---|---|---|---|---|---|---|---|---|---|---|
| gain | row | >= 0.8, <= 1.3 | 0.9707 | 1.103 | 1.175 | 1.175 | ff temp=0 | mV/fC | 0.1245 | pass; transistors, drawn core extracted |
| peaking | row | <= 25 | 14 | 17.26 | 22.77 | 22.77 | ss temp=0 | ns | 2.23 | pass; transistors, drawn core extracted |
| baseline_shift | row | <= 8 | 0.1189 | 0.1317 | 0.3032 | 0.3032 | ff | mV | 7.697 | pass; transistors, drawn core extracted |
| enc | row | <= 1500 | 1224 | 1306 | 1486 | 1486 | ss temp=85 | e- rms | 14.14 | pass; transistors, drawn core extracted |
| offset_cal | row | >= -1, <= 1 | -0.2 | 0.375 | 0.7 | 0.7 | tt sample 6 | fC | 0.3 | pass; transistors, drawn core extracted |
| trim_range | row | >= -1, <= 1 | -1.263 | -0.0754 | 1.136 | -1.263 | ss, 3sigma of 16 samples |  | -0.2626 | fail (pending); transistors, drawn core extracted |
| wake | row | <= 20 | 18.05 |  | 18.05 | 18.05 | ss | us | 1.949 | pass; transistors, drawn core extracted |
| power | row | <= 2.2 | 2.052 | 2.052 | 2.052 | 2.052 | tt | mW | 0.1481 | pass; transistors, drawn core extracted |
| count_tt | row | <= 0 | 0 | 0 | 0 | 0 | tt | counts | 0 | pass; transistors, drawn core extracted |
| count | row | <= 0 | 0 | 0 | 0 | 0 | tt | counts | 0 | pass; transistors, drawn core extracted |
| model_agreement | row | <= 1.5 | 0.0251 | 0.1511 | 0.7453 | 0.7453 | ss | mV | 0.7547 | pass; model |
| csa_phase_margin | row | >= 60 | 62.64 | 68.34 | 82.85 | 62.64 | ss temp=27 | deg | 2.644 | pass; transistors, drawn core extracted |
| shaper_phase_margin | row | >= 60 | 62.58 | 65.11 | 67.84 | 62.58 | ff temp=27 | deg | 2.576 | pass; transistors, drawn core extracted |
| buffer_phase_margin | row | >= 45 | 88.21 | 92.85 | 93.83 | 88.21 | ff temp=27 | deg | 43.21 | pass; transistors, drawn core extracted |
| blh_phase_margin | row | >= 45 | 77.85 | 79.31 | 81.29 | 77.85 | ss temp=0 | deg | 32.85 | pass; transistors, drawn core extracted |
| bias_startup | row | <= 2 | 0.1404 | 0.1592 | 0.1774 | 0.1774 | ss temp=85 | us | 1.823 | pass; transistors, schematic |
| logic_bench | row | <= 0 | 0 | 0 | 0 | 0 | tt | failures | 0 | pass; RTL, Icarus |
| logic_reset | row | <= 0 | 0 | 0 | 0 | 0 | tt | outputs | 0 | pass; RTL, Icarus |
| flow_violations | row | <= 0 | 0 | 0 | 0 | 0 | tt | violations | 0 | pass; routed logic, OpenROAD |
| flow_setup_slack | row | >= 0 | 5.064 | 5.064 | 5.064 | 5.064 | tt | ns | 5.064 | pass; routed logic, OpenROAD |
| flow_hold_slack | row | >= 0 | 0.191 | 0.191 | 0.191 | 0.191 | tt | ns | 0.191 | pass; routed logic, OpenROAD |
| offset_untrimmed | stretch | reported | -9.64 | 1.079 | 16.75 | 16.75 | ss sample 7 | fC |  | stretch; transistors, drawn core extracted |
| baseline_shift_10mhz | stretch | <= 10 | 1.215 | 1.215 | 10.58 | 10.58 | ss | mV | -0.5762 | stretch; transistors, drawn core extracted |
| inl | stretch | <= 3 | 16.26 | 16.26 | 24.33 | 24.33 | ss | % | -21.33 | stretch; model |
| count_after_burst | row | <= 0 | 0 | 0 | 0 | 0 | tt | counts | 0 | pass; transistors, drawn core extracted |
| offset_after_pulsed_wake | row | >= -1, <= 1 | 0.5 | 0.5 | 0.8 | 0.8 | ff | fC | 0.2 | pass; transistors, drawn core extracted |
| settled_at_done | row | <= 1 | 0.25 | 0.3712 | 0.5006 | 0.5006 | ss | mV | 0.4994 | pass; transistors, drawn core extracted |
| counter_reading | row | <= 0 | 0 | 0 | 0 | 0 | tt | counts | 0 | pass; transistors, drawn core extracted |
| comparator_low_at_done | row | >= 0.5 | 3.494 | 4.299 | 4.299 | 3.494 | ss | us | 2.994 | pass; transistors, drawn core extracted |
| comparator_hysteresis | row | <= 0.2 | 0.1233 | 0.1407 | 0.1776 | 0.1776 | ff | mV | 0.02237 | pass; model |
| hold_latency | row | <= 4 | 2.007 | 2.109 | 2.389 | 2.389 | ss | ns | 1.611 | pass; transistors, drawn core extracted |
| hold_negative_latency | row | <= 4 | 1.39 | 1.39 | 1.97 | 1.97 | ss | ns | 2.03 | pass; transistors, drawn core extracted |
| hold_negative_length | row | >= 100, <= 180 | 139.2 | 149.6 | 160.5 | 160.5 | ss | ns | 19.46 | pass; transistors, drawn core extracted |
| hold_stretch | row | >= 20, <= 45 | 26.52 | 29.62 | 34.58 | 26.52 | ff | ns | 6.518 | pass; transistors, drawn core extracted |
| hold_bound | row | >= 250, <= 600 | 375.3 | 398.5 | 424 | 375.3 | ff | ns | 125.3 | pass; transistors, drawn core extracted |
| hold_injection | row | <= 0.5 | 0.1623 | 0.3726 | 0.3726 | 0.3726 | tt | mV | 0.1274 | pass; transistors, drawn core extracted |
| hold_release | row | <= 0.5 | 0.0204 | 0.1724 | 0.2633 | 0.2633 | ss | mV | 0.2367 | pass; transistors, drawn core extracted |
| hold_threshold | row | <= 100 | 45 | 45 | 50 | 50 | ss | mV | 50 | pass; transistors, drawn core extracted |
| hold_false_starts | row | <= 0 | 0 | 0 | 0 | 0 | tt | holds | 0 | pass; transistors, drawn core extracted |
| hold_at_rest | row | <= 0 | 0 | 0 | 0 | 0 | tt sample 1 | holds | 0 | pass; transistors, drawn core extracted |

### core: PASS, run of 2026-12-24 06:00 UTC (build/signoff/core)
| row | kind | limit | min | typ | max | worst | at | unit | margin | status; source |
|---|---|---|---|---|---|---|---|---|---|---|
| blh_gm | row | >= 120, <= 230 | 134.4 | 159.2 | 171.3 | 134.4 | ss | uS | 14.42 | pass; extracted layout |
| csa_phase_margin | row | >= 60 | 64.47 | 68.12 | 79.38 | 64.47 | ss | deg | 4.468 | pass; extracted layout |
| blh_buffer_slew_up | row | >= 0.004, <= 0.02 | 0.005451 | 0.007658 | 0.01017 | 0.005451 | ss | V/us | 0.001451 | pass; extracted layout |
| blh_buffer_slew_down | row | >= 0.03, <= 0.12 | 0.05803 | 0.06739 | 0.07741 | 0.05803 | ss | V/us | 0.02803 | pass; extracted layout |

trim_range is missed at ss and stands in the pending list (Limitations). The stretch rows gate
nothing: baseline_shift_10mhz is missed at ss alone and inl is missed (Limitations). The rows
hold_* are the track-and-hold alone (ec_blh_hold, its own bench). The planted faults (the bias
start-up device open, the search's vote threshold, the comparator's hysteresis device too short,
the track-and-hold started by the comparator alone, and a transconductor pair's drains crossed in
the layout) were each caught in the same run.

## Noise

The equivalent noise charge is an estimate from `.noise` of the whole channel in the counting
state with a 5 pF detector, since ngspice's devices are silent in transient. Shares of the output
noise power by device, integrated from 1 kHz to 1 GHz at the shaper output against vbl, which is
what the comparator sees with vth built on vbl (per-device `.noise` of the noise bench's deck,
schematic, ss at 85 C, where the enc is highest, before the drawn core was extracted; design
notes, Noise):

| source | share |
|---|---|
| CSA input device M1 | 20 % |
| CSA feedback resistor Rf | 12 % |
| shaper amplifier loads | 12 % |
| shaper amplifier input pair | 7 % |
| shaper output filter resistor | 5 % |
| Rin | 4 % |
| Rsh | 4 % |
| shaper second stage | 3 % |
| CSA load | 2.5 % |
| vbl filter resistor | 1.4 % |

## Curves

Pulse shapes at the shaper output for a 4 fC and a 100 fC pulse at the three corners and three
temperatures (pulse bench):

![pulse shapes](curve_pulses.png)

Output noise density in the counting state (noise bench):

![noise density](curve_noise.png)

The baseline through the trains of the train bench, read between pulses (train bench):

![baseline through the trains](curve_baseline.png)

The threshold offset before and after the search, 16 mismatch samples at each corner (mc bench):

![offset before and after calibration](curve_offset.png)

## Drawn cells

The charge-sensitive amplifier, the baseline holder's buffer and its transconductor are drawn
(Magic Tcl scripts under `layout/`), pass DRC and match their schematics in netgen. The channel's
benches simulate their extracted netlists, with capacitance, and the parallel fingers that Magic
writes apart merged into multi-finger devices.

![ec_csa](ec_csa.png)

![ec_blh_buffer](ec_blh_buffer.png)

![ec_blh_gm](ec_blh_gm.png)

## Logic

The sequencer and search (ec_ctrl) and the event counter (ec_counter) are synthesisable
SystemVerilog under `rtl/`, held together in ec_logic. ec_counter counts comp's rising edges in a
free-running 24-bit Gray code that the clk domain samples through two flops; a frame strobe
latches the events since the previous strobe, saturated at 65535. A frame must hold fewer than
2^24 events.

The stock OpenROAD flow for sky130hd takes ec_logic to a routed layout of 794 standard cells and
260 taps (`make flow`, 147 s on 2 cores in the CI run of commit 6006a16). With a 5 % derate, the worst setup slack is 5.06 ns
(the counter's increment against a 10 ns comp period, ss 100 C 1.60 V) and the worst hold slack
0.19 ns (ff -40 C 1.95 V), with no routing, antenna, slew or capacitance violation (flow bench,
same run).

## Limitations

- The calibrated offset's code spans about the whole trim range at ss: 3 sigma of 16 fixed-seed
  samples is -1.26 of the range (row trim_range, pending), and -0.94 with the mismatch draws the
  devices had before the track-and-hold joined the netlist; the buffer's offset is 2.23 mV rms
  against its 2 mV budget. Every sample's offset_cal is within -0.2 to 0.7 fC.
- The baseline shift of a 100 fC train at 10 MHz, read 200 ns after it as the row reads it, is
  1.2 mV at tt, 2.1 mV at ff and 10.6 mV at ss, against the 10 mV stretch goal; but within the
  train the baseline swings, down to -10 mV at tt and -32 mV at ss (curve below): at 10 MHz the
  track-and-hold's holds merge, the 400 ns bound ends them, and the buffer climbs until they part.
- Pulses under the track-and-hold's trigger (about 19 to 25 fC) reach the buffer as before it and
  move the baseline as the slew-limited buffer allows.
- On the model the peak stays on the line up to 210 fC and is 5 % short at 300 fC, where the
  CSA's output runs out of room (inl 16.3 % up to 500 fC at tt, stretch). On transistors the peak
  grows faster than the charge: the pulse bench's 100 fC gain is above its 4 fC gain at every
  corner and temperature, by 1.4 % at ff, 85 C to 16.2 % at ss, 0 C (`signoff sim
  signoff/channel.toml pulse --corner tt,ss,ff` on commit 33ddeb7, drawn core extracted), so the
  model's line does not describe the channel there.
- Where the passives' corner crosses the transistors' (ss with low R and C, ff with high R and C),
  the gain reaches 1.42 mV/fC and the peaking time 26.3 ns (schematic, design notes, Crossings).
- Long records on the model (`make model-linearity`, `model-efficiency`, `model-wake`) are in the
  design notes, Model.
