Quetia TIA amplifier, open-loop gain with its network as load

vdd vdd 0 {vdd}
vcm vcm 0 0.5
ven en 0 {vdd}
ven_b en_b 0 0
ibias ibias 0 20u

* AMPLIFIER
* The network hangs on the outputs as in the TIA, but its amplifier-side ends float, so the
* inputs can be driven directly at the 0.5 V that the closed loop holds them at.
xota a_p a_n out_p out_n sense vcm ibias en en_b vdd 0 quetia_tia_ota
xnetwork x_p x_n network_a_p network_a_n out_p out_n sense en_b 0 quetia_tia_network

* MIXER SOURCE
* A nominal 500 ohm stands in for the running mixer. Over the measured 410 to 722 ohm, A0 moves
* by -4% to +9% at tt, which moves the TIA's in-band gain by under 0.3%.
rmix_p x_p mid 500
rmix_n x_n mid 500
cswitch_p x_p 0 1p
cswitch_n x_n 0 1p

* LOADS
cload_p out_p 0 2p
cload_n out_n 0 2p
rload_p out_p 0 20k
rload_n out_n 0 20k

* DRIVE
vin_p a_p 0 dc 0.5 ac 0.5
vin_n a_n 0 dc 0.5 ac 0.5 180

.save v(out_p) v(out_n) v(a_p) v(a_n) i(vin_p)

.control
op
if abs(v(out_p) - 0.5) > 0.1
  echo "error: OUT_P at $&v(out_p) V, operating point not reached"
  quit 1
end

ac dec 100 1k 3g
let gain = (v(out_p) - v(out_n)) / (v(a_p) - v(a_n))
let gain_mag = mag(gain)
let gain_deg = 180 / pi * cph(gain)
let input_capacitance = imag(-i(vin_p) / v(a_p)) / (2 * pi * frequency)
set filetype=binary
write ota_open.raw gain
meas ac f_u when gain_mag=1 fall=1
meas ac phase_u find gain_deg at=f_u
meas ac gain_10mhz find gain_mag at=10e6
meas ac c_input_10mhz find input_capacitance at=10e6

* TWO-POLE FIGURES
* A0 at 1 kHz, the gain-bandwidth product from the gain at 10 MHz, and the second pole that
* gives the phase at the unity-gain frequency.
if phase_u > -90
  echo "error: phase at unity gain above -90 degrees, no second pole to fit"
  quit 1
end
let a0 = gain_mag[0]
let f_gbw_mhz = gain_10mhz * 10
let f_u_mhz = f_u / 1e6
let f_p2_mhz = f_u_mhz / tan(pi / 180 * (-phase_u - 90))
let c_input_ff = c_input_10mhz * 1e15
echo "a0 = $&a0"
echo "f_gbw_mhz = $&f_gbw_mhz"
echo "f_p2_mhz = $&f_p2_mhz"
echo "f_u_mhz = $&f_u_mhz"
echo "phase_u_deg = $&phase_u"
echo "c_input_ff = $&c_input_ff"
.endc

.end
