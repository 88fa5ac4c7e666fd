Quetia input match

vdd vdd 0 {vdd}
ven en 0 {vdd}
.include bench/lo.inc
.include bench/iref.inc
.include bench/load.inc
.include netlist/quetia_tia.spice
.include netlist/quetia_rx.spice
xrx rfin lo0 lo90 lo180 lo270 en iref outi_p outi_n outq_p outq_n vdd 0 quetia_rx

* RF SOURCE
* One tone 4 MHz above the LO, 1 mV available; vsense reads the current into RFIN.
vtone tone 0 sin(0 2m 964e6)
rsource tone rf_board 50
cblock rf_board rf_sense 100p
vsense rf_sense rfin 0

.save v(rfin) i(vsense)

.control
tran 10p 350n 0 10p
linearize v(rfin) i(vsense)

* PROJECTION ON THE TONE
* From 100 ns to 350 ns the tone and the LO both complete whole periods (241 and 240).
let first = 10000
let last = 34999
let omega = 2*pi*964e6
let window_time = time[first,last]
let window_voltage = v(rfin)[first,last]
let window_current = i(vsense)[first,last]
let voltage_cos = 2*mean(window_voltage*cos(omega*window_time))
let voltage_sin = 2*mean(window_voltage*sin(omega*window_time))
let current_cos = 2*mean(window_current*cos(omega*window_time))
let current_sin = 2*mean(window_current*sin(omega*window_time))
let voltage_phasor = voltage_cos - j(voltage_sin)
let current_phasor = current_cos - j(current_sin)
let impedance = voltage_phasor/current_phasor
let reflection = (impedance - 50)/(impedance + 50)
let s11_db = db(reflection)
let input_resistance = real(impedance)
let input_reactance = imag(impedance)
echo "s11_db = $&s11_db"
echo "input_resistance_ohm = $&input_resistance"
echo "input_reactance_ohm = $&input_reactance"
.endc
.end
