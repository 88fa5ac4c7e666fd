Model records
=============

The long records run on the Verilog-A baseband model, quetia_model, compiled by OpenVAF, with the parameters that the model bench measured from the blocks at each corner. We run the typical corner and the corner of lowest transistor conversion gain in the model bench, which is ff_hot. Where a transistor curve exists, it is simulated with the TIA extracted and set beside the model's. `make model` writes this note, its plots and model_records.csv, which the datasheet reads.

- LNTA cubic in place: gm3 from the model bench's bench/model/front_end_pair.sp at every corner: the front end of quetia_rx with both TIAs extracted, two tones 4 MHz either side of the LO at -34 dBm each, and the LNTA current's product 12 MHz below the LO over the last 250 ns, taken along gm and in quadrature.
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
     - -66.21 dBc (lower tone 0.5 MHz)
     - -54.48 dBc (lower tone 0.5 MHz)
   * - input IP3, lowest across the band
     - model
     - -0.90 dBm
     - -6.76 dBm
   * - input IP3, lower tone 0.5 MHz
     - model
     - -0.90 dBm
     - -6.76 dBm
   * - input IP3, lower tone 10 MHz
     - model
     - -0.03 dBm
     - -5.95 dBm
   * - receiver input IP3, lowest of the levels
     - transistors, extracted TIA
     - -1.18 dBm (at -34 dBm)
     - not run
   * - receiver input IP3, lowest of the levels
     - model
     - -2.12 dBm (at -28 dBm)
     - not run
   * - TIA loop unity-gain frequency
     - model
     - 300.66 MHz
     - 246.08 MHz
   * - TIA loop phase margin
     - model
     - 101.18 deg
     - 107.23 deg
   * - TIA loop unity-gain frequency
     - extracted TIA
     - 200.85 MHz
     - 151.95 MHz
   * - TIA loop phase margin
     - extracted TIA
     - 71.85 deg
     - 80.67 deg
   * - conversion gain, model less transistors, worst offset
     - model less extracted TIA
     - -1.08 dB (+16 MHz)
     - not run

Receiver two-tone at tt, tones 3 and 4 MHz above the LO. The product grows 2.06 dB per dB from -34 to -28 dBm (transistors).

.. list-table::
   :header-rows: 1

   * - Level per tone, dBm
     - IM3, transistors, dBc
     - IM3, model, dBc
     - input IP3, transistors, dBm
     - input IP3, model, dBm
   * - -34
     - -65.65
     - -66.99
     - -1.18
     - -0.50
   * - -28
     - -59.29
     - -51.77
     - 1.65
     - -2.12

LNTA gm3 with the TIAs in place (the model bench's front_end_pair, transistors with the TIA extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - gm3 along gm, A/V^3
     - -0.0278
     - 0.2142
     - 0.234
     - 0.03337
     - -0.01714
   * - gm3 in quadrature, A/V^3
     - 0.1268
     - 0.6994
     - 0.5766
     - -0.15
     - 0.03435

Conversion gain at tt:

.. list-table::
   :header-rows: 1

   * - Offset from the LO, MHz
     - rx_sweep, extracted TIA, dB
     - model, dB
     - model less transistors, dB
   * - -16
     - 24.31
     - 23.33
     - -0.98
   * - -14
     - 25.39
     - 24.37
     - -1.01
   * - -12
     - 26.20
     - 25.23
     - -0.97
   * - -10
     - 26.71
     - 25.88
     - -0.83
   * - -8
     - 26.96
     - 26.34
     - -0.62
   * - -6
     - 27.05
     - 26.65
     - -0.39
   * - -4
     - 27.06
     - 26.88
     - -0.18
   * - -3
     - 27.07
     - 26.98
     - -0.09
   * - +2
     - 27.34
     - 27.47
     - +0.13
   * - +3
     - 27.43
     - 27.55
     - +0.12
   * - +4
     - 27.53
     - 27.61
     - +0.08
   * - +6
     - 27.68
     - 27.60
     - -0.08
   * - +8
     - 27.65
     - 27.32
     - -0.33
   * - +10
     - 27.30
     - 26.68
     - -0.62
   * - +12
     - 26.56
     - 25.69
     - -0.87
   * - +14
     - 25.44
     - 24.42
     - -1.02
   * - +16
     - 24.08
     - 23.00
     - -1.08

Failures
--------

- receiver two-tone at tt: the product grows 2.06 dB per dB from -34 to -28 dBm, not 3 (transistors, extracted TIA)
- conversion gain at tt: the model is more than 1 dB from rx_sweep at 3 of 17 offsets, by -1.08 to -1.01 dB

Parameters
----------

The model's parameters, from build/model/bench/spec/model/CORNER/parameters.json.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ff_hot
   * - r_lnta_in
     - 146
     - 143.7
   * - gm
     - 0.02944
     - 0.02387
   * - gm3
     - -0.0278
     - 0.03337
   * - gm3_quadrature
     - 0.1268
     - -0.15
   * - k_mix
     - 0.2251
     - 0.2283
   * - r_mix
     - 539.7
     - 508
   * - g_iq
     - -0.0004883
     - -0.0006239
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

Plots
-----

.. figure:: model_im3.png

   Two-tone IM3 and input IP3 against the lower tone, model at tt and ff_hot.

.. figure:: model_loop_gain.png

   TIA differential loop gain at tt and ff_hot: model, and tia_loop with the TIA extracted.

.. figure:: gain_frequency.png

   Conversion gain against offset from the LO at tt: model (AC), and rx_sweep with the TIA extracted.
