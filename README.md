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
                               |   Rin  +----<---- ec_blh_gm <-- ec_blh_buffer <--+
                               |              (integrator       (slew-limited follower,
                               |               vs vbl; park)     C_L 5 pF; park, acq)
  ec_bias: constant-gm core, start-up, pd; 10 uA to each block; vbl from the replica of M1 drawn in ec_csa
  ec_ctrl (SystemVerilog, co-simulated): wake sequencer and 6-bit SAR at 10 MHz -> park acq cal trim done
```

## Results

All figures are from one whole `signoff run signoff/channel.toml` of commit 9c39501
(2026-12-23) and one `signoff run signoff/core.toml` of the same commit. The three drawn cells
(ec_csa, ec_blh_buffer, ec_blh_gm) are simulated from their extracted layouts (capacitance only);
the other blocks from their schematics, with junction areas, and the wiring between the blocks
from estimated loads, since the top level is not drawn. signoff's table says "on the schematic"
for every channel row because part of the channel is still schematic. The logic is co-simulated.
No figure comes from the model, which is not built. Corners: tt 1.8 V 27 C; ss 1.62 V 0 C, high
R and C; ff 1.98 V 85 C, low R and C; rows with temperatures run each corner at 0, 27 and 85 C.
"Worst" is the worst value over the corners, temperatures and samples the row names.

| row | limit | worst | where | least to greatest | status |
|---|---|---|---|---|---|
| gain (mV/fC) | 0.8 to 1.3 | 1.173 | ff, 0 C | 0.982 to 1.173 | met |
| peaking (ns) | at most 25 | 23.48 | ss, 85 C | 14.4 to 23.5 | met |
| baseline_shift, 100 fC at 5 MHz (mV) | at most 8 | 5.47 | ss | 2.92 to 5.47 | met |
| enc (e- rms) | at most 1500 | 1473 | ss, 85 C | 1215 to 1473 | met |
| offset_cal (fC), 16 samples a corner | -1 to 1 | 0.4 | tt, sample 1 | -0.4 to 0.4 | met |
| trim_range, 3 sigma of 16 samples | -1 to 1 | 0.944 | ss | -0.853 to 0.944 | met |
| wake (us) | at most 20 | 18.05 | ss | 18.05 | met |
| power (mW) | at most 2.2 | 2.027 | tt | 2.027 | met |
| count_tt (counts) | 0 | 0 | tt | 0 | met |
| count, every corner (counts) | 0 | 0 | tt, ss, ff | 0 | met |
| csa_phase_margin (deg) | at least 60 | 64.1 | ss, 27 C | 64.1 to 83.9 | met |
| shaper_phase_margin (deg) | at least 60 | 63.1 | ff, 27 C | 63.1 to 67.6 | met |
| buffer_phase_margin (deg) | at least 45 | 86.6 | ff, 27 C | 86.6 to 93.3 | met |
| blh_phase_margin (deg) | at least 45 | 80.0 | ss, 0 C | 80.0 to 82.9 | met |
| bias_startup (us) | at most 2 | 0.177 | ss, 85 C | 0.140 to 0.177 | met |
| model_agreement (mV) | at most 1.5 | | | | not built (pending) |
| logic_bench, logic_reset | 0 | | | | not built (pending) |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 | | | | not built (pending) |
| offset_untrimmed (fC), reported | | | | -10.2 to 9.0 | |
| baseline_shift_10mhz (mV), stretch | at most 10 | 25.95 | ss | 13.4 to 25.95 | missed |
| inl (%), stretch, on the model | at most 3 | | | | not built |
| count_after_burst (counts), own row | 0 | 10 | ss | 2 (ff), 6 (tt), 10 (ss) | missed (pending) |
| offset_after_pulsed_wake (fC), own row | -1 to 1 | 0.4 | tt, ss | 0 to 0.4 | met |
| settled_at_done (mV), own row | at most 1 | 0.53 | ss | 0.23 to 0.53 | met |
| comparator_low_at_done (us), own row | at least 0.5 | 3.49 | ss | 3.49 to 4.30 | met |
| planted fault startup_device_open | fails bias_startup | caught | | | met |
| core: blh_gm transconductance (uS), extracted | 120 to 230 | 134.4 | ss | 134.4 to 171.3 | met |
| core: csa_phase_margin at 5 pF (deg), extracted | at least 60 | 64.5 | ss | 64.5 to 79.4 | met |
| core: buffer up slew (V/us), extracted | 0.004 to 0.02 | 0.00545 | ss | 0.00545 to 0.0102 | met |
| core: buffer down slew (V/us), extracted | 0.03 to 0.12 | 0.058 | ss | 0.058 to 0.077 | met |
| core: DRC, LVS of ec_csa, ec_blh_buffer, ec_blh_gm | zero, match | zero, match | | | met |
| core: planted fault gm_pair_drain_crossed | fails LVS | caught | | | met |

The last CI run (commit ef68882, whose wake deck caps the transient step at 10 ns in place of 5 ns)
gave the same figures except offset_cal, -0.4 to 0.7 fC (ff, sample 14), and settled_at_done,
0.52 mV; it took 36 min 39 s on 8 cores, against the 30 minutes aimed at, on a host that ran the
same benches 40 % slower than in the whole run above. The channel's whole run took 23 min 43 s on 8 cores and ended SIGNOFF OPEN: every failure stands
in the pending list, which gives the reasons. The core's ended SIGNOFF PASS. Outside CI, the
channel's pulse and mc benches were run where the passives cross the transistors' corner (design
notes, Crossings of the ranges): the gain reaches 1.42 mV/fC at ss with low R and C and the
peaking time 26.3 ns at ff with high R and C, both in the pending list.

## Use

    make sim CORNER=tt     # whole channel, train bench, at one corner (ss and ff too)
    make test              # builds the logic library, runs pytest, then signoff run on each configuration

`make wake CORNER=ss` runs the channel from power-down release to the end of the search and the
threshold staircase; `make mc` runs 16 fixed-seed mismatch samples of the calibrated offset;
`make comparator` and `make blocks` run each block's own bench at the three corners, and `make
crossings` at the crossings of the ranges (slow and hot, fast and hot at 1.62 V, and the passives
at their opposite corner to the transistors), from `signoff/local/blocks.toml`, which CI does not run. `make
layout` draws each cell under `layout/` into `build/layout/`; `make pex` extracts the drawn core
(`signoff/core.toml`), matches it against the schematics and runs the channel's pulse bench.
`make crossings-channel` runs the channel's pulse and mc benches at the crossings of the
passives against the transistors (`signoff/local/channel_crossings.toml`), and `make pictures`
draws the PNGs of the drawn cells in `doc/`. `make model` and `make datasheet` are not built yet
and say so.

The project needs `signoff`, the sign-off command that judges every row of the specification
(`signoff help`). Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which lists every unmet row with its figure
and reason and every part not built yet. It also needs ngspice 45, Verilator and the SKY130 kit
under `$PDK_ROOT`; `.ci/run` installs the Python packages (numpy, scipy, pytest, matplotlib).

## Blocks

| cell | ports | does |
|---|---|---|
| ec_csa | in out out_n rep ib1 ib2 ibsf vdd vss | M1 of 100 units 10/0.15 at 360 uA (weak inversion), nmos cascode, pmos load of 100 uA cascoded in weak inversion, 260 uA branch into M1 alone, lvt follower with its body on its source (deep n-well), Rf 34.5 kOhm and Cf 0.333 pF; the vbl replica (10 M1 units) at rep; out_n is the follower's output, tied to out outside the cell (the loop-gain bench breaks it there); drawn (`layout/ec_csa.tcl`) |
| ec_shaper | inp sum out vbl cal ib vdd vss | Rin 6.75 kOhm (opened from the CSA and shorted while cal is high), two-stage OTA with an lvt pmos input pair whose bodies sit on vdd, Rsh-Csh feedback, 1.1 kOhm-1.6 pF output filter |
| ec_blh_buffer | in out out_n vblp acq park ib vdd vss | level shifters, gain stage of about 7 with a replica-referenced common mode, follower with a capped drain into C_L 5 pF: 0.008 V/us up, 0.06 V/us down (block bench, tt), cap and sink from one matched bank, the cap's node clamped near its working level; acq raises the up rate to about 0.1 V/us; park holds C_L at vblp; out_n is the follower's output, tied to out outside the cell; drawn (`layout/ec_blh_buffer.tcl`) |
| ec_blh_gm | in ref out park ib vdd vss | cascoded integrator (1.4 pF in four MIM units, dc gain near 1500) against vbl, degenerated output stage into `sum`; park holds the integrator at its zero-current level; drawn (`layout/ec_blh_gm.tcl`) |
| ec_comparator | inp vth vbl cal trp trn out ib vdd vss | four resistor-loaded preamplifier stages, gain stage, hysteresis while counting, pulse-width filter of about 3 ns at the output |
| ec_trim_dac | c0..c5 cal trp trn ib vdd vss | binary current cells into the comparator's first-stage loads, a half cell steered by cal; a higher code raises the trip point |
| ec_bias | pd ib_* rep vbl vblp vdd vss | constant-gm core (10 uA at tt) with start-up, eight 10 uA outputs, 37.4 uA into the CSA's replica at rep, vbl (filtered) and vblp from it |
| ec_channel | in vth vbl clk pd comp trim5..trim0 done frame vdd vss | the top level, included by the benches; the wiring between the blocks is not drawn, so its estimated loads stay; the count is on the inner nets count15..count0 |
| ec_ctrl (rtl/) | clk pd comp -> park acq cal trim[5:0] done | PD, BIAS 20, ACQ 75 (acq for 50), SEARCH 6 x 8, SETTLE 35 cycles, RUN; comp through two flops; pd resets asynchronously |
| ec_counter (rtl/) | comp clk pd frame -> count[15:0] | counts comp's rising edges in a free-running Gray-coded count, synchronised into clk; frame freezes the count since the last frame, saturated at 65535 |
| ec_logic (rtl/) | clk pd comp frame -> park acq cal trim[5:0] done count[15:0] | ec_ctrl and ec_counter, the top of the OpenROAD flow (`flow/`) |

The logic runs inside ngspice through d_cosim, built with Verilator from `rtl/ec_ctrl_cosim.sv`,
whose single input vector is {frame, comp, pd, clk} and single output vector {count[15:0], done,
cal, acq, park, trim[5:0]}. The bridges take their levels from vdd and have 200 ps delays.

Design decisions and the failures met on the way are in `doc/design-notes.md`, and every finding
of the design reviews with the bench, row or test that covers it in `doc/design_review.rst`.
