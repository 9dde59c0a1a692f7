include = "tests/cases/datasheet/core_limits.toml"

[library]
cells = ["core"]

[[cell]]
name = "core"
extracted = "build/layout/core.spice"

[[bench]]
name = "s11"
command = "true"
cell = ["core"]
