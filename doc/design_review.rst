Design review
=============

The plan was reviewed against the specification before any circuit work, by reviewers who had no part in it, and fixed. Each row below is a fault that the review showed with a failing case, the fix now in the design, and the bench or test that covers it. A row whose bench does not meet its limit yet says so; signoff/pending lists it too.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - R_MIX taken as 1/(2 f_LO C_RF), about 100 ohm. The RF node visits X_IP, X_QP, X_IN and X_QN in turn and each input exchanges charge with the one before it, so R_MIX is 1/(f_LO C_RF), and C_M on the LNTA output raises it further. Offset gain, C_IN floor and pair area all followed from the wrong value.
     - high
     - R_MIX is measured with the LNTA, its source and the LO in place, at every corner.
     - mixer_rmix (r_mix_ohm, g_iq_ms), and the same measurement inside tia_ac.
   * - 2
     - The OTA set the bandwidth. A noise gain of 16 left an in-band loop gain of f_u/(16 f), and 150 to 200 MHz of f_u gave under 6.6 MHz.
     - high
     - LG_flat of 3 or more at ss_hot is a budget line of the OTA, with the noise gain 1 + R_F/R_MIX held near 4 to 5 by a small C_M and R_F near 1.2 kohm. The sizing script solves the TIA with A(s) in the loop.
     - tia_ac bw_mhz at every corner; tia_loop.
   * - 3
     - Damping moves with the corners, because R_F R_IN / R_MIX is not a ratio of like parts. A first cut that met tt fell to 7.0 to 7.6 MHz at ss and peaked 1.3 dB at ff.
     - high
     - The TIA is sized at ss_hot for bandwidth and at ff_cold for peaking, with each corner's R_MIX and the OTA in the loop.
     - tia_ac at every corner.
   * - 4
     - tia_ac was to take the lowest R_MIX over the corners for both rows, which is worst for bandwidth but best for peaking.
     - high
     - tia_ac measures the source admittance at its own corner, in the same deck, before its AC run; no bench reads another's result.
     - tia_ac.
   * - 5
     - The mixer's source is not a resistor. The charge that X_IP gives up goes to X_QP, so a tone sees a complex admittance, and a model with a resistive R_MIX and independent I and Q misses the gain by 0.8 to 2.2 dB.
     - medium
     - The source is a self and an I-to-Q conductance, measured by driving the I pair and reading both pairs. tia_ac drives the I and Q TIAs in quadrature through it, above and below the LO; the model will carry both terms.
     - tia_ac; rx prints the gains 8 MHz above and below the LO; model_agreement once the model exists.
   * - 6
     - The input pair could not meet the offset row with the kit's pfet_01v8_lvt mismatch and an offset gain of 16.
     - high
     - The pair is sized from the kit's own coefficient with the offset gain near 4 to 5, and nfet_01v8 first-stage loads at low gm/ID.
     - rx_offset, 50 samples at tt.
   * - 7
     - IREF was shunted to VSS in power-down, so the reference's 10 uA alone filled the power-down limit.
     - high
     - A series switch opens IREF in power-down and separate switches pull the mirror gates to their off rails. The benches feed IREF from a pfet_01v8 mirror on VDD, so ipd_ua counts what the IP draws through IREF.
     - rx_wake ipd_ua at every corner.
   * - 8
     - The TIA has a stable state at VDD: with OUT high the pfet_01v8_lvt pair is off and a CMFB acting on the first stage cannot leave it.
     - high
     - The CMFB acts on the output stage in both directions. Power-down holds X and OUT at VSS, so wake-up approaches 0.5 V from below.
     - startup, from X and OUT forced to VDD and to VSS with LNTA_OUT at either rail, at every corner.
   * - 9
     - Wake-up could not be judged as planned: a 600 ns record after EN at 50 ns, with the last sample as the final value, read 466 ns for a true 680 ns, and the budget was written at tt.
     - high
     - rx_wake runs 1.4 us past EN. The final value is the mean of the last 300 ns in whole LO periods, and the measurement fails when that window drifts by more than 2 mV or the record is short. The budget is written at ss_hot.
     - rx_wake wake_ns, and the wake-up tests of the measurement code.

A second reading of the plan against the specification gave one more case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Power-down was never entered from the active state. A bench that starts from a DC solution with EN low lets leakage place a floating gate at its off level, so a CMFB output that floats near its active level after EN falls would keep each output-stage device feeding its clamp, over 1 mA in all, and still pass.
     - high
     - rx_wake starts active, lowers EN at 50 ns, reads ipd_ua over the last 200 ns before EN rises again at 850 ns, then times the wake-up. The CMFB drives the pull devices through a diode-connected mirror gate, which has its own switch to VSS in power-down, as every other mirror gate has.
     - rx_wake ipd_ua at every corner.
