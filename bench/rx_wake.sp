Quetia receiver power-down and wake-up

vdd vdd 0 {vdd}
.include bench/lo.inc
.include bench/iref.inc
.include bench/load.inc
.include netlist/quetia_tia.spice
.include netlist/quetia_rx.spice
xrx rfin lo0 lo90 lo180 lo270 en iref outi_p outi_n outq_p outq_n vdd 0 quetia_rx

* ENABLE
* Active from the operating point, down at 50 ns, up again at 650 ns, 100 ps edges.
ven en 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 650n 0 650.1n {vdd})

* RF SOURCE
* No tone: 50 ohm and the board's DC block only.
rsource rf_board 0 50
cblock rf_board rfin 100p

.save v(outi_p) v(outi_n) v(outq_p) v(outq_n) i(vdd)

.control
* LO RUNNING
* The record runs 950 ns past EN, so a wake-up up to 650 ns still leaves the 300 ns final window.
* A 40 ps cap on the step moved the power-down current by 0.014 uA and the wake-up by under 0.01 ns
* against 10 ps at tt, and saved 37% of the run.
tran 10p 1600n 0 40p
let ivdd = -i(vdd)
set filetype=binary
write rx_wake.raw v(outi_p) v(outi_n) v(outq_p) v(outq_n) ivdd

* LO HELD LOW
* The LO's power, rectified back into VDD, can mask leakage, so power-down is also entered with
* the LO stopped. A period of 1 s leaves the pulse sources with no edge in the record.
alterparam lo_high = 0
alterparam lo_period = 1
reset
save i(vdd)
tran 1n 650n
let ivdd = -i(vdd)
write rx_wake_lo_low.raw ivdd
.endc
.end
