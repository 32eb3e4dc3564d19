include = "tests/cases/crossings_one.toml"

[[bench]]
name = "op"
deck = "bench/op.sp"
