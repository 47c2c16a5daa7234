include = "tests/cases/extraction/limits.toml"

[library
cells = ["foxtdc__dlytap_1"]
