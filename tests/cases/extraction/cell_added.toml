include = "tests/cases/extraction/limits.toml"

[library]
cells = ["foxtdc__dlytap_1", "foxtdc__tie"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.spice"

[[bench]]
name = "tdc_function"
command = "tclsh benches/tdc_function.tcl"
