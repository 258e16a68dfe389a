# essence-counter

essence-counter is one photon-counting channel for the readout ASIC of a PET or photon-counting
CT detector, in SKY130 with 1.8 V devices (1.62-1.98 V, 0-85 C). It takes the charge of a SiPM or
photomultiplier pulse on a 5 pF detector, shapes it with a CR-RC filter, holds the baseline with a
slew-rate-limited baseline holder, and counts every pulse above a threshold set 2 fC over the
baseline. At each wake-up from power-down a successive-approximation search trims the
comparator's threshold offset, so the channel can be duty-cycled between frames.

```
            Cf 0.33p || Rf 34.5k              Csh 1.46p || Rsh 6.85k
          +-----------------+                 +-------------+
  det     |                 |     Rin 6.75k   |             |   1.1k
 5 pF ----+--[ M1 + casc ]--+--o--/\/\--+-----+---[ OTA ]---+--/\/\--+-- sh_out --> comparator --> comp
 +Q in       ec_csa   csa_out  ^ cal    |  sum  ec_shaper  vbl  1.6p =      |         ^ vbl (cal) / vth
                               | shorts |                                   |         +- trim DAC 6 b + 1/2
                               |   Rin  +--<-- gm <--- buffer <---- hold <--+
                               |         ec_blh_gm   ec_blh_buffer    ec_blh_hold
                               |         integrator  slew-limited,    track-and-hold,
                               |         vs vbl      C_L 5 pF         trigger on csa_out
  ec_bias: constant-gm core, start-up, pd; 10 uA to each block; vbl from the replica of M1 drawn in ec_csa
  ec_ctrl (SystemVerilog, co-simulated): wake sequencer and 6-bit SAR at 10 MHz -> park acq cal trim done
```

## Results

All figures are from one `.ci/run` on a clean clone of commit fb930b7 (2026-12-24), which ran
`signoff run` on signoff/channel.toml and signoff/core.toml in 26 min 19 s on 8 cores (rc 0), with
other simulations sharing the machine. The
three drawn cells (ec_csa, ec_blh_buffer, ec_blh_gm) are simulated from their extracted layouts
(capacitance only, parallel fingers merged), the other blocks, the track-and-hold ec_blh_hold
among them, from their schematics with junction areas, and the wiring between the blocks from
estimated loads, since the top level is not drawn. signoff's table says "on the schematic" for
every channel row because part of the channel is still schematic. The logic is co-simulated.
Corners: tt 1.8 V 27 C; ss 1.62 V 0 C, high R and C; ff 1.98 V 85 C, low R and C; rows with
temperatures run each corner at 0, 27 and 85 C. "Worst" is the worst value over the corners,
temperatures and samples the row names. `doc/datasheet.md` has the whole table of the run of commit
5012f30 as `make datasheet` printed it, with typical values and margins; the figures of this run
differ from it only where the table below says.

| row | limit | worst | where | least to greatest | source | status |
|---|---|---|---|---|---|---|
| gain (mV/fC) | 0.8 to 1.3 | 1.181 | ff, 0 C | 0.973 to 1.181 | transistors | met |
| peaking (ns) | at most 25 | 22.74 | ss, 0 C | 14.1 to 22.7 | transistors | met |
| baseline_shift, 100 fC at 5 MHz (mV) | at most 8 | 0.30 | ff | 0.12 to 0.30 | transistors | met |
| enc (e- rms) | at most 1500 | 1486 | ss, 85 C | 1224 to 1486 | transistors, .noise | met |
| offset_cal (fC), 16 samples a corner | -1 to 1 | 0.7 | tt, sample 6 | -0.2 to 0.7 | transistors | met |
| trim_range, 3 sigma of 16 samples | -1 to 1 | -1.263 | ss | -1.263 to 1.136 | transistors | missed (pending) |
| wake (us) | at most 20 | 18.05 | ss | 18.05 | transistors | met |
| power (mW) | at most 2.2 | 2.052 | tt | 2.052 | transistors | met |
| count_tt, count (counts) | 0 | 0 | tt, ss, ff | 0 | transistors | met |
| model_agreement (mV) | at most 1.5 | 0.75 | ss | 0.025 to 0.75 | model against transistors | met |
| csa_phase_margin (deg) | at least 60 | 62.6 | ss, 27 C | 62.6 to 82.9 | transistors | met |
| shaper_phase_margin (deg) | at least 60 | 62.6 | ff, 27 C | 62.6 to 67.8 | transistors | met |
| buffer_phase_margin (deg) | at least 45 | 88.2 | ff, 27 C | 88.2 to 93.8 | transistors | met |
| blh_phase_margin (deg) | at least 45 | 77.9 | ss, 0 C | 77.9 to 81.3 | transistors | met |
| bias_startup (us) | at most 2 | 0.177 | ss, 85 C | 0.140 to 0.177 | transistors, schematic | met |
| logic_bench (failures), logic_reset (unknown outputs) | 0 | 0 | | 0 | RTL, Icarus | met |
| flow_violations | 0 | 0 | | 0 | routed logic | met |
| flow_setup_slack, flow_hold_slack (ns) | at least 0 | 5.06, 0.191 | slow, fast | | routed logic, 5 % derate | met |
| offset_untrimmed (fC), reported | | | | -9.6 to 16.8 | transistors | |
| baseline_shift_10mhz (mV), stretch | at most 10 | 10.6 | ss | 1.2 to 10.6 | transistors | missed at ss |
| inl up to 500 fC (%), stretch | at most 3 | 24.3 | ss | 16.3 to 24.3 | model | missed |
| count_after_burst (counts), own row | 0 | 0 | tt, ss, ff | 0 | transistors | met |
| count_after_bursts (counts), own row: 5 MHz bursts of 5 to 30 fC | 0 | 9 | ss, 22 fC | 0 to 9 (lost after 15 and 22 fC at every corner) | transistors | missed (pending) |
| shift_after_held_bursts (mV), own row: 8, 15, 22, 30 fC | at most 0.8 | 3.84 | ss, 22 fC | 0.02 to 3.84 | transistors | missed (pending) |
| shift_after_small_bursts (mV), own row: 5, 6 fC | at most 1 | 1.043 | ss, 6 fC | 0.705 to 1.043 | transistors | missed (pending) |
| baseline_excursion_10mhz (mV), printed | | -32.7 | ss | -32.7, -10.1, +3.3 at ss, tt, ff | transistors | |
| pulse_excess (mV), printed | | 0.090 | ff | 0.074 to 0.090 | transistors, comparator and DAC alone (schematic) | |
| offset_after_pulsed_wake (fC), own row | -1 to 1 | 0.8 | ff | 0.5 to 0.8 | transistors | met |
| settled_at_done (mV), own row | at most 1 | 0.50 | ss | 0.25 to 0.50 | transistors | met |
| comparator_low_at_done (us), own row | at least 0.5 | 3.49 | ss | 3.49 to 4.30 | transistors | met |
| counter_reading (counts), own row | 0 | 0 | tt, ss, ff | 0 | transistors and logic | met |
| comparator_hysteresis (mV), own row | at most 0.2 | 0.135 | ff | 0.119 to 0.135 | transistors, comparator and DAC alone (schematic) | met |
| hold_latency, hold_negative_latency (ns), own rows | at most 4 | 2.39, 1.97 | ss | 2.01 to 2.39, 1.39 to 1.97 | transistors, schematic block | met |
| hold_stretch, hold_negative_length (ns), own rows | 20 to 45, 100 to 180 | 26.5, 160.5 | ff, ss | 26.5 to 34.6, 139 to 161 | transistors, schematic block | met |
| hold_bound (ns), own row | 250 to 600 | 375 | ff | 375 to 424 | transistors, schematic block | met |
| hold_injection, hold_release (mV), own rows | at most 0.5 | 0.37, 0.26 | tt, ss | 0.16 to 0.37, 0.02 to 0.26 | transistors, schematic block | met |
| hold_threshold (mV of the CSA's fall), own row | at most 100 | 50 | ss | 45 to 50 | transistors, schematic block | met |
| hold_false_starts, hold_at_rest (16 samples), own rows | 0 | 0 | | 0 | transistors, schematic block | met |
| planted faults: startup_device_open, search_vote_threshold, hysteresis_device_short, hold_comparator_starts | caught | caught | | | | met |
| core: blh_gm (uS), extracted | 120 to 230 | 134.4 | ss | 134.4 to 171.3 | extracted layout | met |
| core: csa_phase_margin at 5 pF (deg), extracted | at least 60 | 64.5 | ss | 64.5 to 79.4 | extracted layout | met |
| core: buffer up slew (V/us), extracted | 0.004 to 0.02 | 0.00545 | ss | 0.00545 to 0.0102 | extracted layout | met |
| core: buffer down slew (V/us), extracted | 0.03 to 0.12 | 0.058 | ss | 0.058 to 0.077 | extracted layout | met |
| core: DRC, LVS of the three cells; fault gm_pair_drain_crossed | zero, match; caught | | | | | met |

The channel ended SIGNOFF OPEN, with 36 of 40 items met and pytest 167 passed. Its four failures
stand in the pending list with their reasons. trim_range at ss is the same figure as before (the
offset's contributor table is begun in the design notes). The three bursts rows fail because the
track-and-hold's trigger fires only at 19 to 25 fC while the loop restores each smaller burst's
mean, 0.14 to 0.17 mV a fC at 5 MHz. The core ended SIGNOFF PASS. Nothing stood beside the clone,
so signoff compared no lock. `signoff run signoff/channel.toml` on the working tree of commit
6c421c7, beside the lock (lock PASS), gave the same figures for every row the two runs share, but
gain and peaking, which moved with the pulse bench's step. Core-minutes of the channel's benches in this
run, from the run folders' times on the loaded host: mc 54.0 (48 runs), bursts 32.5 (18), train 28.8
(3, the longest 10.3 min), model 19.3 (3), pulse 17.4 (9), wake_pulsed 9.8, hold 8.6, wake 4.6, flow
4.5, comparator 2.9, loops 1.6, noise 1.3, startup and logic under 1. The planted faults took 60 s
against 534 s before, since the hysteresis fault now fails a 40-second comparator deck in place of
three model benches, and the pulse bench's step is capped at 1 ns in place of 0.5 ns (gain 0.2 to
0.5 % higher at tt, design notes, Benches). The whole run stays over the 20 minutes it aims at. Within the 10 MHz train the baseline swings to -32 mV at ss before it settles (`doc/curve_baseline.png`). Outside
CI, the channel's pulse and mc benches were run where the passives cross the transistors' corner
(design notes, Crossings of the ranges): the gain reaches 1.42 mV/fC at ss with low R and C and
the peaking time 26.3 ns at ff with high R and C, both in the pending list; the track-and-hold's
bench meets its rows at all four crossings.

## Use

    make sim CORNER=tt     # whole channel, train bench, at one corner (ss and ff too)
    make test              # builds the logic library, runs pytest, then signoff run on each configuration

`make wake CORNER=ss` runs the channel from power-down release to the end of the search and the
threshold staircase; `make mc` runs 16 fixed-seed mismatch samples of the calibrated offset;
`make comparator` and `make blocks` run each block's own bench at the three corners, and `make
crossings` at the crossings of the ranges (slow and hot, fast and hot at 1.62 V, and the passives
at their opposite corner to the transistors), from `signoff/local/blocks.toml`, which CI does not run. `make
layout` draws each cell under `layout/` into `build/layout/`; `make pex` extracts the drawn core
(`signoff/core.toml`), matches it against the schematics, merges parallel fingers into
`build/pex/` and runs the channel's pulse bench on it.
`signoff sim signoff/channel.toml bursts --corner tt -j 2` runs the channel through a wake, then
one 5 MHz burst of 30 pulses of 5, 6, 8, 15, 22 or 30 fC (one run each, `burst_fc`) and ten 4 fC
pulses after it; its three rows are missed on the present design and stand in `signoff/pending`.
The block bench hold_linear (in `make blocks`) finds where the buffer's climb per pulse stops
growing in proportion to the charge.
`make crossings-channel` runs the channel's pulse and mc benches at the crossings of the
passives against the transistors (`signoff/local/channel_crossings.toml`), and `make pictures`
draws the PNGs of the drawn cells in `doc/`. `make model CORNER=tt` fits the behavioural model at
one corner and keeps its parameters in `build/model/`; `make model-linearity`, `model-efficiency`
and `model-wake` run the records too long for CI on those parameters. `make flow` takes the logic
through the stock OpenROAD flow. After a whole run, `make datasheet` prints every figure with its
limit, worst corner, margin and source, and `make curves` draws the datasheet's curves into
`doc/`.

The project needs `signoff`, the sign-off command that judges every row of the specification
(`signoff help`). Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which lists every unmet row with its figure
and reason and every part not built yet. It also needs ngspice 45, Verilator, Icarus Verilog, Magic,
Netgen, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`; `.ci/run` installs the Python packages (numpy, scipy, pytest, matplotlib).

## Blocks

| cell | ports | does |
|---|---|---|
| ec_csa | in out out_n rep ib1 ib2 ibsf vdd vss | M1 of 100 units 10/0.15 at 360 uA (weak inversion), nmos cascode, pmos load of 100 uA cascoded in weak inversion, 260 uA branch into M1 alone, lvt follower with its body on its source (deep n-well), Rf 34.5 kOhm and Cf 0.333 pF; the vbl replica (10 M1 units) at rep; out_n is the follower's output, tied to out outside the cell (the loop-gain bench breaks it there); drawn (`layout/ec_csa.tcl`) |
| ec_shaper | inp sum out vbl cal ib vdd vss | Rin 6.75 kOhm (opened from the CSA and shorted while cal is high), two-stage OTA with an lvt pmos input pair whose bodies sit on vdd, Rsh-Csh feedback, 1.1 kOhm-1.6 pF output filter |
| ec_blh_buffer | in out out_n vblp acq park ib vdd vss | level shifters, gain stage of about 7 with a replica-referenced common mode, follower with a capped drain into C_L 5 pF: 0.008 V/us up, 0.06 V/us down (block bench, tt), cap and sink from one matched bank, the cap's node clamped near its working level; acq raises the up rate to about 0.1 V/us; park holds C_L at vblp; out_n is the follower's output, tied to out outside the cell; drawn (`layout/ec_blh_buffer.tcl`) |
| ec_blh_hold | in trig comp en out ib vdd vss | track-and-hold between the shaper's output and the buffer: 100 kOhm into 0.4 pF (a 45 ns low-pass), an nmos switch with a dummy on each side; it opens on an AC-coupled trigger on the CSA's output (a fall of 45 to 60 mV, about 19 to 25 fC, 2.0 to 2.5 ns after it starts; hold bench, schematic, CI run of 5012f30 and the crossings), which leads the shaper's output by about 5 ns; the comparator extends a hold the trigger started, a 30 ns stretch follows, a 400 ns bound ends it; a second trigger holds negative pulses for 100 ns after they end; en (done) enables it; schematic |
| ec_blh_gm | in ref out park ib vdd vss | cascoded integrator (1.4 pF in four MIM units, dc gain near 1500) against vbl, degenerated output stage into `sum`; park holds the integrator at its zero-current level; drawn (`layout/ec_blh_gm.tcl`) |
| ec_comparator | inp vth vbl cal trp trn out ib vdd vss | four resistor-loaded preamplifier stages, gain stage, hysteresis while counting, pulse-width filter of about 3 ns at the output |
| ec_trim_dac | c0..c5 cal trp trn ib vdd vss | binary current cells into the comparator's first-stage loads, a half cell steered by cal; a higher code raises the trip point |
| ec_bias | pd ib_* rep vbl vblp vdd vss | constant-gm core (10 uA at tt) with start-up, eight 10 uA outputs, 37.4 uA into the CSA's replica at rep, vbl (filtered) and vblp from it |
| ec_channel | in vth vbl clk pd comp trim5..trim0 done frame vdd vss | the top level, included by the benches; the wiring between the blocks is not drawn, so its estimated loads stay; the count is on the inner nets count15..count0 |
| ec_ctrl (rtl/) | clk pd comp -> park acq cal trim[5:0] done | PD, BIAS 20, ACQ 75 (acq for 50), SEARCH 6 x 8, SETTLE 35 cycles, RUN; comp through two flops; pd resets asynchronously |
| ec_counter (rtl/) | comp clk pd frame -> count[15:0] | counts comp's rising edges in a free-running Gray-coded count, synchronised into clk; frame freezes the count since the last frame, saturated at 65535 |
| ec_logic (rtl/) | clk pd comp frame -> park acq cal trim[5:0] done count[15:0] | ec_ctrl and ec_counter, the top of the OpenROAD flow (`flow/`) and of the logic benches (`tb/`) |

The logic runs inside ngspice through d_cosim, built with Verilator from `rtl/ec_ctrl_cosim.sv`,
whose single input vector is {frame, comp, pd, clk} and single output vector {count[15:0], done,
cal, acq, park, trim[5:0]}. The bridges take their levels from vdd and have 200 ps delays.

Design decisions and the failures met on the way are in `doc/design-notes.md`, and every finding
of the design reviews with the bench, row or test that covers it in `doc/design_review.rst`.
