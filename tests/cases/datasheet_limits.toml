# Datasheet test limits
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "cover_low"
figure = "osc.cover_low_ghz"
max = 3.92
unit = "GHz"
about = "Lower end of the coverage # not a comment"

[[spec]]
name = "phase_error_mismatch"
figure = "pump.spe_ps"
min = -80
max = 80
unit = "ps"
samples = 3

[[spec]]
name = "phase_margin"
figure = "model.pm_deg"
min = 50
unit = "deg"

[[spec]]
name = "lock_correction"
figure = "loop.correction_ratio"
min = 0.5
max = 2.0   # two runs a corner

[[spec]]
name = "lock_settle"
figure = "loop.settle_us"
max = 10
unit = "us"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 45
unit = "mW"
corners = ["tt"]
reason = "total power is set at the typical corner"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "flow_drc"
figure = "flow.drc_errors"
max = 0
corners = ["tt"]

[[spec]]
name = "logic_power"
figure = "flow.power_mw"
unit = "mW"
corners = ["tt"]
stretch = true

[[spec]]
name = "ctrl_area"
figure = "flow.area_um2"
unit = "um2"
corners = ["tt"]
stretch = true

[[goal]]
figure = "total_power_mw"
value = "spec.power + spec.logic_power"
max = 45
