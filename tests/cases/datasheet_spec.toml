include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "vcm_level"
figure = "startup.vcm_v"
min = 0.2
max = 0.4
unit = "V"
about = "quad and baseband common mode"

[[bench]]
name = "conversion"
deck = "bench/conversion.sp"
