Model records
=============

The long records run on the Verilog-A baseband model, quetia_model, compiled by OpenVAF, with the parameters that the model bench measured from the blocks at each corner. We run the typical corner and the corner of lowest transistor conversion gain in the model bench, which is ff_hot. Where a transistor curve exists, it is simulated with the TIA extracted and set beside the model's. `make model` writes this note, its plots and model_records.csv, which the datasheet reads.

The figures here come from provisional parameters, because the model bench did not exist when they were run. They are tt's values typed in by hand at every corner, except the mixer's self resistance, which is each corner's mixer_rmix figure, and the transistor gain, which is each corner's rx_ready figure from the last CI run. Their g_iq of +0.8 mS puts the model's lower sideband above its upper one, the opposite of the transistors, and their gain sits 3.5 to 6 dB above the transistors'. `make model` replaces them with the model bench's parameters.

- Two-tone IM3: tones 0.25 MHz apart, both above the LO, each of -35 dBm available from 50 ohm, with the lower tone stepped from 0.5 to 10 MHz. The model runs in transient and each output is fitted over one 4 us period of the spacing after 1 us. IM3 is the larger product over its neighbouring tone, with the sidebands separated from I and Q. The input IP3 is the tone level less half the IM3 in dBc. The cubic term is the model's only nonlinearity and acts on the input envelope ahead of a linear network, so the exact IM3 follows from the model's AC gain at each product. Each pair must agree with it within 0.1 dB and stand 40 dB above the same run with gm3 set to zero.
- Loop gain: the I TIA's differential loop, opened at the model's loop_i port, beside tia_loop through signoff/quetia.toml with the TIA extracted at the same corner. The model's amplifier has one pole, so its phase near the unity-gain frequency is not the transistors'.
- Conversion gain against baseband frequency at tt: the model's AC gain beside rx_sweep through model/records.toml, 17 tones of 0.5 mV available from 2 to 16 MHz on both sides, with the TIA extracted. The specification's agreement of 1 dB is applied at every offset.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ff_hot
   * - IM3, worst pair, -35 dBm per tone
     - model
     - -54.80 dBc (lower tone 10 MHz)
     - -54.79 dBc (lower tone 10 MHz)
   * - input IP3, lowest across the band
     - model
     - -7.60 dBm
     - -7.61 dBm
   * - input IP3, lower tone 0.5 MHz
     - model
     - -7.60 dBm
     - -7.60 dBm
   * - input IP3, lower tone 10 MHz
     - model
     - -7.60 dBm
     - -7.61 dBm
   * - TIA loop unity-gain frequency
     - model
     - 291.15 MHz
     - 291.16 MHz
   * - TIA loop phase margin
     - model
     - 101.73 deg
     - 101.73 deg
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
     - 6.04 dB (-6 MHz)
     - not run

Conversion gain at tt:

.. list-table::
   :header-rows: 1

   * - Offset from the LO, MHz
     - rx_sweep, extracted TIA, dB
     - model, dB
     - model less transistors, dB
   * - -16
     - 24.43
     - 28.49
     - +4.06
   * - -14
     - 25.50
     - 29.95
     - +4.45
   * - -12
     - 26.31
     - 31.28
     - +4.97
   * - -10
     - 26.82
     - 32.33
     - +5.50
   * - -8
     - 27.08
     - 32.98
     - +5.90
   * - -6
     - 27.17
     - 33.21
     - +6.04
   * - -4
     - 27.19
     - 33.13
     - +5.94
   * - -3
     - 27.20
     - 33.02
     - +5.82
   * - +2
     - 27.47
     - 32.24
     - +4.77
   * - +3
     - 27.57
     - 32.09
     - +4.52
   * - +4
     - 27.66
     - 31.94
     - +4.27
   * - +6
     - 27.81
     - 31.64
     - +3.83
   * - +8
     - 27.77
     - 31.31
     - +3.53
   * - +10
     - 27.42
     - 30.90
     - +3.47
   * - +12
     - 26.68
     - 30.36
     - +3.69
   * - +14
     - 25.56
     - 29.67
     - +4.11
   * - +16
     - 24.20
     - 28.82
     - +4.62

Failures
--------

- conversion gain at tt: the model is more than 1 dB from rx_sweep (the specification's agreement) at 17 of 17 offsets, by +3.47 to +6.04 dB

Parameters
----------

The model's parameters, from build/model/provisional/spec/model/CORNER/parameters.json.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ff_hot
   * - r_lnta_in
     - 130
     - 130
   * - gm
     - 0.055
     - 0.055
   * - gm3
     - -2
     - -2
   * - k_mix
     - 0.2251
     - 0.2251
   * - r_mix
     - 532
     - 496
   * - g_iq
     - 0.0008
     - 0.0008
   * - r_in
     - 600
     - 600
   * - r_f
     - 1200
     - 1200
   * - c_in
     - 1.43e-11
     - 1.43e-11
   * - c_in_cm
     - 9.5e-13
     - 9.5e-13
   * - c_f
     - 4.42e-12
     - 4.42e-12
   * - a0
     - 300
     - 300
   * - f_pole
     - 1e+06
     - 1e+06
   * - v_offset_i
     - 0
     - 0
   * - v_offset_q
     - 0
     - 0
   * - vcm
     - 0.5
     - 0.5
   * - tau_wake
     - 5e-08
     - 5e-08
   * - v_enable
     - 0.9
     - 0.9

Plots
-----

.. figure:: model_im3.png

   Two-tone IM3 and input IP3 against the lower tone, model at tt and ff_hot.

.. figure:: model_loop_gain.png

   TIA differential loop gain at tt and ff_hot: model, and tia_loop with the TIA extracted.

.. figure:: gain_frequency.png

   Conversion gain against offset from the LO at tt: model (AC), and rx_sweep with the TIA extracted.
