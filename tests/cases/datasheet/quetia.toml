include = "quetia.limits.toml"

[library]
cells = ["quetia_lnta", "quetia_mixer", "quetia_tia_ota", "quetia_tia_network", "quetia_bias"]
schematic = "netlist/{cell}.spice"

[[bench]]
name = "rx"
deck = "bench/rx.sp"

[[spec]]
name = "gain_ready"
about = "Gain 600 ns after EN"
figure = "rx_ready.gain_ready_db"
min = 22
unit = "dB"
