include = "tests/cases/extraction/limits.toml"

[library]
cells = ["foxtdc__dlytap_1"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.spice"

[[bench]]
name = "tdc_function"
command = "tclsh benches/tdc_function.tcl"

[[spec]]
name = "tdc_onehot_match"
figure = "tdc_function.mismatches"
max = 0
