[[spec]]
name = "gain"
about = "Amplifier gain"
figure = "amp.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "settling"
about = "Settling time"
figure = "step.time_ns"
max = 80
unit = "ns"

[[spec]]
name = "sndr"
about = "SNDR of the model"
figure = "model.sndr_db"
min = 46
unit = "dB"
