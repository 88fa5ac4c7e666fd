Quetia receiver active power, short record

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

.csparam power_period={lo_period}
.save i(vdd) v(vdd)

.control
tran 10p 100n 0 40p
let from = 56*power_period
let to = 96*power_period
meas tran supply_current avg i(vdd) from=$&from to=$&to
meas tran supply_voltage avg v(vdd) from=$&from to=$&to
let power_mw = -supply_current*supply_voltage*1000
echo "power_mw = $&power_mw"
.endc
.end
