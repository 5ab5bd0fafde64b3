include = "tests/cases/datasheet_limits.toml"

[library]
cells = [
    "pfd",
    "osc_core",  # drawn
]
schematic = "cells/{cell}.spice"

[[bench]]
name = "osc"
command = "tclsh benches/osc.tcl"

[[bench]]
name = "pump"
command = "tclsh benches/pump.tcl"

[[bench]]
name = "model"
command = "tclsh benches/model.tcl"

[[bench]]
name = "loop"
command = "tclsh benches/loop.tcl"

[[bench]]
name = "logic"
command = "tclsh benches/logic.tcl"
no_corners = "RTL"

[[spec]]
name = "pump_current_up"
figure = "pump.icp_up_ua"
min = 150
max = 250
unit = "uA"
about = "Pump UP current"
