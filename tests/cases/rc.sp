RC step and divider
vstep in 0 pulse(0 1 1n 1p 1p 1 2) ac 1
r1 in out 1k
c1 out 0 1p
vbias bias 0 0.25
rtop bias middle 1k
rbottom middle 0 3k
.control
set filetype=binary
op
write rc_binary.raw
set appendwrite
dc vbias 0 1 0.25
write rc_binary.raw v(middle) i(vbias)
tran 20p 5n
let ivstep = -i(vstep)
write rc_binary.raw v(out) v(in) ivstep
ac dec 5 1e7 1e10
write rc_binary.raw v(out)
unset appendwrite
set filetype=ascii
op
write rc_ascii.raw
set appendwrite
dc vbias 0 1 0.25
write rc_ascii.raw v(middle) i(vbias)
tran 20p 5n
let ivstep = -i(vstep)
write rc_ascii.raw v(out) v(in) ivstep
ac dec 5 1e7 1e10
write rc_ascii.raw v(out)
.endc
.end
