Bench LO with 120 ps edges
* lo_edge is set after the fixture, as signoff sim --at sets it.
.param vdd=1.8
.include ../../bench/lo.inc
.param lo_edge=120e-12
.control
tran 1p 3n
meas tran rise0 when v(lo0_source)=0.9 rise=2
meas tran fall0 when v(lo0_source)=0.9 fall=2
meas tran rise90 when v(lo90_source)=0.9 rise=2
* 0.75 V is (120 - 20)/(2 x 120) of 1.8 V, where the falling and the next rising phase should meet.
meas tran fall0_meet when v(lo0_source)=0.75 fall=2
meas tran rise90_meet when v(lo90_source)=0.75 rise=2
let width_ps = (fall0 - rise0)*1e12
let gap_ps = (rise90 - fall0)*1e12
let meet_ps = (rise90_meet - fall0_meet)*1e12
echo "width_ps = $&width_ps"
echo "gap_ps = $&gap_ps"
echo "meet_ps = $&meet_ps"
.endc
.end
