include = "tests/cases/extraction/absent.toml"

[library]
cells = ["foxtdc__dlytap_1"]
