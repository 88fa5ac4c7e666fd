Design failures
===============

Each entry is a first cut that missed, or an assumption that did not hold, with its cause and the fix now in the design. Figures come from schematic runs of the named bench or from block runs made while sizing.

TIA
---

OTA too slow for the Rauch loop
   A 1 pF Miller capacitor with a weak second stage gave LG_flat near 1.4 and 7.96 MHz at ss_hot, because the second stage's gain into R_F and 2 pF is only about 1 near f_u. The output devices went to L 0.5 um at low current density (gm 7 mS) and the Miller capacitor to 0.32 pF with 830 ohm in series, which gives f_u 194 MHz at ss_hot and 68 to 80 degrees over the corners (tia_loop).

Output CM at 0.38 V at ff_hot
   The CMFB sense device sat in triode behind a diode load. Its drain now goes straight to VSS.

Output CM spread of 0.45 to 0.59 V over corners
   First-stage loads at L 2 um against output devices at L 0.5 um moved their current ratio by 14% either way, more than the CMFB could take up. Loads and output devices now share L and finger width, which leaves the loads at gm/ID 16 rather than at low gm/ID.

Input pair in triode at ff_hot
   A 150/0.5 um pair kept 0.17 V of V_SD and a DC gain of 29. The pair is now 100/0.75 um, the same area.

PMOS mirror leakage in power-down
   pfet_01v8_lvt at L 0.5 um leaks 15 nA per um at ff_hot, about 7 uA per TIA. The mirrors went to L 1 um, 0.87 uA per TIA.

Thin pull-down margin at ss_cold
   The CMFB pull devices reached 521 uA against about 515 uA needed to take OUT down from VDD. The pull devices went to 20 um and the sense device to 26 um, 654 uA.

Plan's damping and natural frequency do not hold
   Sizing from zeta 0.6 and f_n 14 MHz missed, because the I-to-Q conductance splits the two sidebands by about 12% either way and adds peaking. The sizing script now sizes on the worse sideband with the OTA in the loop, which lands at zeta 0.85 to 0.93.

Loop-gain sign
   The first return-ratio formula had its sign inverted; a circuit with a known loop gain of 33.3 read 104. The formula was fixed and checked again on that circuit.

MEASUREMENT
-----------

fT 1.7 times too high
   The kit's cgg leaves out the overlap capacitances (6.8 fF against 11.7 fF from the AC gate current for nfet_01v8 at L 0.15 um). The tables take C_gg as cgg + cgso + cgdo + cgbo, which matches the gate current within 2% on all four devices.

gm/ID lookup out of range on pfet_01v8
   The lookup assumed that gm/ID falls steadily above its peak, but pfet_01v8 has a small hump. It now takes the crossing at the highest V_GS, and a test holds that.

Sine fit accepted tones it could not separate
   Two tones 100 Hz apart were fitted over 500 ns. The fit now refuses when the weighted design matrix's smallest singular value is under 1% of its largest.
