Quetia receiver gain 600 ns after enable

vdd vdd 0 {vdd}
.include bench/lo.inc
.include bench/iref.inc
.include bench/load.inc
.include netlist/quetia_tia.spice
.include netlist/quetia_rx.spice
xrx rfin lo0 lo90 lo180 lo270 en iref outi_p outi_n outq_p outq_n vdd 0 quetia_rx

* ENABLE
* Low at the operating point, which is the state after a long power-down; up at 10 ns, 100 ps edge.
ven en 0 pwl(0 0 10n 0 10.1n {vdd})

* RF SOURCE
* One tone 4 MHz above the LO, 1 mV available, behind 50 ohm and the board's 100 pF DC block.
vtone tone 0 sin(0 2m 964e6)
rsource tone rf_board 50
cblock rf_board rfin 100p

.save v(outi_p) v(outi_n) v(outq_p) v(outq_n) i(vdd)

.control
* The gain is read over the 4 MHz period that ends 600 ns after EN. The record runs 100 ns
* longer only to give the supply current a final value.
tran 10p 710n 0 10p
let ivdd = -i(vdd)
set filetype=binary
write rx_ready.raw v(outi_p) v(outi_n) v(outq_p) v(outq_n) ivdd
.endc
.end
