Quetia receiver conversion gain on the model's tone

vdd vdd 0 {vdd}
ven en 0 {vdd}
.include bench/lo.inc
.include bench/iref.inc
.include bench/load.inc
.include netlist/quetia_tia.spice
.include netlist/quetia_rx.spice
xrx rfin lo0 lo90 lo180 lo270 en iref outi_p outi_n outq_p outq_n vdd 0 quetia_rx

* RF SOURCE
* One tone 4 MHz above the LO, 1 mV available, behind 50 ohm and the board's 100 pF DC block.
vtone tone 0 sin(0 2m 964e6)
rsource tone rf_board 50
cblock rf_board rfin 100p

.save v(outi_p) v(outi_n) v(outq_p) v(outq_n)

.control
set num_threads=1
* A 40 ps cap on the step moved rx's gain by 0.012 dB against 10 ps, far inside the 1 dB agreement.
tran 10p 600n 0 40p
set filetype=binary
write receiver.raw v(outi_p) v(outi_n) v(outq_p) v(outq_n)
.endc
.end
