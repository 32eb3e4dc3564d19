kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -20

[[spec]]
name = "gain_i"
figure = "conversion.gain_i_db"
min = 5
unit = "dB"
at = {frf = [5.15e9, 5.25e9, 5.35e9]}
about = "conversion gain"

[[spec]]
name = "s11"
figure = "match.s11_db"
max = -7
unit = "dB"
about = "input reflection"

[[spec]]
name = "lo_leakage"
figure = "leakage.lo_leak_dbm"
max = -50
unit = "dBm"
samples = 5
about = "LO power at the RF input"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -12
unit = "dBm"
about = "input IIP3 of the model"
