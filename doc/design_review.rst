Design review
=============

The plan was reviewed before design; the review's findings and the three cases of a second
reading are kept here as a table. The first eleven rows are the findings of "essence-counter —
design review of the plan"; the last three are the second reading's cases, each run on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - Comparator too slow for a CR-RC pulse peaking 0.3 fC over its trip (A1, B3, C1)
     - high
     - Comparator specified by that pulse; four preamplifier stages at 250 uA
     - Comparator pulse bench at every corner; mc.offset_fc
   * - Search keeps one side of the null; hysteresis and DAC step unbudgeted (A1, B4, C3)
     - high
     - Half-step cell steered by cal; hysteresis only while counting; majority of five on the last three decisions
     - mc rows offset_cal, trim_range
   * - 4 fC pulses lost after the 100 fC train (A2, B1, C2)
     - high
     - Slower up-slew, vth from the gain of the same run, quiet gap between trains
     - train.count_errors at every corner
   * - A -100 fC pulse lifts the baseline over the threshold (B5)
     - high
     - Limited down-slew; a -100 fC pulse in the 4 fC train
     - train.count_errors
   * - The search decides on a moving baseline (A3, B2)
     - high
     - park holds C_L and the integrator; acq adds slew current only
     - wake bench (real wake, staircase after done); mc runs the real sequence
   * - CSA output runs out of room at ff, 85 C (A4)
     - medium
     - Cf 0.6 pF, Rf/Rin near 5, 80 uA follower
     - pulse.csa_floor_mv at every corner and temperature
   * - DC current at the summing node (D1)
     - medium
     - vbl is the M1 replica itself
     - pulse.gm_dc_ua at every corner
   * - ENC above budget at 85 C (C4)
     - high
     - OTA at 250 uA, Rf/Rin 5, every source booked at 85 C
     - noise.enc_e with a lone res_high_po against 4kTR
   * - CSA phase margin against CSA speed (C5)
     - high
     - I1 100 uA, I2 200 uA
     - loops.csa_pm_deg, pulse.peaking_ns
   * - Model-agreement bar as wide as the figure (A5)
     - medium
     - The specification's 1.5 mV stays; 0.3 mV is the design goal
     - model.bl_agreement_mv (model bench, not built)
   * - Staircase starting at the limit reads every trip between 0 and 1 fC as -1 fC
     - high
     - The staircase starts at 0.5 fC; a trip below it reads one step lower still, so the row fails
     - mc and wake benches; tests/test_staircase.py
   * - A detector pulse during the search leaves the threshold wrong for the frame
     - high
     - cal opens Rin from the CSA and shorts it during ACQ and SEARCH; a SETTLE state of 20 cycles lets the baseline settle before done
     - wake_pulsed bench (the wake bench with 100 fC pulses at 5 MHz from power-down release); project row offset_after_pulsed_wake
   * - No row checks 4 fC pulses straight after 100 fC pulses
     - high
     - Ten 4 fC pulses from 200 ns after the last 100 fC pulse, one count a slot
     - project row count_after_burst (train bench)
