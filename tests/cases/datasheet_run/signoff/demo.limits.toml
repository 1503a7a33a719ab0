# A small specification for the datasheet generator's tests: two corners, three benches.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_1p20V_25C"
process = "tt"
vdd = 1.20
temp = 25

[[corner]]
name = "ss_1p08V_85C"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "gain"
about = "Amplifier gain"
figure = "amp.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "offset"
about = "Amplifier offset"
figure = "amp.offset_mv"
max = 2
unit = "mV"

[[spec]]
name = "sndr"
about = "SNDR on the model"
figure = "sndr.sndr_db"
min = 74
unit = "dB"
