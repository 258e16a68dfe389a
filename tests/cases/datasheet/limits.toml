kind = "models"
kit = "sky130"

[[spec]]
name = "gain"
figure = "pulse.gain_mv_fc"
min = 0.8
max = 1.3
unit = "mV/fC"

[[spec]]
name = "peaking"
figure = "pulse.peaking_ns"
max = 25
unit = "ns"

[[spec]]
name = "margin"
figure = "loops.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "agreement"
figure = "model.bl_agreement_mv"
max = 1.5
unit = "mV"

[[spec]]
name = "inl"
figure = "model.inl_pct"
max = 3
unit = "%"
stretch = true
