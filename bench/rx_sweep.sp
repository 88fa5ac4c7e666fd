Quetia receiver conversion gain against baseband frequency

vdd vdd 0 {vdd}
ven en 0 {vdd}
.include bench/lo.inc
.include bench/iref.inc
.include bench/load.inc
.include netlist/quetia_tia.spice
.include netlist/quetia_rx.spice
xrx rfin lo0 lo90 lo180 lo270 en iref outi_p outi_n outq_p outq_n vdd 0 quetia_rx

* RF SOURCE
* Seventeen tones of 0.5 mV available each (1 mV open circuit) behind 50 ohm and the board's 100 pF DC block:
* the main tone 2 MHz above the LO, then 3 to 16 MHz on both sides. Every offset is a whole number of MHz,
* so the tones are orthogonal over the fit's 1 us, two periods of the main tone.
vtone_upper2 tone_upper2 0 sin(0 1m 962e6)
vtone_lower3 tone_lower3 tone_upper2 sin(0 1m 957e6)
vtone_upper3 tone_upper3 tone_lower3 sin(0 1m 963e6)
vtone_lower4 tone_lower4 tone_upper3 sin(0 1m 956e6)
vtone_upper4 tone_upper4 tone_lower4 sin(0 1m 964e6)
vtone_lower6 tone_lower6 tone_upper4 sin(0 1m 954e6)
vtone_upper6 tone_upper6 tone_lower6 sin(0 1m 966e6)
vtone_lower8 tone_lower8 tone_upper6 sin(0 1m 952e6)
vtone_upper8 tone_upper8 tone_lower8 sin(0 1m 968e6)
vtone_lower10 tone_lower10 tone_upper8 sin(0 1m 950e6)
vtone_upper10 tone_upper10 tone_lower10 sin(0 1m 970e6)
vtone_lower12 tone_lower12 tone_upper10 sin(0 1m 948e6)
vtone_upper12 tone_upper12 tone_lower12 sin(0 1m 972e6)
vtone_lower14 tone_lower14 tone_upper12 sin(0 1m 946e6)
vtone_upper14 tone_upper14 tone_lower14 sin(0 1m 974e6)
vtone_lower16 tone_lower16 tone_upper14 sin(0 1m 944e6)
vtone_upper16 tone_upper16 tone_lower16 sin(0 1m 976e6)
rsource tone_upper16 rf_board 50
cblock rf_board rfin 100p

.save v(outi_p) v(outi_n) v(outq_p) v(outq_n)

.control
tran 10p 1120n 0 10p
set filetype=binary
write rx.raw v(outi_p) v(outi_n) v(outq_p) v(outq_n)
.endc
.end
