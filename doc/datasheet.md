# essence-counter datasheet

essence-counter is one photon-counting channel for the readout ASIC of a PET or photon-counting CT
detector, in SKY130 with 1.8 V devices. A charge-sensitive amplifier integrates the charge of a
SiPM or photomultiplier pulse on a 5 pF detector, a CR-RC shaper forms a pulse of about 18 ns
peaking time, and a continuous-time comparator counts every pulse above a threshold set 2 fC over
the baseline. A baseline holder keeps the shaper's DC level at vbl under trains of large pulses:
a slew-rate-limited buffer follows the baseline but not the pulses, and a transconductor feeds its
difference from vbl back into the shaper's summing node. A 16-bit event counter keeps the count of
each frame. At every release from power-down a wake sequencer starts the bias, settles the
baseline loop and runs a successive-approximation search that trims the comparator's offset with a
6-bit current-steering DAC, so the channel can be duty-cycled between frames.

The supply range is 1.62 to 1.98 V and the temperature range 0 to 85 C.

## Pins

| pin | direction | description |
|---|---|---|
| in | input | detector node, 5 pF to ground; negative charge gives a positive pulse |
| vth | input | comparator threshold, a bench voltage 2 fC above vbl in the counting state |
| vbl | output | baseline reference, from a replica of the input device, filtered |
| clk | input | 10 MHz sequencer clock |
| pd | input | power-down, high active; asynchronous |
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

SIGNOFF_TABLE

## Noise

NOISE_TABLE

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

LOGIC_TEXT

## Limitations

LIMITS_TEXT
