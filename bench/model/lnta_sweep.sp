Quetia LNTA compression into the running mixer

vdd vdd 0 {vdd}
ven en 0 {vdd}
.include bench/lo.inc
.include bench/iref.inc

* FRONT END
* As in quetia_rx, with the four baseband ports held at the TIAs' 0.5 V input level, so that the
* largest steps cannot drive the TIAs out of their range.
xbias iref en en_b vb_lnta ibias_i ibias_q vcm vdd 0 quetia_bias
xlnta rfin lnta_out vb_lnta vdd 0 quetia_lnta
vsense lnta_out mixer_in 0
xmixer mixer_in x_ip x_qp x_in x_qn lo0 lo90 lo180 lo270 0 quetia_mixer
cwire_lnta_out lnta_out 0 30f
rtia_i ibias_i vdd 30k
rtia_q ibias_q vdd 30k
vx_ip x_ip 0 0.5
vx_qp x_qp 0 0.5
vx_in x_in 0 0.5
vx_qn x_qn 0 0.5

* RF SOURCE
* A tone at the LO frequency behind 50 ohm and the board's 100 pF DC block. Its open-circuit
* amplitude steps up every step_length; the first step ends after 60 LO periods, when the RF node
* and C_M have settled.
.param step_length=40n step_start={60*lo_period}
vamplitude amplitude 0 pwl(0 4m {step_start} 4m
+ {step_start+1n} 100m {step_start+step_length} 100m
+ {step_start+step_length+1n} 200m {step_start+2*step_length} 200m
+ {step_start+2*step_length+1n} 300m {step_start+3*step_length} 300m
+ {step_start+3*step_length+1n} 400m {step_start+4*step_length} 400m)
brf rf_open 0 v = v(amplitude)*sin(2*pi*time/{lo_period})
rsource rf_open rf_board 50
cblock rf_board rfin 100p

.save v(rfin) i(vsense)

.control
set num_threads=1
tran 10p 225n 0 10p
set filetype=binary
write lnta_sweep.raw v(rfin) i(vsense)
.endc
.end
