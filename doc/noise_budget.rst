TIA noise budget
================

The receiver's noise figure is estimated from .noise of the time-averaged mixer equivalent (bench rx_noise, the specification's stretch row of at most 7 dB, double sideband) as

   F = F_LNTA + N_TIA² / N_S²

F_LNTA is the LNTA's own noise factor into the held mixer switch at 964 MHz. N_TIA is the differential output noise density of one TIA at 4 MHz, driven by its corner's measured R_MIX, whose resistors are noiseless in the deck because the switched-capacitor source's noise is not a resistor's. N_S = G e_s / sqrt(2) is the density that the 50 ohm source gives at the same output, with G the conversion gain from the available voltage and e_s = sqrt(4 k T_0 50 ohm) = 0.895 nV/sqrt(Hz). The LNTA's excess is written below as the output density that it would give, sqrt(F_LNTA - 1) N_S, so that every row adds in power.

With breakdown=1, rx_noise prints each group's share of N_TIA from ngspice's per-device noise (the summary argument of the noise command). The poly resistors do make noise there: each res_high_po instance shows its body and head resistors as thermal sources, and R_IN's share at tt (14.7 nV/sqrt(Hz)) matches sqrt(2 x 4kT R_IN) (1 + R_F/R_MIX) = 14.5 nV/sqrt(Hz). At low frequency no current flows in R_IN, so its noise voltage sits in series with the OTA input and reaches the output through the same noise gain as the OTA's own.

Budget at 4 MHz
---------------

Densities in nV/sqrt(Hz) at the TIA's differential output, schematic. ff_hot binds, because its gain is the lowest. The first cut's columns come from a .noise run of the same TIA path, with the corner's measured R_MIX, on the netlists before the re-size below (R_IN 1 kohm, a 200 uA first stage), and its noise figures from the signoff run recorded in the Results section of the project overview. The columns marked now come from ``make noise-budget``, which runs rx_noise on the schematic with breakdown=1 at tt and ff_hot, because the extracted TIA that CI simulates does not keep the schematic's instance names. Shares are of N_TIA².

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Contributor
     - tt, first cut
     - tt, now
     - ff_hot, first cut
     - ff_hot, now
   * - R_IN
     - 19.1 (9.9%)
     - 14.7 (11.6%)
     - 18.3 (8.0%)
     - 14.0 (9.4%)
   * - R_F
     - 6.2 (1.0%)
     - 6.2 (2.1%)
     - 6.4 (1.0%)
     - 6.4 (1.9%)
   * - input pair
     - 18.7 (9.4%)
     - 13.1 (9.1%)
     - 20.4 (9.9%)
     - 14.2 (9.6%)
   * - first-stage loads, thermal
     - 33.0 (29.3%)
     - 23.0 (28.4%)
     - 38.2 (34.8%)
     - 26.7 (33.9%)
   * - first-stage loads, flicker
     - 43.2 (50.1%)
     - 30.1 (48.5%)
     - 43.8 (45.9%)
     - 30.6 (44.6%)
   * - first-stage CM resistors
     - 2.7 (0.2%)
     - 1.9 (0.2%)
     - 3.3 (0.3%)
     - 2.3 (0.3%)
   * - CMFB (sense pair, reference, tail, pull devices)
     - 0.5
     - 0.5
     - 0.8
     - 0.8
   * - second stage (main devices, sources, R_Z)
     - 1.2
     - 1.2
     - 2.2
     - 2.2
   * - everything else
     - 0.1
     - 0.1
     - 0.1
     - 0.1
   * - **N_TIA**
     - **61.0**
     - **43.2**
     - **64.7**
     - **45.8**
   * - LNTA excess, sqrt(F_LNTA - 1) N_S
     -
     - 16.3 (F_LNTA 3.46 dB)
     -
     - 14.1 (F_LNTA 4.58 dB)
   * - source, N_S
     -
     - 14.8 (G 27.36 dB)
     -
     - 10.3 (G 24.25 dB)
   * - **noise figure**
     - **12.53 dB**
     - **10.32 dB**
     - **15.96 dB**
     - **13.54 dB**

The first-stage loads still give 77 to 79% of N_TIA² and the input pair about 9%, so the OTA's first stage gives 86 to 88%. The second stage, the CMFB and the first-stage CM resistors together give under 1%.

Re-size
-------

We made one attempt on the stretch row within the binding rows and 12 mW:

- The first stage was doubled at the same current densities: tail 400 uA, pair 200/0.75 um, loads 80/0.5 um. Every noise term of the OTA referred to its input falls as the first stage's current rises at fixed density, so the OTA's share fell from 57 to 40 nV/sqrt(Hz) at tt for 0.75 mW more (rx at tt: 10.52 mW against 9.77). The output devices kept their width and current (2.25 loads now), and the Miller capacitor was doubled to 0.64 pF against twice the pair's gm (on the N side only after the re-size's own runs, as Design failures sets out under Unequal Miller capacitors; the columns above come from the corrected netlist). The first-stage CM resistors went from 50 to 25 kohm, as Design failures sets out under CM margin.
- R_IN went from 1 kohm to one unit strip of 600 ohm (w 2.85, l 4.01 um, near the shortest strip that the layout uses), and R_F is two of the same strip. The network was re-sized over the crossings at the same time, which took R_IN C_F from 4.3 to 2.65 ns, so C_F rose only from 4.26 to 4.42 pF. R_IN's share fell from 19.1 to 14.7 nV/sqrt(Hz) at tt.
- Longer first-stage loads were measured and not taken. The loads and output devices share L so that their current ratio holds over corners. With both at L 0.75 um (same width) the loads' flicker fell from 43 to 33 nV/sqrt(Hz) at tt on the first cut, but f_u fell 17%, and at L 1 um 29%. The longer loads also raise N1 and take V_SD from the pair (A0 at fs_hot fell from 29 to 25 on the doubled stage).

Why 7 dB is out of reach
------------------------

7 dB is F = 5.01. At ff_hot F_LNTA is 2.87 and N_S is 10.3 nV/sqrt(Hz), so N_TIA may be at most 10.3 sqrt(5.01 - 2.87) = 15.1 nV/sqrt(Hz).

- R_IN (600 ohm) and R_F alone give sqrt(14.0² + 6.4²) = 15.4 nV/sqrt(Hz), so with a noiseless OTA the figure is 7.09 dB. The passives alone reach 7 dB only with R_IN at 570 ohm or less, and then the OTA may add nothing.
- The input pair alone adds 14.2 nV/sqrt(Hz), which with the passives gives 8.5 dB even with noiseless loads. Its share falls as the square root of the first stage's current, so taking it to 3 nV/sqrt(Hz) would need about 22 times today's 400 uA per TIA, some 30 mW more over both TIAs.
- Within 12 mW the tt power leaves about 1.5 mW, and doubling the first stage once more needs all of it. Measured on the schematic, that doubling took the figure at ff_hot to 11.45 dB, as projected from the OTA's share, but drew 12.01 mW at tt and left the TIA 47.6 degrees of phase margin at ss_cold, as Design failures sets out under NOISE. Without flicker in the loads it would reach about 9.7 dB.
- A lower R_IN trades against C_F at a fixed R_IN C_F and lowers the flat loop gain through the noise gain 1 + R_F/R_MIX + R_F/R_IN. R_IN of 300 ohm would need about 9 pF of C_F per side and would still leave the OTA under 9.4 nV/sqrt(Hz).
- A higher conversion gain G raises N_S directly, but the LNTA is a weak lever. With 20% more LNTA current the gain at ff_hot rose only 0.57 dB and the figure fell only to 13.04 dB (extracted TIA), because the LNTA's lower output resistance lowers R_MIX, which raises the TIA's noise gain and takes the bandwidth with ff transistors against high passives under 8 MHz. Matching the input lowers R_MIX further and costs about 2 dB, as Design failures sets out under INPUT MATCH.

The stretch row therefore stays missed after three attempts.
