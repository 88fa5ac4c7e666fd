Quetia TIA alone, DC operating point with a differential input current

vdd vdd 0 {vdd}
vcm vcm 0 0.5
ven en 0 {vdd}
ven_b en_b 0 0
ibias ibias 0 20u

* SOURCE
* The mixer's 500 ohm per side to a floating midpoint, as the TIA sees it in the receiver, and 10 uA across.
rsource_p x_p mid 500
rsource_n x_n mid 500
idrive x_n x_p dc 10u

* LOAD
cload_p out_p 0 2p
cload_n out_n 0 2p
rload_p out_p 0 20k
rload_n out_n 0 20k

xtia x_p x_n out_p out_n vcm ibias en en_b vdd 0 quetia_tia

.control
op
let cm_error_mv = 1000*abs((v(out_p) + v(out_n))/2 - v(vcm))
let transimpedance_kohm = (v(out_p) - v(out_n))/10u/1000
print cm_error_mv transimpedance_kohm
.endc
.end
