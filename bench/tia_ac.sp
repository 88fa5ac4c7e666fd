Quetia TIA pair, AC response from the mixer source

* MIXER SOURCE
* R_MIX per side and the I-to-Q conductance g_iq are measured on the running mixer at this corner
* (bench/mixer_source.inc) and set here before any analysis; the values below are only defaults.
.param r_mix=450 g_iq=1.0m

vdd vdd 0 {vdd}
.include bench/lo.inc
.include bench/mixer_source.inc
.include netlist/quetia_tia.spice
vcm vcm 0 0.5
ven en 0 {vdd}
ven_b en_b 0 0
ibias_i ibias_i 0 20u
ibias_q ibias_q 0 20u

* TIAS
xtia_i x_ip x_in outi_p outi_n vcm ibias_i en en_b vdd 0 quetia_tia
xtia_q x_qp x_qn outq_p outq_n vcm ibias_q en en_b vdd 0 quetia_tia

* Each pair's self resistance goes to a floating midpoint, because the RF node has no DC path.
rmix_ip x_ip mid_i {r_mix}
rmix_in x_in mid_i {r_mix}
rmix_qp x_qp mid_q {r_mix}
rmix_qn x_qn mid_q {r_mix}
gmix_i x_ip x_in x_qp x_qn {g_iq/2}
gmix_q x_qp x_qn x_ip x_in {-g_iq/2}
cswitch_ip x_ip 0 1p
cswitch_in x_in 0 1p
cswitch_qp x_qp 0 1p
cswitch_qn x_qn 0 1p

* LOADS
cload_ip outi_p 0 2p
cload_in outi_n 0 2p
cload_qp outq_p 0 2p
cload_qn outq_n 0 2p
rload_ip outi_p 0 20k
rload_in outi_n 0 20k
rload_qp outq_p 0 20k
rload_qn outq_n 0 20k

* DRIVE
* The Q current leads or lags the I current by 90 degrees: the tone above and below the LO.
.param q_phase=90
idrive_i x_in x_ip dc 0 ac 1
idrive_q x_qn x_qp dc 0 ac 1 {q_phase}

.save v(outi_p) v(outi_n) v(x_ip)

.control
* The mixer's g_iq_ms counts current drawn from X_QP when X_IP rises; gmix_q counts it the other way.
let g_iq_siemens = -g_iq_ms/1000
alterparam r_mix = $&r_mix_ohm
alterparam g_iq = $&g_iq_siemens
reset
save v(outi_p) v(outi_n) v(x_ip)
op
if abs(v(x_ip) - 0.5) > 0.1
  echo "error: X_IP at $&v(x_ip) V, operating point not reached"
  quit 1
end

* Q LEADING
ac dec 100 1k 1g
set filetype=binary
write tia_ac_lead.raw v(outi_p) v(outi_n)
let z = db(v(outi_p) - v(outi_n))
let z_low = z[0]
meas ac bw_lead when z=z_low-3 fall=1
meas ac z_max_lead max z
let rise_lead = z_max_lead - z_low
set bw_lead = "$&bw_lead"
set rise_lead = "$&rise_lead"

* Q LAGGING
alterparam q_phase=-90
reset
ac dec 100 1k 1g
let z = db(v(outi_p) - v(outi_n))
let z_low = z[0]
meas ac bw_lag when z=z_low-3 fall=1
meas ac z_max_lag max z
let rise_lag = z_max_lag - z_low

let bw_mhz = min($bw_lead, bw_lag) / 1e6
let peaking_db = max(max($rise_lead, rise_lag), 0)
let transimpedance_ohm = 10^(z_low/20)
print bw_mhz
print peaking_db
print transimpedance_ohm
.endc

.end
