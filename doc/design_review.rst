Design review
=============

Every finding of the reviews of the plan is kept here with its failing case, its severity, the
fix or the reason for none, the bench, row or test that covers it, and its status. The first
rows are the findings of "essence-counter — design review of the plan" and the three cases of
its second reading; the rows R1 to R14 are the review of the first landing ("Review of the first
landing" and "Review of revision 2" in the same document). Status words: **met** (the named
figure passes on the schematic at the named corners), **missed** (it runs and fails, and stands
in signoff/pending with its reason), **open** (the covering part is not built yet, and stands
in signoff/pending). Figures are from the CI run named in the README (commit f9ddc1e, the
drawn core extracted) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 24 7 27 24 18

   * - Failing case
     - Severity
     - Fix, or why none
     - Bench, row or test
     - Status
   * - Comparator too slow for a CR-RC pulse peaking 0.3 fC over its trip (A1, B3, C1)
     - high
     - Comparator specified by that pulse; four preamplifier stages at 250 uA
     - Comparator block bench (`make comparator`); row offset_cal
     - met: pulse excess at most 0.14 mV at every corner and crossing (`make crossings`); offset_cal met
   * - Search keeps one side of the null; hysteresis and DAC step unbudgeted (A1, B4, C3)
     - high
     - Half-step cell steered by cal; hysteresis only while counting; majority of five on the last three decisions
     - Rows offset_cal and trim_range; comparator block bench (step, half-range)
     - met: offset_cal and trim_range at every corner (README's run); the vote and the midpoint are cases of the logic bench (logic_bench met); the DAC step is 0.553 mV at tt (model fit), on the upper edge of the 0.50 to 0.55 mV planned
   * - 4 fC pulses lost after the 100 fC train (A2, B1, C2)
     - high
     - Slower up-slew, vth from the gain of the same run, quiet gap between trains
     - Rows count_tt, count, baseline_shift (train bench)
     - met: count_tt and count 0, baseline_shift at most 5.65 mV (ss)
   * - A -100 fC pulse lifts the baseline over the threshold (B5)
     - high
     - Limited down-slew; a -100 fC pulse in the 4 fC train
     - Rows count_tt and count
     - met: count 0 at every corner
   * - The search decides on a moving baseline (A3, B2)
     - high
     - park holds C_L and the integrator; acq adds slew current only
     - Wake bench (real wake, staircase after done); mc runs the real sequence; the model bench prints the loop's crossover
     - met: wake 18.05 us at ss; every mc run gives a value; the crossover is 126, 97 and 147 kHz at tt, ss and ff (model fit), below the 150 kHz planned, with the rows it protects met
   * - CSA output runs out of room at ff, 85 C (A4)
     - medium
     - 80 uA follower sinking through a 32/2 device, Rin 6.75 kOhm; with Cf 0.333 pF the CSA is linear within 5 % to 91 fC at ff (csa block bench)
     - pulse.csa_floor_mv at every corner and temperature
     - met: room printed at every corner and temperature (pulse bench)
   * - DC current at the summing node (D1)
     - medium
     - vbl is the M1 replica itself
     - pulse.gm_dc_ua at every corner
     - printed at every corner (pulse bench)
   * - ENC above budget at 85 C (C4)
     - high
     - OTA at 250 uA, Rf/Rin 5, every source booked at 85 C
     - Row enc, with a lone res_high_po held against 4kTR in the same deck
     - met: 1473 e- at ss, 85 C, after the CSA's rework (R4)
   * - CSA phase margin against CSA speed (C5)
     - high
     - I1 100 uA, I2 260 uA, Cc 0.12 pF
     - Rows csa_phase_margin and peaking
     - met: 64.2 deg and 22.88 ns worst
   * - Model-agreement bar as wide as the figure (A5)
     - medium
     - The specification's 1.5 mV stays; 0.3 mV is the design goal
     - Row model_agreement (model bench)
     - met: see the README's run; the model bench prints the 10 MHz agreement beside it
   * - Staircase starting at the limit reads every trip between 0 and 1 fC as -1 fC
     - high
     - The staircase starts at 0.5 fC; a trip below it reads one step lower still, so the row fails
     - mc and wake benches; tests/test_staircase.py
     - met (tests pass)
   * - A detector pulse during the search leaves the threshold wrong for the frame
     - high
     - cal opens Rin from the CSA and shorts it during BIAS, ACQ and SEARCH; SETTLE lets the baseline settle before done
     - wake_pulsed bench; project row offset_after_pulsed_wake
     - met: 0 to 0.4 fC
   * - No row checks 4 fC pulses straight after 100 fC pulses
     - high
     - Ten 4 fC pulses from 200 ns after the last 100 fC pulse, one count a slot
     - Project row count_after_burst (train bench)
     - met: 0 at every corner with the track-and-hold (H1 to H7); 10 at ss, 6 at tt and 4 at ff before it
   * - R1: the CSA's PMOS load is one device, and M1 runs in moderate inversion (gm/I_D 18.7)
     - high
     - M1 of 100 units at 360 uA; load xm4 320/1.5 cascoded by xm5 320/0.5 in weak inversion, the cascode's gate from a 5 uA branch under 40 kOhm; follower with its body on its source in a deep n-well
     - csa block bench (signoff/local/blocks.toml; it reads device parameters, so it runs on the schematic, as extracted devices are renumbered): m1_gm_id, m4_room_rest_mv, m5_room_rest_mv, m4_room_neg_mv, m5_room_neg_mv; rows csa_phase_margin, gain
     - met: gm/I_D 20.0 to 24.1 (tt, ss, ss hot, ff); at a -100 fC pulse xm5 goes 49 mV into triode at ss, 0 C and the step is 12 % short, which is the budget for the swing (count 0 at ss); csa_phase_margin 64.2 deg worst
   * - R2: 3 to 8 of ten 4 fC pulses lost after the 100 fC train
     - high
     - A pmos clamp holds the cap's node near its working level, so the cap stays saturated and dumps less charge; rates unchanged
     - Project row count_after_burst; buffer_pulses block bench (climb per pulse with the up-slew cell off); a gated baseline holder put to a design review (G1 to G13 below)
     - met with the track-and-hold at the buffer's input (ec_blh_hold, H1 to H7 below): shift after the train 0.12 to 0.30 mV, count_after_burst 0 at every corner. Before it: 2.9 to 5.7 mV with the drawn buffer and 4 to 10 counts lost; the gated plans (G1 to G13, D1 to D6) were reviewed and not built; on the fitted model no setting of the buffer's slews, dump and crossover reached 0.8 mV, and a halved slew bank made tt worse (4.56 mV)
   * - R3a: Rin's reconnection steps the shaper up by as much as 21 mV (ss); two mc runs gave no value
     - high
     - Larger vbl replica for a smaller step; SETTLE 35 cycles with ACQ 75, so the wake stays 18.05 us; acq at 0.1 V/us, which was tried in SETTLE and taken back (design notes)
     - Rows offset_cal, trim_range (every run must give a value); project rows settled_at_done, comparator_low_at_done
     - met: settled_at_done 0.51 mV and comparator_low_at_done 3.49 us worst without mismatch; the vbl replica is 10 M1 units drawn beside M1, and over the mc samples every run gave a value
   * - R3b: mean + 3 sigma of the code is 1.42 of the range at ss
     - high
     - Buffer offset cut towards its 2 mV rms budget; step and systematic offset as in the design notes
     - Row trim_range at tt, ss and ff with 16 samples
     - missed: trim_range -1.263 at ss (pending) since the track-and-hold joined the netlist and the later devices drew new mismatch (-0.940 with the earlier draws, -0.951 before the block); offset_cal -0.2 to 0.7 fC; the buffer stays at 2.23 mV rms against 2 mV (pending: buffer_offset)
   * - R3c: the mc post failed on the wake-time check
     - medium
     - The mc post measures offset and code and reports the wake time under mismatch (mc.t_wake_us, no row)
     - benches/post/staircase.py (mode mc)
     - met
   * - R3d: offset_untrimmed used a nominal 0.5 mV step
     - low
     - A second comparator and DAC in the wake deck measure the step at code 0 and 63 on ramps
     - mc.trim_step_mv; tests/test_staircase.py (trim_step)
     - met
   * - R3e: at tt the shaper is 1.5 mV from its final value at done and the comparator falls 0.11 us before done
     - high
     - SETTLE 35 cycles (ACQ 75)
     - Project rows settled_at_done (at most 1 mV) and comparator_low_at_done (at least 0.5 us), every corner
     - met at every corner without mismatch
   * - R4: ENC 1710 e- at ss, 85 C; the recorded analysis named the wrong sources
     - high
     - Contributor table before and after in the design notes; Cf 0.333 pF, Rf 34.5 kOhm, Rin 6.75 kOhm, M1 at 360 uA; the shaper pair's bodies on vdd keep it out of triode at ff, 85 C; the output filter at 1.1 kOhm and 1.6 pF
     - Row enc at every corner and temperature, on the extracted core; contributor table in the design notes
     - met: 1216 to 1473 e-, worst at ss, 85 C
   * - R5: nothing is drawn
     - high
     - Magic Tcl scripts under layout/, signoff/core.toml of kind analog
     - core.toml: DRC, LVS, one row on each drawn block; channel.toml with layout keys
     - met: ec_csa, ec_blh_buffer and ec_blh_gm drawn, DRC zero, LVS match, each block's row met on its extracted layout (csa_phase_margin, blh_buffer_slew_up and _down, blh_gm), the layout fault caught; the channel simulates all three extracted
   * - R6: no model
     - high
     - model/ in Python, one class a block, fitted at each corner from block decks on the extracted core; the model bench runs the 100 fC train on the model and on transistors; make model and the records (linearity, efficiency, wake-ups)
     - Rows model_agreement, inl (stretch), comparator_hysteresis; planted fault hysteresis_device_short
     - met: model_agreement at every corner; inl missed (15.8 % at tt, stretch, out of reach on this architecture: design notes, Model); the fault is caught
   * - R7: the logic has no bench, reset test or flow
     - high
     - Self-checking bench around a behavioural channel and a reset test in Icarus (logic bench); the stock OpenROAD flow on ec_logic (flow bench)
     - Rows logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack; planted fault search_vote_threshold
     - met: 0 failures, 0 unknown outputs, 0 violations, setup and hold slack positive at both corners; the fault is caught
   * - R8: the channel keeps no count
     - medium
     - ec_counter: 16 bits, clocked by comp, a Gray-coded count read and cleared by frame in the clk domain, saturating; co-simulated in every channel bench
     - Logic bench (Poisson frames, saturation); row counter_reading (train bench)
     - met: the counter's reading equals the comparator's edges in the train bench at every corner
   * - R9: two review tables and a second corner header
     - low
     - One table (this one) and one doc folder; block benches run by signoff sim from signoff/local/blocks.toml; scripts/run_block.py removed
     - `make blocks`, `make comparator`, `make crossings`
     - met
   * - R10: Cf 0.45 pF with Rf 27 kOhm alone lifts the gain past 1.3 mV/fC
     - medium
     - Rin scales with Rf (6.75 kOhm with Rf at 36 kOhm); Rf then went to 34.5 kOhm for the extracted peaking time
     - Rows gain (ff, 0 C), peaking (ss, 85 C), enc
     - met: gain 0.982 to 1.175, peaking 22.88 ns worst
   * - R11: rates alone cannot bring the shift to 0.8 mV
     - high
     - Cut the charge dumped when the cap engages; the rates stay
     - buffer_pulses block bench at tt and ss; rows count, count_after_burst
     - met by another route: the dump is cut and the rates stay, but the shift fell only once the track-and-hold kept large pulses out of the buffer (as R2: 0.12 to 0.30 mV); the drawn buffer's parasitics raise the climb per pulse from 0.075 to 0.124 mV (design notes, Drawn core)
   * - R12: neither trim lever alone covers mean + 3 sigma
     - high
     - As R3b
     - Row trim_range
     - missed: trim_range -1.263 at ss (pending) since the track-and-hold joined the netlist and the later devices drew new mismatch (-0.940 with the earlier draws, -0.951 before the block); offset_cal -0.2 to 0.7 fC; the buffer stays at 2.23 mV rms against 2 mV (pending: buffer_offset)
   * - R13: a cascoded load leaves the high node no room to rise at ss
     - high
     - Cascode in weak inversion and a follower without body effect for the room
     - csa block bench: load headroom at -100 fC; row count at ss
     - met: the room is budgeted (xm5 49 mV into triode at the peak at ss, 0 C, the step 12 % short) and count is 0 at every corner
   * - R14: mc is 70 % of CI
     - medium
     - Staircase steps of 250 ns in place of 1 us (27.6 us a run in place of 46.8 us); at ss on four seeds the codes were the same and the offsets 0.1 to 0.2 fC higher while the old step was still settling (design notes)
     - Whole run's time in the closing record
     - met: the channel's whole run took 23 min 43 s on 8 cores with the drawn core extracted, after the transient's step was capped at 5 ns in the train and wake benches (design notes, Drawn core)

Review of a gated baseline holder
---------------------------------

A change to the architecture for count_after_burst (R2, R11) was put to one design reviewer,
given only the specification, the architecture and the plan: during counting, the comparator's
output opens a pass gate between the buffer's output stage and C_L, for at most two clock
periods, with the buffer's feedback taken from its output stage. The reviewer worked the cases
by hand and with small numerical models of the CR-RC shape (no simulation of the channel). The
plan is not built: G1 and G2 show that the gate alone does not reach the 0.8 mV the count needs
at ss, since the charge dumped from the follower's drain node lands before the comparator can
open the gate, and the tail after it closes is still outside the buffer's linear range.
count_after_burst stays pending with the three attempts recorded in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 24 7 27 24 18

   * - Failing case
     - Severity
     - Fix, or why none
     - Bench, row or test
     - Status
   * - G1: the dump from the follower's drain node and the first climb land in C_L within 0.1 to 0.5 ns of a 100 fC pulse's onset, before hold rises (comparator delay 5 to 15 ns at ss)
     - high
     - Keep the clamp on the drain node; or open the gate before the buffer sees the pulse (a delay at the buffer's input longer than comp to hold, or a trigger from the gain stage's overload)
     - buffer block bench with hold delayed by the comparator's delay at ss; count_after_burst
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - G2: when the gate closes the input is still 1.5 to 2 mV above C_L, outside the 0.6 to 1.6 mV linear range, so the capped climb resumes for about 14 ns; 0.2 to 0.9 mV a pulse against the plan's 0.05
     - high
     - Hold for 30 to 40 ns after comp falls, from a delay in the buffer, or release on a lower level
     - train at ss and ff, shift read 200 ns after the burst
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - G3: the model would not know the gate, and model_agreement would miss by up to 3.2 mV
     - high
     - The model's baseline holder gets the gate, fitted from block runs
     - Row model_agreement
     - open: the model is not built (pending: model_bench)
   * - G4: a two-clock bound against a 77 to 116 ns time over threshold, with pulses locked to the clock, can set the bound on every pulse of a train and switch the gate off for all of it
     - high
     - Bound of three or more samples, cleared on comp falling; state the synchroniser's latency
     - logic bench with the time over threshold and the phase swept
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - G5: with the gate open the buffer drives 0.13 pF; crossover about 38 times higher, margin an estimated 43 to 62 deg
     - medium
     - Size the hold capacitor or compensate the gain stage for 45 deg or more with hold high
     - loops with hold high
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - G6: at ss, 1.62 V and a 0.6 V level the pmos of the pass gate is off; only the nmos conducts (4 to 10 kOhm)
     - low
     - nmos switch with a dummy sized to the measured split
     - R_on at the crossings; change of C_L per toggle
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - G7: SETTLE runs ungated; at done the equilibrium moves by 1.5 to 3.5 mV, about 0.6 us of the wake's 1.95 us spare at ss
     - medium
     - Enable the gate from SETTLE
     - wake_pulsed at ss
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - G8: power-down during a pulse shares 0.13 pF x 75 mV into the parked C_L
     - low
     - Gate forced closed by pd, ordered after park
     - reset test; a power-down-mid-pulse case in wake
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - G9: a 1 pC pulse is cut mid-pulse by the bound and costs what a 100 fC pulse costs today
     - low
     - None needed for a row; a 1 pC train on the model
     - model record
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - G10: comparator chatter near threshold biases C_L low by about 0.2 mV; no lock-up found
     - low
     - None
     - logic bench with a chattering comp
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - G11: the asynchronous comp-to-hold path needs a max-delay constraint and a false path on the synchroniser in the flow
     - low
     - Constraints in the flow script
     - flow rows
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - G12: the drawn buffer, the ports table, the mode table and the wrapper's vector all change; the 10 MHz claim is unsupported
     - low
     - With the build, if it goes ahead
     - core.toml LVS; baseline_shift_10mhz
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - G13: after a -100 fC pulse the 4 fC pulses freeze C_L for 20 to 25 % of its climb back
     - low
     - None
     - Rows count_tt and count
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)

Review of a gated holder with a delayed buffer input
----------------------------------------------------

The gated plan was revised after a study on the fitted model (design notes, Baseline holder): the
buffer sees the shaper's output through an 8 to 12 ns delay, so the gate isolates C_L before a
pulse reaches the buffer, the gain stage's feedback is taken from the isolated output node, and a
"long" flag from two clock samples bounds the gate to 200 ns. One design reviewer, given only the
specification, the architecture and the plan, worked the cases at block level: short ngspice runs
of the comparator and of a copy of the buffer with the gate and an ideal time-shifted input, at
ss 1.62 V 0 C, tt 1.8 V 27 C and ff 1.98 V 85 C, with shifts after the burst scaled from the climb
per pulse by the measured ratio (estimates, no channel run). The plan as written is not built: D1
and D2 show a climb of 0.45 to 1.15 mV a pulse, against 0.97 to 1.56 mV today, and 0.9 to 2.3 mV
after the burst at ss even with a perfect gate. The reviewer's changed version, a track-and-hold
on the delayed input with C_L left connected and the release 25 to 30 ns after the comparator
falls, gave 0.008 to 0.025 mV a pulse at block level; it is the next plan, and needs a delay that
meets D5 and D6.

.. list-table::
   :header-rows: 1
   :widths: 24 7 27 24 18

   * - Failing case
     - Severity
     - Fix, or why none
     - Bench, row or test
     - Status
   * - D1: with the output isolated, the follower's capped 37 nA moves out_n's 0.13 pF at 0.3 mV/ns against a pulse rising at 11 to 15 mV/ns; the gain stage overloads on every pulse, and at release out_n is 21 to 25 mV above the baseline, so C_L jumps 0.44 to 1.03 mV
     - high
     - Hold the buffer's input, not its output: a track-and-hold on the delayed signal (1 pF, a 0.84/0.15 switch with 0.42/0.15 dummies), C_L left connected
     - Buffer block bench with hold driven (largest input to out_n gap during hold, gap at release); count_after_burst at every corner; the model's overload recovery for model_agreement
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - D2: the comparator rises 5.9 to 7.5 ns after the crossing and falls 3.9 to 4.5 ns after it; at release the delayed input is still 2.9 to 3.5 mV up, over the 0.6 mV where the cap engages, and at ss, 0 C hold comes 9.5 ns after the crossing, later than an 8 ns delay; 0.9 to 2.3 mV after the burst at ss with a perfect gate
     - high
     - Delay of at least 10 ns; hold stretched to the delay plus 25 to 30 ns after the comparator falls, made in the analog cell from comp and a registered enable; its length bounded (D3)
     - Train bench printing the delayed input at hold and at release, at ss 1.62 V 0 C and ff 1.98 V 85 C; count_after_burst; a logic-bench case for the stretch
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - D3: a 100 fC pulse holds the comparator high for 74 to 76 ns; in a 10 MHz train locked to the clock about three phases in four put a clock edge in every pulse, so "long" sets from the second pulse and the 10 MHz shift returns to 12.7 to 28.1 mV
     - medium
     - Set long only when the comparator stayed high between two edges (a flag set at the edge, cleared asynchronously when comp falls); bound hold by its duty, since with D2's stretch it lasts about 110 ns
     - Logic bench: 75 ns high, 25 ns low at several phases, hold asserted on every pulse; baseline_shift_10mhz
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - D4: half-size dummies of a 0.42/0.15 switch are 0.21 um wide, below the kit's narrowest nfet and with no model bin
     - low
     - 0.84/0.15 switch with 0.42/0.15 dummies (injection without dummies is 0.044 to 0.063 mV on C_L)
     - Buffer layout DRC and LVS; the buffer block bench's injection figure
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - D5: no delay the plan names meets its own flatness: group delay at 30 MHz 3.9 to 4.4 ns for an RC ladder, 5.1 to 5.3 ns for a first-order all-pass; a 10-section ladder lets 25 to 35 mV of the 100 fC edge reach the buffer before hold; only an active second-order all-pass meets it, with power, offset and noise unbudgeted
     - high
     - State the delay in the time domain (the delayed 100 fC pulse under 0.5 mV until the comparator's slowest rise plus the logic delay plus 1 ns, every corner); an active section with its budgets, or a tapered ladder shown to meet it
     - A delay block bench at every corner; mc for an active section
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)
   * - D6: a passive ladder of 0.5 to 1 pF on the 1.1 kOhm output filter adds 0.30 to 0.62 ns to the peaking time (0.6 ns to spare at ss, 85 C) and takes 2.9 to 5.4 % off the pulse
     - medium
     - Drive the delay from a buffered node, or keep the ladder at 0.25 pF or less (+0.14 ns), sized against the buffer's 44 to 67 fF input
     - Pulse bench (gain, peaking) at ss, 85 C on the extracted core
     - not built: superseded by the track-and-hold opened by a trigger on the CSA output (H1 to H7)

Budgets the reviewer recomputed that hold: the buffer's phase margin with hold asserted, 53 to 56
deg with 0.1 pF on out_n; the delay inside the baseline loop costs 0.3 to 0.64 deg; charge
injection 0.044 to 0.063 mV and droop 0.007 mV over a 104 ns hold at ff, 85 C; a 40 kOhm ladder
adds about 2 e- to the enc; no DC error from a passive delay; about 0.2 uW for the gate drive; a
single 100 fC pulse at 5 MHz never sets "long", and a stuck comparator holds C_L for 200 ns at
most; hold is off outside RUN.

Review of a track-and-hold opened by a trigger on the CSA output
----------------------------------------------------------------

The next plan for count_after_burst: a new block, ec_blh_hold, between the shaper's output and
the buffer's input. A trigger on the CSA's output, which leads the shaper's output by about 5 ns,
opens a switch before the shaper's output moves; the comparator keeps it open and a stretch
follows; a bound limits it; it acts only while counting. No delay line is needed, and the drawn
buffer, transconductor and CSA are unchanged. One design reviewer, given only the
specification, the architecture and the plan, worked the cases with short ngspice runs of the
extracted core, the schematic blocks and its own transistor version of the block sized as the
plan said (no logic; tt, ss 1.62 V 0 C and ff 1.98 V 85 C; no train, no mismatch Monte Carlo,
bound not modelled). The block as built answers H1 to H7 below; the statuses give the figures of
the CI run the README names (hold bench, rows hold_*, and the train bench) and of the crossings
(`make crossings`).

.. list-table::
   :header-rows: 1
   :widths: 24 7 27 24 18

   * - Failing case
     - Severity
     - Fix, or why none
     - Bench, row or test
     - Status
   * - H1: the coupling's undershoot after a -100 fC pulse (-11 to -13 mV at the trigger's gate with 1 MOhm) is within 17 mV of the threshold at ff; with 15 mV of mismatch in the trigger's bias it fires, holds the input 56 mV low for 400 ns and lifts the baseline 6 mV; -300 fC fires it at every corner
     - high
     - The coupling's time constant raised to about 0.5 us (2 MOhm, 0.2 pF), so the undershoot is about 4 mV; and a negative pulse is now held too (a second trigger on a rise of csa_out, 100 ns stretch), so what follows it finds the hold already on
     - Hold bench: hold_false_starts (no hold after a -100 or -300 fC pulse's own), hold_negative_latency, hold_negative_length, hold_at_rest with 16 mismatch samples; train: count
     - met: no hold after a -100 or -300 fC pulse's own at any corner or crossing, none at rest in 16 samples, negative latency 1.4 to 2.0 ns, length 139 to 161 ns; count 0 at every corner
   * - H2: the shaper's output dips 6.8 to 7.8 mV 1.5 to 5 ns after the charge, before the hold; the held value is -0.26 to -0.49 mV, so C_L dips instead of climbing and the baseline ends slightly high
     - medium
     - A 45 ns low-pass (100 kOhm, 0.4 pF) ahead of the switch keeps what reaches the hold small; the held error is budgeted in the shift and fitted by the model
     - Train: baseline_shift, count_after_burst at every corner; the model's hold (held error)
     - met: shift after the 100 fC train 0.12 to 0.30 mV, count_after_burst 0 at every corner; model_agreement 0.03 to 0.75 mV
   * - H3: injection at the hold edge up to -0.8 mV at ff with a 0.2 ns step; the held node drifts with the buffer's input capacitance; the standard-vt pfet of the pass gate is off at the shaper's 0.51 to 0.62 V
     - medium
     - nmos switch 0.84/0.15 alone, a 0.42/0.15 dummy on the held side, 0.4 pF held
     - hold_injection and hold_release (at most 0.5 mV each, every corner; the budget in the rows' text)
     - met: injection 0.16 to 0.37 mV, release 0.02 to 0.26 mV; at the crossings up to 0.30 and 0.44 mV
   * - H4: a hold started by the comparator freezes a small pulse near its peak (4 fC held 1.6 to 2.5 mV up for 38 to 58 ns)
     - low to medium
     - The comparator only extends a hold the trigger started; a pulse under the trigger's threshold is seen whole, as without the block
     - hold_false_starts (the comparator alone starts none); planted fault hold_comparator_starts
     - met: none at any corner; the fault is caught
   * - H5: pulses closer than the comparator's high time plus the stretch (about 9 to 12 MHz at tt) reset a bound kept by the raw signal, so the hold never releases
     - low to medium
     - The bound runs on the stretched hold and resets only when it ends; a negative trigger starts nothing while a positive hold is on (under a 10 MHz train the coupling follows csa_out's mean, and between pulses csa_out read as a rise)
     - hold_bound; train: baseline_shift_10mhz (stretch row)
     - met: bound 375 to 424 ns; the 10 MHz shift 1.2, 10.6 and 2.1 mV at tt, ss and ff (stretch, missed at ss alone) against 18.7, 26.5 and 13 mV before the block
   * - H6: the stretch was 16 ns at ff in the reviewer's version (bias 1.45 times), leaving 0.8 mV of tail at the release
     - low
     - The stretch is a 1 uA source into a capacitor, from the buffer's bias line: 29 to 31 ns at tt, ss and ff
     - hold_stretch (20 to 45 ns)
     - met: 26.5 to 34.6 ns; 22.6 to 36.0 ns at the crossings
   * - H7: 20 kOhm into 0.5 pF on the shaper's output takes about 4 % off the gain
     - low
     - 100 kOhm into 0.4 pF: at 5 MHz the shaper's output sees over 120 kOhm
     - Rows gain, peaking, enc on the extracted core
     - met: gain 0.971 to 1.175 mV/fC, peaking 22.77 ns worst, enc 1486 e- at ss, 85 C (1473 before the block)
   * - The noise and loop benches set vth with an e-source written 'vbl 0 1 0.002', which put it 0.43 V over vbl (found by the reviewer)
     - low
     - A 2 mV source from vbl
     - noise and loops benches
     - fixed

Budgets the reviewer checked that hold: at 100 fC the hold asserts 2.9 to 5.0 ns after the charge,
before the shaper's output rises; the second of two 100 fC pulses 200 ns apart fires it normally;
the trigger's gate noise is 0.42 mV rms against a threshold near 37 mV; with the hold, C_L's excess
per 100 fC pulse is 0.02 to 0.05 mV against 1.86 to 2.44 mV; the CSA's phase margin loses 0.4 deg
to 0.1 pF on its output, the baseline loop's 0.6 deg; about 15 uW.

Review of the third landing and of revision 3
---------------------------------------------

R15 to R21 are the review of the third landing and R22 to R26 the review of revision 3 ("Review of
the third landing" and "Review of revision 3" in "essence-counter — design review of the plan").
R22 to R24 belong to the second gain range, which is not built; they stand open with it. Figures
are from `signoff sim` runs named in the design notes (drawn core extracted, other blocks
schematic) unless a row names the whole run.

.. list-table::
   :header-rows: 1
   :widths: 24 7 27 24 18

   * - Failing case
     - Severity
     - Fix, or why none
     - Bench, row or test
     - Status
   * - R15: the offset's budget was never traced to its sources (code sigma 12.9 codes, 7.5 mV, at ss; the buffer's 2.23 mV is under a tenth of the variance)
     - high
     - A contributor table, each block alone with 16 samples at ss, then area where it says (plan of revision 4, part A, as the review of that plan corrected it in R27)
     - Block decks in signoff/local/blocks.toml (buffer, offset_gm, offset_comparator, offset_dac); rows trim_range and offset_cal
     - open: buffer 2.21 mV and transconductor 1.44 mV rms at ss (16 samples each); the comparator and DAC terms and the area changes are not done; trim_range still missed (pending)
   * - R16: the calibrated offset is not centred (means +0.26 to +0.38 fC)
     - medium
     - A fixed current while cal is high, sized from the mean measured on the resized comparator (R33)
     - Comparator bench prints the pulse excess and the hysteresis; row offset_cal
     - open: not built; the comparator bench now prints both terms (pulse excess 0.074 to 0.090 mV, hysteresis 0.119 to 0.135 mV at tt, ss, ff)
   * - R17: the hold covers pulses over about 20 fC only; 15 and 22 fC bursts lose 4 fC pulses
     - high
     - Bursts bench; a trigger that catches every pulse from about 5 fC (below); not built
     - bursts bench, rows count_after_bursts, shift_after_held_bursts, shift_after_small_bursts
     - missed (pending): 15 fC loses 3, 7, 2 and 22 fC 5, 9, 4 at tt, ss, ff; shift up to 3.84 mV (22 fC, ss)
   * - R18: at 10 MHz the baseline cycles within the train
     - low
     - Printed, gating nothing
     - train.baseline_excursion_10mhz_mv beside the stretch row
     - met: printed at every corner
   * - R19: a planted fault reruns the model bench
     - medium
     - The hysteresis from a short comparator deck in channel.toml (comparator bench, about 40 s a corner); the fault hysteresis_device_short aimed at that row (0.259 mV patched against 0.132 mV at tt); the pulse bench's step capped at 1 ns
     - Row comparator_hysteresis; fault hysteresis_device_short; the whole run's time
     - met for the fault; the whole run's time stands over 20 minutes (closing record and pending)
   * - R20: the hold's netlist carries its design history
     - low
     - Short reasons beside the devices, the history in the design notes
     - Reading; the netlist's devices unchanged (only comment lines differ)
     - met
   * - R21: offset_untrimmed is scaled by another DAC's step
     - low
     - Scale by the channel's own step, or print the code beside it
     - mc bench
     - open: mc prints trim_code beside offset_untrimmed_fc; the scaling is unchanged
   * - R25: the trigger fires at 6.3 fC at best while the buffer's linear range was taken to end near 2.5 fC
     - high
     - The linear limit measured: 7.9 to 15.8 fC (2.9 to 6.5 mV at the buffer's input), so the shift under the trigger is the loop restoring each burst's mean, 0.14 to 0.17 mV a fC at 5 MHz; the trigger must catch every pulse from about 5 fC (0.8 mV) whatever the buffer's range
     - hold_linear block bench (linear_limit_fc); bursts of 5 and 6 fC; hold bench with 16 samples (threshold sigma 19.1 mV at tt)
     - open: measured; the trigger is not changed
   * - R26: an offset cap of 4.5 mV misses its own target
     - medium
     - Cap 4.0 mV at ss; a fixed DAC offset for the code's mean
     - mc at ss on the locked samples and 64 more
     - open

Review of revision 4 (one reviewer, by reading, hand arithmetic and small runs on the kit)
------------------------------------------------------------------------------------------

The plan put to the reviewer: part A, the comparator's first stage as a standard-vt pair of about
96 um2 a device with wider load resistors, the DAC's replica following it, a fixed DAC offset and
a centring current; part B, a trigger with a 12 mV preamplified threshold; part C, the CI time.
The reviewer was given the specification, revision 3 and the plan. Its pair figures come from
the kit's Monte Carlo at 150 samples a device; its trigger timing from a numerical model.

.. list-table::
   :header-rows: 1
   :widths: 24 7 27 24 18

   * - Failing case
     - Severity
     - Fix, or why none
     - Bench, row or test
     - Status
   * - R27: a standard-vt comparator pair has no headroom: at ss, 1.62 V, 0 C with its gate at 0.45 V the source of a 96/1 device sits at 1.565 V, 55 mV for the tail
     - high
     - The pair stays lvt with about 150 um2 a device (75/2: 1.44 mV on the pair, source at 1.167 V); second stage lvt at four times the area; operating-point margins printed
     - Comparator deck: tail and pair saturation margins at ss with vbl at its maximum and at ff with vbl at its minimum, DAC at both ends
     - open: plan corrected, not built
   * - R28: a standard-vt trigger pair cannot bias at csa_out's level (source at 1.84 V for 10/3 at ss); gain 10 over 200 MHz leaves 12 to 14 fF a side
     - high
     - lvt pair with resistive loads, tail from the bias's gm; the CSA's phase margin shown with the pair on csa_out
     - Trigger operating point at ss; loops bench with the trigger; AC of the preamplifier
     - open: not built
   * - R29: the in-pulse threshold is not 5 fC: a 6 fC pulse stays over 12 mV for 1.7 to 4.1 ns and never fires; at +3 sigma 12 fC fires late or not at all
     - high
     - Size from the in-pulse firing charge: static, dynamic and 3 sigma within the charge shown safe unheld; the bursts bench since showed that charge is about 5 fC for the 0.8 mV row
     - Hold bench: firing charge over 16 samples at each corner; bursts of 10 and 12 fC
     - open: not built
   * - R30: a 0.5 us coupled reference rides on the pulses (14 to 17 mV under the 100 fC train; 6 to 9 mV toward firing after a -100 fC pulse)
     - medium
     - Freeze the reference while the hold is on, or compare with vbl and trim while cal is high
     - Hold bench: a 100 fC train then small pulses, a -100 fC pulse then quiet, on the extreme samples
     - open: not built
   * - R31: the bursts bench adds about 80 core-minutes to CI
     - medium
     - Bursts of 30 pulses, which settle as 100 do (within 0.015 mV at tt and ss); each charge its own run
     - The whole run's time
     - open: 18 runs of 1 to 2 minutes; the whole run stands over 20 minutes
   * - R32: the 148 uW left under the power row are spent twice (trigger and the noise room of the second range)
     - low
     - One power table before either lands
     - Row power with both changes in
     - open
   * - R33: an 80 nA centring current leaves +0.03 to +0.21 fC
     - low
     - Size it from the mean measured on the new comparator, at each corner
     - Comparator bench (pulse excess); mc mean
     - open
   * - Datasheet: input polarity reversed; vth's source and pd at power-up unstated; the model's linearity given as the channel's
     - high
     - Pins rows in, vth and pd, Noise and Limitations rewritten
     - Pulse bench's two gains; noise bench read against ground, outside CI
     - met

Checked and holding, by the reviewer: the kit's Monte Carlo moves toxe and nfactor as well as vth0
(the present lvt 48/0.5 pair is 4.6 mV, about 37 % of the variance at ss); wide load resistors of
1.41 by about 54.5 um keep 12.6 kOhm at 0.44 % each; a second stage at four times the area adds
about 0.4 mV; 0.3 pF more on sh_out moves the output filter's pole by under 0.15 ns; the DAC's
full scale tracks gm1 within 2 % over the corners only if its replica has the pair's W/L and
current density; a late hold freezes under 0.2 mV; false holds at rest about one in a million
frames at -3 sigma of a 7 mV threshold.
