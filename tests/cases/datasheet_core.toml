include = "tests/cases/datasheet_core_limits.toml"

[[bench]]
name = "core"
command = "tclsh benches/core.tcl"
cell = "osc_core"
