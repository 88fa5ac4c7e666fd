Quetia receiver power-down and wake-up

vdd vdd 0 {vdd}
.include bench/lo.inc
.include bench/iref.inc
.include bench/load.inc
.include netlist/quetia_tia.spice
.include netlist/quetia_rx.spice
xrx rfin lo0 lo90 lo180 lo270 en iref outi_p outi_n outq_p outq_n vdd 0 quetia_rx

* ENABLE
* Active from the operating point, down at 50 ns, up again at 850 ns, 100 ps edges.
ven en 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 850n 0 850.1n {vdd})

* RF SOURCE
* No tone: 50 ohm and the board's DC block only.
rsource rf_board 0 50
cblock rf_board rfin 100p

.save v(outi_p) v(outi_n) v(outq_p) v(outq_n) i(vdd)

.control
tran 10p 2250n 0 10p
let ivdd = -i(vdd)
set filetype=binary
write rx_wake.raw v(outi_p) v(outi_n) v(outq_p) v(outq_n) ivdd
.endc
.end
