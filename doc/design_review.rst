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
     - rx_wake runs 950 ns past EN. The final value is the mean of the last 300 ns in whole LO periods, and the measurement fails when that window drifts by more than 2 mV or the record is short. The budget is written at ss_hot.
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
     - rx_wake starts active, lowers EN at 50 ns, reads ipd_ua over the last 200 ns before EN rises again at 650 ns, then times the wake-up. The CMFB drives the pull devices through a diode-connected mirror gate, which has its own switch to VSS in power-down, as every other mirror gate has.
     - rx_wake ipd_ua at every corner.

Review of the first cut
-----------------------

The first cut met every binding row on the schematic at the five corners. It was reviewed by reading its netlists and benches and the raw files of rx and rx_wake at three corners, and by running CI on a clean clone with an empty HOME. The changed plan was read once more by a reviewer with no part in it. Each failing case below is the first cut's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The wake-up row does not show the specification's purpose, 22 dB of gain within 600 ns of EN. rx_wake's outputs settled 110 to 174 ns after EN, but the supply current, which follows the LNTA's DC block discharge, came within 2% of final only 240 to 417 ns after EN (ss_cold).
     - high
     - rx_ready wakes the receiver from the DC solution with EN low, with the LO running and a tone 4 MHz above it, and fits the gain over the 4 MHz period that ends 600 ns after EN. It also prints the supply current's settling time.
     - rx_ready gain_ready_db, an own row at every corner; supply_settle_ns is printed.
   * - 12
     - CI had no time left: 29 min 43 s on 8 cores and 194 CPU-minutes, of which rx_offset's 50 samples took about 100, rx_wake 50, rx_noise 30 and rx 17, plus ten sizing simulations that no row reads. rx_ready, the extracted TIA and the model bench all add to it, and Magic's one device per gate finger made the extracted TIA 12 times slower in tia_ac.
     - high
     - Sizing left `make check`. rx_offset's record went from 400 to 200 ns and its step cap to 40 ps, rx_wake's record from 2250 to 1600 ns, rx_noise runs one transient where it ran two, and rx_wake and the model bench's receiver take a 40 ps step cap. signoff simulates the project's own extraction, Magic's with each transistor's fingers folded back into one nf device and every wiring capacitor kept.
     - The note Simulation time, and the CI time in the README, from the last whole .ci/run on a clean clone.
   * - 13
     - `make typ`, the README's first command, ran 3.5 minutes of rx on a fresh clone and then failed, because only .ci/run made the Python venv.
     - medium
     - The Makefile makes the venv before the first target that needs it, and .ci/run calls make alone.
     - .ci/run on a clean clone with an empty HOME.
   * - 14
     - ipd_ua was the magnitude of a mean that is negative at tt (-0.24 uA): with the LO running in power-down, its power is rectified back into VDD and can mask leakage.
     - medium
     - rx_wake repeats the power-down with the LO held low and prints the larger magnitude of the two.
     - rx_wake ipd_ua at every corner; the post's tests take the larger in both orders.
   * - 15
     - No noise budget, and the wrong corner for one. At ff_hot R_IN alone gives 19 nV/sqrt(Hz) at the output and R_F 6.5, against a source share of 10.7, so the passives alone hold the noise figure at 7.1 dB or more.
     - medium (stretch row)
     - The budget is written at ff_hot and tt from .noise contributions, and R_IN, C_F and the first stage were re-sized from it.
     - rx_noise; the note Noise budget.
   * - 16
     - The planted circuit fault stops working once the OTA is drawn: with a layout key the benches simulate the extraction, so a patch to the OTA's schematic no longer reaches them.
     - high
     - Circuit faults sit in blocks that stay schematic. The CMFB swap is planted in the layout script and rebuilt with `make layout`.
     - [[fault]] entries of signoff/quetia.toml and signoff/quetia_tia.toml.
   * - 17
     - Unit resistor strips move R_IN and R_F. Each res_high_po instance adds a head of 345.8 ohm/(w + 0.156 um), so two strips are 12 to 14% above one strip of twice the length, and netgen's series merge passes it.
     - medium
     - The network netlist holds R_IN and R_F strip by strip as drawn, and the sizing script works from the strip's resistance.
     - tia_ac bw_mhz on the extracted TIA at every corner.
   * - 18
     - The drawn TIA would never be checked as a whole: with DRC and LVS on the two leaves alone, an A_P strap routed to A_N turns the Rauch feedback positive and every check still passes.
     - high
     - signoff/quetia_tia.toml checks the assembled TIA, both leaves and the wiring between them, against netlist/quetia_tia.spice.
     - quetia_tia drc and lvs.
