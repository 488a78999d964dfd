kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "quiescent_current"
figure = "op.iq_ua"
max = 150
unit = "uA"
