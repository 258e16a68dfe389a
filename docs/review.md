# Design review: coverage

Each finding of the design review of the plan ("essence-counter — design review of the plan") is
listed with the bench, row or test that covers it and where it stands. Status words: **met** (the
named figure passes on the schematic at the named corners), **missed** (it runs and fails; listed
in signoff/pending), **open** (the covering bench or part is not built yet; listed in
signoff/pending). Figures are from the whole-channel schematic run of `signoff run
signoff/channel.toml` recorded in the README.

| finding | covered by | status |
|---|---|---|
| A1 comparator too slow for a threshold pulse | comparator block bench (`make comparator`, pulse 0.3 mV over the static trip, tau 10/12/16 ns, every corner and temperature); row offset_cal (mc.offset_fc) | comparator bench met (worst excess 0.12 mV); offset_cal as in the README |
| A1 search cannot round (midpoint cell, vote) | ec_trim_dac half cell steered by cal; ec_ctrl majority of five on the last three decisions; rows offset_cal, trim_range | rows as in the README; the logic's self-checking bench is open |
| A2 4 fC pulses lost after the 100 fC train | train bench: count_errors over both trains (rows count_tt, count), baseline_shift; project row count_after_burst | count_tt met at tt; count and count_after_burst as in the README |
| A3 search on a moving baseline | wake bench (real wake from the power-down operating point, staircase after done, t_wake_us and offset_fc); mc runs the real sequence; park on C_L and on the integrator | as in the README |
| A4 CSA output room at ff, 85 C | pulse bench: csa_floor_mv at every corner and temperature; the model's floor | bench met; the model is open |
| A5 model-agreement bar as wide as the figure | row model_agreement (model bench) | open: the model bench is not built |
| B1 4 fC pulses lost after the 100 fC train | as A2 | as A2 |
| B2 search on a moving baseline | as A3 | as A3 |
| B3 comparator too slow | as A1 | as A1 |
| B4 search cannot round | as A1 (search) | as A1 (search) |
| B5 a -100 fC pulse lifts the baseline | train bench: one -100 fC pulse in the 4 fC train, counted as 0 in count_errors | count_tt met at tt |
| C1 comparator too slow | as A1 | as A1 |
| C2 4 fC pulses lost after the 100 fC train | as A2 | as A2 |
| C3 trim range and step | comparator block bench (step, half-range per corner); rows trim_range and offset_cal | step 0.50-0.60 mV, half-range 15.8-19.0 mV (block bench); rows as in the README |
| C4 ENC budget | noise bench: enc_e at every corner and temperature, with a lone res_high_po held against 4kTR in the same deck | missed (see signoff/pending) |
| C5 CSA phase margin and speed | loops bench csa_pm_deg; pulse bench peaking_ns, every corner and temperature | as in the README |
| D1 DC current at the summing node | vbl is the M1 replica; the pulse bench prints gm_dc_ua at every corner | printed; below 1.2 uA on the schematic runs |
