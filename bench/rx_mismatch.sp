Quetia receiver over mismatch: conversion gain, active power, LNTA current and VCM

vdd vdd 0 {vdd}
vdd_lnta vdd_lnta 0 {vdd}
ven en 0 {vdd}
.include bench/lo.inc
.include bench/iref.inc
.include bench/load.inc
.include netlist/quetia_tia.spice
* quetia_rx as its netlist holds it, with the LNTA's supply brought out to a pin of its own.
* make mc writes it from netlist/quetia_rx.spice before each run.
.include build/mismatch/quetia_rx_lnta_supply.spice
xrx rfin lo0 lo90 lo180 lo270 en iref outi_p outi_n outq_p outq_n vdd 0 vdd_lnta quetia_rx_lnta_supply

* RF SOURCE
* As in rx: three tones of 1 mV available each behind 50 ohm and the board's 100 pF DC block.
vtone_main tone_a 0 sin(0 2m 964e6)
vtone_upper tone_b tone_a sin(0 2m 968e6)
vtone_lower tone_c tone_b sin(0 2m 952e6)
rsource tone_c rf_board 50
cblock rf_board rfin 100p

.save v(outi_p) v(outi_n) v(outq_p) v(outq_n) v(vdd) i(vdd) i(vdd_lnta) v(xrx.vcm)

.control
tran 10p 600n 0 10p

* AVERAGES OVER 480 WHOLE LO PERIODS
meas tran supply_current avg i(vdd) from=100n to=600n
meas tran lnta_current avg i(vdd_lnta) from=100n to=600n
meas tran supply_voltage avg v(vdd) from=100n to=600n
meas tran vcm_average avg v(xrx.vcm) from=100n to=600n

* FIGURES
* Active power counts both supplies, so it is rx's figure.
let power_mw = -(supply_current+lnta_current)*supply_voltage*1000
let lnta_ma = -lnta_current*1000
let vcm_v = vcm_average
echo "power_mw = $&power_mw"
echo "lnta_ma = $&lnta_ma"
echo "vcm_v = $&vcm_v"
set filetype=binary
write rx.raw v(outi_p) v(outi_n) v(outq_p) v(outq_n)
.endc
.end
