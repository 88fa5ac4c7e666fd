Quetia TIA network values, offset and wake-up

vdd vdd 0 {vdd}
vcm vcm 0 0.5
.include netlist/quetia_tia.spice

* NETWORK, X_P DRIVEN
* Every port sits on a source at the closed loop's 0.5 V, so each port's current is one element's
* admittance to X_P; what reaches no port goes to VSS.
xdrive_x n1_x_p n1_x_n n1_a_p n1_a_n n1_out_p n1_out_n n1_sense n1_en_b 0 quetia_tia_network
vn1_x_p n1_x_p 0 dc 0.5 ac 1
vn1_x_n n1_x_n 0 0.5
vn1_a_p n1_a_p 0 0.5
vn1_a_n n1_a_n 0 0.5
vn1_out_p n1_out_p 0 0.5
vn1_out_n n1_out_n 0 0.5
vn1_sense n1_sense 0 0.5
vn1_en_b n1_en_b 0 0

* NETWORK, A_P DRIVEN
xdrive_a n2_x_p n2_x_n n2_a_p n2_a_n n2_out_p n2_out_n n2_sense n2_en_b 0 quetia_tia_network
vn2_x_p n2_x_p 0 0.5
vn2_x_n n2_x_n 0 0.5
vn2_a_p n2_a_p 0 dc 0.5 ac 1
vn2_a_n n2_a_n 0 0.5
vn2_out_p n2_out_p 0 0.5
vn2_out_n n2_out_n 0 0.5
vn2_sense n2_sense 0 0.5
vn2_en_b n2_en_b 0 0

* OFFSET
* 500 ohm per side to a floating midpoint, no signal: the output is the amplifier's offset
* times the DC noise gain.
.param r_source=500
xoffset o_x_p o_x_n o_out_p o_out_n vcm o_ibias vdd 0 vdd 0 quetia_tia
io_ibias o_ibias 0 20u
ro_source_p o_x_p o_mid {r_source}
ro_source_n o_x_n o_mid {r_source}
co_load_p o_out_p 0 2p
co_load_n o_out_n 0 2p
ro_load_p o_out_p 0 20k
ro_load_n o_out_n 0 20k

* WAKE-UP
* EN rises at 10 ns with 100 ps edges, from the operating point with EN low.
xwake w_x_p w_x_n w_out_p w_out_n vcm w_ibias w_en w_en_b vdd 0 quetia_tia
iw_ibias w_ibias 0 20u
vw_en w_en 0 pwl(0 0 10n 0 10.1n {vdd})
vw_en_b w_en_b 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rw_source_p w_x_p w_mid {r_source}
rw_source_n w_x_n w_mid {r_source}
cw_load_p w_out_p 0 2p
cw_load_n w_out_n 0 2p
rw_load_p w_out_p 0 20k
rw_load_n w_out_n 0 20k

.control
set num_threads=1
op
let offset_out_v = v(o_out_p) - v(o_out_n)
let offset_cm_v = (v(o_out_p) + v(o_out_n))/2
echo "offset_out_v = $&offset_out_v"
echo "offset_cm_v = $&offset_cm_v"
echo "r_source_ohm = 500"

* ELEMENTS
* A source's current counts positive into its positive terminal, so a port's current is the
* current that the network delivers into it.
ac lin 1 4e6 4e6
let omega = 2*pi*frequency
let r_in_ohm = 1/real(i(vn1_a_p))
let r_f_ohm = 1/real(i(vn1_out_n))
let c_in_f = imag(i(vn1_x_n))/omega
let into_ports = i(vn1_a_p) + i(vn1_a_n) + i(vn1_out_p) + i(vn1_out_n) + i(vn1_x_n) + i(vn1_sense) + i(vn1_en_b)
let c_in_cm_f = imag(-i(vn1_x_p) - into_ports)/omega
let c_f_f = imag(i(vn2_out_n))/omega
echo "r_in_ohm = $&r_in_ohm"
echo "r_f_ohm = $&r_f_ohm"
echo "c_in_f = $&c_in_f"
echo "c_in_cm_f = $&c_in_cm_f"
echo "c_f_f = $&c_f_f"

save v(w_out_p) v(w_out_n)
tran 100p 400n
set filetype=binary
write tia_wake.raw v(w_out_p) v(w_out_n)
.endc
.end
