include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["coil", "core", "bias", "lodet"]

[[cell]]
name = "core"
extracted = "build/layout/core.spice"

[[bench]]
name = "gain"
command = "true"
cell = ["coil", "core", "bias"]

[[bench]]
name = "s11"
command = "true"
cell = ["coil", "core", "bias"]

[[bench]]
name = "startup"
command = "true"
cell = ["coil", "bias"]

[[bench]]
name = "det"
deck = "tests/cases/datasheet/det.sp"

[[bench]]
name = "selftest"
deck = "tests/cases/datasheet/selftest.sp"

[[bench]]
name = "model"
command = "true"
cell = ["coil", "core", "bias"]

[[spec]]
name = "startup_rests_on_imbalance"
figure = "startup.shift_us"
min = 0.02
unit = "us"
corners = ["ss_1v62_85"]
reason = "one corner"
about = "start-up shift"
