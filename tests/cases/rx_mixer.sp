Ideal passive mixer on the bench LO
* Tones 4 MHz and 8 MHz above the LO and 8 MHz below it at a quarter of the current.
.param vdd=1.8
.include ../../bench/lo.inc
irf_main 0 rf sin(0 1m 964e6)
irf_above 0 rf sin(0 1m 968e6)
irf_below 0 rf sin(0 0.25m 952e6)
rrf rf 0 1k
.model switch sw vt=0.9 vh=0.01 ron=5 roff=1e9
s0 rf outi_p lo0 0 switch
s90 rf outq_p lo90 0 switch
s180 rf outi_n lo180 0 switch
s270 rf outq_n lo270 0 switch
rip outi_p 0 1k
rqp outq_p 0 1k
rin outi_n 0 1k
rqn outq_n 0 1k
cip outi_p 0 20p
cqp outq_p 0 20p
cin outi_n 0 20p
cqn outq_n 0 20p
.control
save outi_p outi_n outq_p outq_n
tran 10p 720n
write rx.raw v(outi_p) v(outi_n) v(outq_p) v(outq_n)
.endc
.end
