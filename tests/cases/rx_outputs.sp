Receiver outputs from known sines
* Main tone 4 MHz above the LO, one tone 8 MHz above and one 8 MHz below.
* In I + jQ a tone above the LO turns at -f, so its Q leads its I by a quarter period.
vripple ripple 0 pulse(-10m 10m 0 40p 40p 480p 1.0416667n)
bi i 0 v = 0.2*cos(2*pi*4e6*time + 0.3) + 0.1*cos(2*pi*8e6*time + 0.5) + 0.025*cos(2*pi*8e6*time - 0.9)
bq q 0 v = 0.15*cos(2*pi*4e6*time + 0.3 + pi/2) + 0.1*cos(2*pi*8e6*time + 0.5 + pi/2) + 0.025*cos(2*pi*8e6*time - 0.9 - pi/2)
bi_p outi_p 0 v = 0.5 + v(i)/2 + v(ripple)
bi_n outi_n 0 v = 0.5 - v(i)/2
bq_p outq_p 0 v = 0.5 + v(q)/2 - v(ripple)
bq_n outq_n 0 v = 0.5 - v(q)/2
.control
tran 20p 700n
write rx.raw v(outi_p) v(outi_n) v(outq_p) v(outq_n)
.endc
.end
