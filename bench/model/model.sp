Quetia baseband model on the receiver's tone

* The tone sits 4 MHz above the LO, so its envelope turns at -4 MHz in I + jQ: cos on rf_i and
* -sin on rf_q, 1 mV available each (2 mV open circuit) behind 50 ohm.
vtone_i tone_i 0 sin(0 2m 4e6 0 0 90)
vtone_q tone_q 0 sin(0 -2m 4e6)
rsource_i tone_i rf_i 50
rsource_q tone_q rf_q 50
ven en 0 1.8
vloop loop_i 0 0
nmodel rf_i rf_q en outi_p outi_n outq_p outq_n loop_i quetia_rx_model
.include model_card.spice
.include bench/load.inc

.control
set num_threads=1
tran 100p 600n 0 1n
set filetype=binary
write model.raw v(outi_p) v(outi_n) v(outq_p) v(outq_n)
.endc
.end
