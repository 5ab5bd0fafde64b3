include = "signoff/none.limits.toml"

[library]
cells = ["one"]

[[bench]]
name = "long"
command = "tclsh benches/long.tcl"
minutes = 60

[[fault]]
name = "short"
patch = "none.patch"
fails = "spec:none"
minutes = 99

[[bench]]
name = "short"
command = "tclsh benches/short.tcl"
minutes = 5

[[bench]]
name = "garbled"
command = "tclsh benches/garbled.tcl"
minutes = "soon"

[[bench]]
name = "open"
command = "tclsh benches/open.tcl"
