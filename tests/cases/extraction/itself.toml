include = "tests/cases/extraction/itself.toml"

[library]
cells = ["foxtdc__dlytap_1"]
