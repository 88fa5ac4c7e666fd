Quetia TIA alone, two-tone current drive at two levels

vdd vdd 0 {vdd}
vcm vcm 0 0.5
.include netlist/quetia_tia.spice

* TIAS
* Each TIA takes two tones 3 and 4 MHz from a differential current source behind 500 ohm per side,
* as the running mixer drives it. The two levels give about 0.15 and 0.3 V of output per tone, the
* receiver's output at -34 and -28 dBm per tone.
.param r_mix=500 low=62u high=124u
xlow l_x_p l_x_n l_out_p l_out_n vcm l_ibias vdd 0 vdd 0 quetia_tia
il_ibias l_ibias 0 20u
rl_mix_p l_x_p l_mid {r_mix}
rl_mix_n l_x_n l_mid {r_mix}
il_3 l_x_n l_x_p sin(0 {low} 3e6)
il_4 l_x_n l_x_p sin(0 {low} 4e6)
xhigh h_x_p h_x_n h_out_p h_out_n vcm h_ibias vdd 0 vdd 0 quetia_tia
ih_ibias h_ibias 0 20u
rh_mix_p h_x_p h_mid {r_mix}
rh_mix_n h_x_n h_mid {r_mix}
ih_3 h_x_n h_x_p sin(0 {high} 3e6)
ih_4 h_x_n h_x_p sin(0 {high} 4e6)
cload_l_p l_out_p 0 2p
cload_l_n l_out_n 0 2p
rload_l_p l_out_p 0 20k
rload_l_n l_out_n 0 20k
cload_h_p h_out_p 0 2p
cload_h_n h_out_n 0 2p
rload_h_p h_out_p 0 20k
rload_h_n h_out_n 0 20k

* The TIA's products lie 70 dB under its tones, so Newton's tolerance is tightened.
.options reltol=1e-6
.save v(l_out_p) v(l_out_n) v(h_out_p) v(h_out_n)

.control
set num_threads=1
tran 1n 2u 0 1n
set filetype=binary
write tia_two_tone.raw v(l_out_p) v(l_out_n) v(h_out_p) v(h_out_n)
.endc
.end
