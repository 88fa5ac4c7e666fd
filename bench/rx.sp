Quetia receiver conversion gain

vdd vdd 0 {vdd}
ven en 0 {vdd}
.include bench/lo.inc
.include bench/iref.inc
.include bench/load.inc
.include netlist/quetia_tia.spice
.include netlist/quetia_rx.spice
xrx rfin lo0 lo90 lo180 lo270 en iref outi_p outi_n outq_p outq_n vdd 0 quetia_rx

* RF SOURCE
* Three tones of 1 mV available each (2 mV open circuit) behind 50 ohm and the board's 100 pF DC block.
* The main tone is 4 MHz above the LO; the others sit 8 MHz above and below it.
vtone_main tone_a 0 sin(0 2m 964e6)
vtone_upper tone_b tone_a sin(0 2m 968e6)
vtone_lower tone_c tone_b sin(0 2m 952e6)
rsource tone_c rf_board 50
cblock rf_board rfin 100p

.save v(outi_p) v(outi_n) v(outq_p) v(outq_n) v(vdd) i(vdd)

.control
tran 10p 600n 0 10p
meas tran supply_current avg i(vdd) from=100n to=600n
meas tran supply_voltage avg v(vdd) from=100n to=600n
let power_mw = -supply_current*supply_voltage*1000
echo "power_mw = $&power_mw"
set filetype=binary
write rx.raw v(outi_p) v(outi_n) v(outq_p) v(outq_n)
.endc
.end
