Quetia receiver output offset

vdd vdd 0 {vdd}
ven en 0 {vdd}
.include bench/lo.inc
.include bench/iref.inc
.include bench/load.inc
.include netlist/quetia_tia.spice
.include netlist/quetia_rx.spice
xrx rfin lo0 lo90 lo180 lo270 en iref outi_p outi_n outq_p outq_n vdd 0 quetia_rx

* RF SOURCE
* No tone: 50 ohm and the board's DC block only.
rsource rf_board 0 50
cblock rf_board rfin 100p

.save v(outi_p) v(outi_n)

.control
* The post reads the last 100 ns. A 400 ns record and a 10 ps step moved no sample by more than
* 0.03 mV (tt, two samples), so the record and the step are cut to save the 50-sample run's time.
tran 10p 200n 0 40p
set filetype=binary
write rx_offset.raw v(outi_p) v(outi_n)
.endc
.end
