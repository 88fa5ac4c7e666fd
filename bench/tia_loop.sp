Quetia TIA loop gains, differential and common mode

* The loop is opened between the OTA and its network, where every differential and every
* common-mode path passes, so the TIA is built here from the two halves of quetia_tia.

* MIXER SOURCE
* R_MIX per side and the I-to-Q conductance g_iq are measured on the running mixer at this corner
* (bench/mixer_source.inc) and set here before any analysis; the values below are only defaults.
.param r_mix=450 g_iq=1.0m

vdd vdd 0 {vdd}
.include bench/lo.inc
.include bench/mixer_source.inc
vcm vcm 0 0.5
ven en 0 {vdd}
ven_b en_b 0 0
ibias ibias 0 20u

* TIA
xota a_p a_n amplifier_p amplifier_n sense vcm ibias en en_b vdd 0 quetia_tia_ota
xnetwork x_ip x_in a_p a_n out_p out_n sense en_b 0 quetia_tia_network

* The Q pair is held at its operating point, so only the I pair's self resistance acts on X.
rmix_ip x_ip mid_i {r_mix}
rmix_in x_in mid_i {r_mix}
vhold_qp x_qp 0 0.5
vhold_qn x_qn 0 0.5
gmix_i x_ip x_in x_qp x_qn {g_iq/2}
gmix_q x_qp x_qn x_ip x_in {-g_iq/2}
cswitch_ip x_ip 0 1p
cswitch_in x_in 0 1p

* LOADS
cload_p out_p 0 2p
cload_n out_n 0 2p
rload_p out_p 0 20k
rload_n out_n 0 20k

* INJECTION
* Tian's method: a series voltage and a shunt current on each side, driven in opposite phase for
* the differential loop and in phase for the common-mode loop. Both are zero at DC, so the
* operating point is the closed loop's. With T_v the voltage and T_i the current return ratio,
* the loop gain is (T_v T_i - 1) / (T_v + T_i + 2).
.param current_run=0 n_phase=180
vinject_p out_p amplifier_p dc 0 ac {1-current_run}
vinject_n out_n amplifier_n dc 0 ac {1-current_run} {n_phase}
iinject_p 0 amplifier_p dc 0 ac {current_run}
iinject_n 0 amplifier_n dc 0 ac {current_run} {n_phase}

.save v(amplifier_p) v(amplifier_n) v(out_p) v(out_n) i(vinject_p) i(vinject_n) v(x_ip)

.control
* The mixer's g_iq_ms counts current drawn from X_QP when X_IP rises; gmix_q counts it the other way.
let g_iq_siemens = -g_iq_ms/1000
alterparam r_mix = $&r_mix_ohm
alterparam g_iq = $&g_iq_siemens
reset
save v(amplifier_p) v(amplifier_n) v(out_p) v(out_n) i(vinject_p) i(vinject_n) v(x_ip)
op
if abs(v(x_ip) - 0.5) > 0.1
  echo "error: X_IP at $&v(x_ip) V, operating point not reached"
  quit 1
end

* DIFFERENTIAL LOOP
ac dec 50 10k 10g
let voltage_gain = -(v(amplifier_p) - v(amplifier_n)) / (v(out_p) - v(out_n))
set voltage_run = $curplot
alterparam current_run=1
reset
ac dec 50 10k 10g
let injected = i(vinject_p) - i(vinject_n)
let current_gain = -(2 + injected) / injected
let voltage_gain = {$voltage_run}.voltage_gain
let loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac f_dm when loop_db=0 fall=last
meas ac phase_dm find loop_deg at=f_dm
meas ac lg_dm_low find loop_db at=10e3
let pm_dm_deg = 180 + phase_dm
set pm_dm = "$&pm_dm_deg"
* make model reads this curve beside the model's
set filetype=binary
write tia_loop_dm.raw loop_db loop_deg

* COMMON-MODE LOOP
alterparam current_run=0
alterparam n_phase=0
reset
ac dec 50 10k 10g
let voltage_gain = -(v(amplifier_p) + v(amplifier_n)) / (v(out_p) + v(out_n))
set voltage_run = $curplot
alterparam current_run=1
reset
ac dec 50 10k 10g
let injected = i(vinject_p) + i(vinject_n)
let current_gain = -(2 + injected) / injected
let voltage_gain = {$voltage_run}.voltage_gain
let loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac f_cm when loop_db=0 fall=last
meas ac phase_cm find loop_deg at=f_cm
meas ac lg_cm_low find loop_db at=10e3
let pm_cm_deg = 180 + phase_cm

echo "pm_dm_deg = $pm_dm"
print pm_cm_deg
.endc

.end
