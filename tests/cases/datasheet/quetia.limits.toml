kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "conversion_gain"
about = "Conversion gain, lower of I and Q"
figure = "rx.gain_db"
min = 22
unit = "dB"

[[spec]]
name = "active_power"
about = "Active power"
figure = "rx.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "held at tt"

[[spec]]
name = "offset"
about = "Output offset, 3 sigma"
figure = "rx_offset.offset_mv"
samples = 50
statistic = "3sigma"
min = -40
max = 40
unit = "mV"

[[spec]]
name = "model_agreement"
about = "Model gain less transistor gain"
figure = "model.gain_error_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "noise_figure"
about = "Noise figure, .noise estimate"
figure = "rx_noise.nf_db"
max = 7
unit = "dB"
stretch = true
