* 25% four-phase LO at 960 MHz, each phase through 50 ohm with 40 ps edges
* The flat top is shortened by lo_gap so that adjacent phases cross below VDD/2.
* lo_high and lo_period are parameters so that a deck can hold the LO low with no edges (alterparam).
.param lo_period=1.0416667e-9 lo_edge=40e-12 lo_gap=20e-12 lo_high={vdd}
.param lo_width={lo_period/4-lo_edge-lo_gap}
vlo0 lo0_source 0 pulse(0 {lo_high} {lo_gap/2} {lo_edge} {lo_edge} {lo_width} {lo_period})
vlo90 lo90_source 0 pulse(0 {lo_high} {lo_gap/2+lo_period/4} {lo_edge} {lo_edge} {lo_width} {lo_period})
vlo180 lo180_source 0 pulse(0 {lo_high} {lo_gap/2+lo_period/2} {lo_edge} {lo_edge} {lo_width} {lo_period})
vlo270 lo270_source 0 pulse(0 {lo_high} {lo_gap/2+3*lo_period/4} {lo_edge} {lo_edge} {lo_width} {lo_period})
rlo0 lo0_source lo0 50
rlo90 lo90_source lo90 50
rlo180 lo180_source lo180 50
rlo270 lo270_source lo270 50
