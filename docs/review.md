# Design review: coverage

Each finding of the design review of the plan ("essence-counter — design review of the plan") is
listed with the bench, row or test that covers it and where it stands. Status words: **met** (the
named figure passes on the schematic at the named corners), **missed** (it runs and fails; listed
in signoff/pending), **open** (the covering bench or part is not built yet; listed in
signoff/pending). Figures are from the whole-channel schematic run of `signoff run
signoff/channel.toml` of commit b380e7a recorded in the README.

| finding | covered by | status |
|---|---|---|
| A1 comparator too slow for a threshold pulse | comparator block bench (`make comparator`, pulse 0.3 mV over the static trip, tau 10/12/16 ns, every corner and temperature); row offset_cal (mc.offset_fc) | comparator bench met: worst excess 0.12 mV, hysteresis 0.12-0.14 mV (`make comparator`, commit b380e7a); offset_cal open: 46 of 48 runs within -0.2 to 0.7 fC, 2 runs at ss without a value (pending) |
| A1 search cannot round (midpoint cell, vote) | ec_trim_dac half cell steered by cal; ec_ctrl majority of five on the last three decisions; rows offset_cal, trim_range | offset_cal and trim_range open (pending); the logic's self-checking bench is not built (pending) |
| A2 4 fC pulses lost after the 100 fC train | train bench: count_errors over both trains (rows count_tt, count), baseline_shift; project row count_after_burst | count_tt and count met at every corner; baseline_shift met (4.49 mV worst); count_after_burst missed, 3 to 8 (pending) |
| A3 search on a moving baseline | wake bench (real wake from the power-down operating point, staircase after done, t_wake_us and offset_fc); mc runs the real sequence; park on C_L and on the integrator | wake met (18.05 us at ss); two mc runs at ss still settling after Rin's reconnection (pending under offset_cal) |
| A4 CSA output room at ff, 85 C | pulse bench: csa_floor_mv at every corner and temperature; the model's floor | bench printed 165 mV or more at every corner and temperature; the model is not built (pending) |
| A5 model-agreement bar as wide as the figure | row model_agreement (model bench) | not built (pending) |
| B1 4 fC pulses lost after the 100 fC train | as A2 | as A2 |
| B2 search on a moving baseline | as A3 | as A3 |
| B3 comparator too slow | as A1 | as A1 |
| B4 search cannot round | as A1 (search) | as A1 (search) |
| B5 a -100 fC pulse lifts the baseline | train bench: one -100 fC pulse in the 4 fC train, counted as 0 in count_errors | count_tt and count met at every corner |
| C1 comparator too slow | as A1 | as A1 |
| C2 4 fC pulses lost after the 100 fC train | as A2 | as A2 |
| C3 trim range and step | comparator block bench (step, half-range per corner); rows trim_range and offset_cal | half-range 15.7-19.1 mV at every corner and temperature (`make comparator`, commit b380e7a); trim_range open: the buffer's offset spread is 3.9 mV rms against its 2 mV budget (pending) |
| C4 ENC budget | noise bench: enc_e at every corner and temperature, with a lone res_high_po held against 4kTR in the same deck | missed: 1381 to 1710 e- against 1500 (pending) |
| C5 CSA phase margin and speed | loops bench csa_pm_deg; pulse bench peaking_ns, every corner and temperature | met: 69.2 deg or more, 24.4 ns or less |
| D1 DC current at the summing node | vbl is the M1 replica; the pulse bench prints gm_dc_ua at every corner | printed: -1.25 to 0.27 uA |
