name = "two"
kind = "models"

[library]
cells = ["lna_core"]

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -20

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 85

[[bench]]
name = "op"
deck = "bench/op.sp"
