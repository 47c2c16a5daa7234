include = "tests/cases/extraction/limits.toml"

[library]
cells = ["foxtdc__dlytap_1"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.spice"

[[bench]]
name = "tdc_function"
command = "tclsh benches/tdc_function.tcl"
minutes = 40

[[bench]]
name = "kit_delay"
command = "tclsh benches/kit_delay.tcl"

[[spec]]
name = "tdc_onehot_match"
figure = "tdc_function.mismatches"
max = 0

[[fault]]
name = "dlytap_label_off_stub"
patch = "tests/faults/dlytap_label_off_stub.patch"
fails = "lvs"
