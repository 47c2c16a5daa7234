include = "tests/cases/extraction/limits.toml"

[library]
cells = [
    "foxtdc__dlytap_1",
    "foxtdc__tie",
]

[models]
waveform = [
    [0, 0],
    [1, 1],
]
