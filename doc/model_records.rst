Model records
=============

The long records run on the Verilog-A baseband model, quetia_model, compiled by OpenVAF, with the parameters that the model bench measured from the blocks at each corner. We run the typical corner and the corner of lowest transistor conversion gain in the model bench, which is ff_hot. Where a transistor curve exists, it is simulated with the TIA extracted and set beside the model's. `make model` writes this note, its plots and model_records.csv, which the datasheet reads.

- LNTA cubic in place: gm3 from front_end_pair through model/records.toml at every corner: the front end of quetia_rx with both TIAs extracted, two tones 4 MHz either side of the LO at -34 dBm each, and the LNTA current's product 12 MHz below the LO over the last 250 ns, taken along gm and in quadrature. The model bench does not measure them; the records put these figures into the model's card.
- Receiver two-tone at tt: rx_two_tone through model/records.toml, quetia_rx with the TIAs extracted, reltol 1e-6, at -34, -28 dBm per tone, the outputs fitted over 1 us after 250 ns, with the model on the same tones and levels. The product should grow 3 dB per dB of input; a slope more than 0.3 dB per dB away is listed as a failure.
- Two-tone IM3 across the band: tones 0.25 MHz apart, both above the LO, each of -34 dBm available from 50 ohm, with the lower tone stepped from 0.5 to 10 MHz. The model runs in transient and each output is fitted over one 4 us period of the spacing after 1 us. IM3 is the larger product over its neighbouring tone, with the sidebands separated from I and Q. The input IP3 is the tone level less half the IM3 in dBc. The model bends in the LNTA's cubic and in the amplifiers' output stage (bend2, bend4). The cubic alone acts on the input envelope ahead of a linear network, so with bend2 and bend4 at zero the exact IM3 follows from the model's AC gain at each product; that run must agree with it within 0.1 dB, and the full run must stand 40 dB above the run with no nonlinearity.
- Loop gain: the I TIA's differential loop, opened at the model's loop_i port, beside tia_loop through signoff/quetia.toml with the TIA extracted at the same corner. The model's amplifier has one pole, so its phase near the unity-gain frequency is not the transistors'.
- Conversion gain against baseband frequency at tt: the model's AC gain beside rx_sweep through model/records.toml, 17 tones of 0.5 mV available from 2 to 16 MHz on both sides, with the TIA extracted. The specification asks for agreement within 1 dB on the 4 MHz tone; the same bound is applied here at every offset.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ff_hot
   * - IM3, worst pair, -34 dBm per tone
     - model
     - -69.66 dBc (lower tone 0.5 MHz)
     - -53.62 dBc (lower tone 0.5 MHz)
   * - input IP3, lowest across the band
     - model
     - 0.83 dBm
     - -7.19 dBm
   * - input IP3, lower tone 0.5 MHz
     - model
     - 0.83 dBm
     - -7.19 dBm
   * - input IP3, lower tone 10 MHz
     - model
     - 1.16 dBm
     - -6.27 dBm
   * - receiver input IP3, lowest of the levels
     - transistors, extracted TIA
     - -1.11 dBm (at -34 dBm)
     - not run
   * - receiver input IP3, lowest of the levels
     - model
     - -0.30 dBm (at -28 dBm)
     - not run
   * - TIA loop unity-gain frequency
     - model
     - 300.66 MHz
     - 246.08 MHz
   * - TIA loop phase margin
     - model
     - 101.18 deg
     - 107.22 deg
   * - TIA loop unity-gain frequency
     - extracted TIA
     - 200.85 MHz
     - 151.96 MHz
   * - TIA loop phase margin
     - extracted TIA
     - 71.85 deg
     - 80.67 deg
   * - conversion gain, model less transistors, worst offset
     - model less extracted TIA
     - -1.13 dB (+16 MHz)
     - not run

Receiver two-tone at tt, tones 3 and 4 MHz above the LO. The product grows 2.16 dB per dB from -34 to -28 dBm (transistors).

.. list-table::
   :header-rows: 1

   * - Level per tone, dBm
     - IM3, transistors, dBc
     - IM3, model, dBc
     - input IP3, transistors, dBm
     - input IP3, model, dBm
   * - -34
     - -65.78
     - -70.44
     - -1.11
     - 1.22
   * - -28
     - -58.83
     - -55.39
     - 1.41
     - -0.30

LNTA gm3 with the TIAs in place (front_end_pair, transistors with the TIA extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - gm3 along gm, A/V^3
     - 0.112
     - 0.2115
     - 0.2521
     - 0.001633
     - -0.01368
   * - gm3 in quadrature, A/V^3
     - 0.1356
     - 0.6959
     - 0.6002
     - -0.002114
     - 0.07909

Conversion gain at tt:

.. list-table::
   :header-rows: 1

   * - Offset from the LO, MHz
     - rx_sweep, extracted TIA, dB
     - model, dB
     - model less transistors, dB
   * - -16
     - 24.43
     - 23.41
     - -1.02
   * - -14
     - 25.50
     - 24.45
     - -1.06
   * - -12
     - 26.31
     - 25.31
     - -1.00
   * - -10
     - 26.82
     - 25.96
     - -0.86
   * - -8
     - 27.08
     - 26.43
     - -0.65
   * - -6
     - 27.17
     - 26.75
     - -0.42
   * - -4
     - 27.19
     - 26.99
     - -0.20
   * - -3
     - 27.20
     - 27.10
     - -0.11
   * - +2
     - 27.47
     - 27.60
     - +0.13
   * - +3
     - 27.57
     - 27.68
     - +0.11
   * - +4
     - 27.66
     - 27.74
     - +0.07
   * - +6
     - 27.81
     - 27.72
     - -0.09
   * - +8
     - 27.77
     - 27.43
     - -0.35
   * - +10
     - 27.42
     - 26.78
     - -0.65
   * - +12
     - 26.68
     - 25.77
     - -0.91
   * - +14
     - 25.56
     - 24.49
     - -1.07
   * - +16
     - 24.20
     - 23.07
     - -1.13

Failures
--------

- IM3 at tt, lower tone 9.5 MHz: -70.4 dBc stands only 39.6 dB above the run with no nonlinearity (model)
- IM3 at tt, lower tone 10 MHz: -70.3 dBc stands only 38.3 dB above the run with no nonlinearity (model)
- receiver two-tone at tt: the product grows 2.16 dB per dB from -34 to -28 dBm, not 3 (transistors, extracted TIA)
- IM3 at ff_hot, lower tone 3.5 MHz: transient -103.23 dBc from the LNTA's cubic alone against the exact -103.10 dBc (model)
- IM3 at ff_hot, lower tone 4 MHz: transient -103.29 dBc from the LNTA's cubic alone against the exact -103.10 dBc (model)
- IM3 at ff_hot, lower tone 4.5 MHz: transient -103.37 dBc from the LNTA's cubic alone against the exact -103.11 dBc (model)
- IM3 at ff_hot, lower tone 5 MHz: transient -103.47 dBc from the LNTA's cubic alone against the exact -103.11 dBc (model)
- IM3 at ff_hot, lower tone 5.5 MHz: transient -103.59 dBc from the LNTA's cubic alone against the exact -103.11 dBc (model)
- IM3 at ff_hot, lower tone 6 MHz: transient -103.73 dBc from the LNTA's cubic alone against the exact -103.12 dBc (model)
- IM3 at ff_hot, lower tone 6.5 MHz: transient -103.90 dBc from the LNTA's cubic alone against the exact -103.12 dBc (model)
- IM3 at ff_hot, lower tone 7 MHz: transient -104.09 dBc from the LNTA's cubic alone against the exact -103.11 dBc (model)
- IM3 at ff_hot, lower tone 7.5 MHz: transient -104.28 dBc from the LNTA's cubic alone against the exact -103.11 dBc (model)
- IM3 at ff_hot, lower tone 8 MHz: transient -104.49 dBc from the LNTA's cubic alone against the exact -103.10 dBc (model)
- IM3 at ff_hot, lower tone 8.5 MHz: transient -104.69 dBc from the LNTA's cubic alone against the exact -103.10 dBc (model)
- IM3 at ff_hot, lower tone 9 MHz: transient -104.87 dBc from the LNTA's cubic alone against the exact -103.09 dBc (model)
- IM3 at ff_hot, lower tone 9.5 MHz: transient -104.99 dBc from the LNTA's cubic alone against the exact -103.08 dBc (model)
- IM3 at ff_hot, lower tone 10 MHz: transient -105.04 dBc from the LNTA's cubic alone against the exact -103.07 dBc (model)
- conversion gain at tt: the model is more than 1 dB from rx_sweep at 5 of 17 offsets, by -1.13 to -1.00 dB

Parameters
----------

The model's parameters, from build/model/bench/spec/model/CORNER/parameters.json, with gm3 from front_end_pair.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ff_hot
   * - r_lnta_in
     - 143.5
     - 139.9
   * - gm
     - 0.03
     - 0.0248
   * - k_mix
     - 0.2252
     - 0.2275
   * - r_mix
     - 532.4
     - 495.7
   * - g_iq
     - -0.0005025
     - -0.0006562
   * - r_in
     - 600
     - 529.9
   * - r_f
     - 1200
     - 1060
   * - c_in
     - 1.498e-11
     - 1.33e-11
   * - c_in_cm
     - 1.04e-12
     - 9.273e-13
   * - c_f
     - 4.617e-12
     - 4.103e-12
   * - a0
     - 129.6
     - 62.46
   * - f_pole
     - 2.38e+06
     - 4.186e+06
   * - bend2
     - 0.04636
     - 0.6647
   * - bend4
     - 0.2073
     - 2.824
   * - v_offset_i
     - -7.352e-14
     - -6.166e-16
   * - v_offset_q
     - -7.352e-14
     - -6.166e-16
   * - vcm
     - 0.4971
     - 0.497
   * - tau_wake
     - 9.446e-08
     - 7.523e-08
   * - v_enable
     - 0.9
     - 0.99
   * - gm3
     - 0.112
     - 0.001633
   * - gm3_quadrature
     - 0.1356
     - -0.002114

Plots
-----

.. figure:: model_im3.png

   Two-tone IM3 and input IP3 against the lower tone, model at tt and ff_hot.

.. figure:: model_loop_gain.png

   TIA differential loop gain at tt and ff_hot: model, and tia_loop with the TIA extracted.

.. figure:: gain_frequency.png

   Conversion gain against offset from the LO at tt: model (AC), and rx_sweep with the TIA extracted.
