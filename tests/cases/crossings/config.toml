include = "tests/cases/crossings/limits.toml"

[[spec]]
name = "s11"
figure = "s11.s11_db"
max = -8.0
unit = "dB"
about = "input reflection"
