Operating point over mismatch
=============================

The bias tree sets the LNTA's current, VCM and each TIA's 20 uA from the chip's 10 uA IREF. Each of these copies carries the mismatch of the devices that make it, and the LNTA's current moves R_MIX, so the bandwidth where ff transistors meet high passives and the active power at tt both follow it.

LNTA current
------------

MN's 125 fingers copy a reference of 16 identical nfet_01v8_lvt fingers (xref_lnta), drawn from the same 1.6/0.15 um finger. A long-channel PMOS mirror (xfeed, 32 units of 10 uA from PF) feeds them 320 uA, and the servo sets VB_LNTA so that their drain sits at RP, the voltage of one MP finger at the LNTA's density. That finger only sets a voltage, so its own mismatch moves the current through MN's output conductance alone.

One nfet_01v8_lvt finger at 20 uA spreads 16% (sigma) over mismatch, and the spread falls as the square root of the reference's fingers. Sixteen fingers leave 4.1% and cost 0.58 mW, and each halving of the spread would cost four times that, against the 12 mW active power limit. The mirrors and the servo's offset add little: the LNTA's current spreads 4.3% over 50 samples at tt.

Mirrors from REF
----------------

Every NMOS mirror from REF is one 4/2 um nfet_01v8 unit of 10 uA (W/L 2, strong inversion). At the same area as an 8/1 um unit it spreads 2.3% against 3%, because its gm/ID is lower. A longer unit of W/L 0.5 would spread less but raises REF so far that the IREF switch starves at ss_cold (the note Design failures, under MISMATCH). The PMOS mirrors (PG for the servo's tail and VCM, PF for the feed) are pfet_01v8 at L 1 um.

Figures
-------

bias_dc is a DC bench of the bias tree and the LNTA alone. The runs below are `signoff sim signoff/quetia.toml bias_dc` (2026-12-20, schematic), at the five corners and over 50 samples at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - 50 samples at tt
   * - LNTA current, mA
     - 2.44
     - 2.35
     - 2.41
     - 2.52
     - 2.48
     - 2.24 to 2.68 (sigma 0.106)
   * - VCM, V
     - 0.494
     - 0.507
     - 0.553
     - 0.462
     - 0.428
     - 0.464 to 0.521 (sigma 0.015)
   * - each TIA's bias, uA
     - 20.4
     - 20.1
     - 20.1
     - 20.6
     - 20.7
     - 19.3 to 21.9 (sigma 0.47)
   * - bias tree's own current, mA
     - 0.442
     - 0.437
     - 0.439
     - 0.441
     - 0.441
     - 0.42 to 0.46

The first-cut bias tree, with one reference finger, drew 2.55 mA at tt and spread 1.89 to 3.49 mA (sigma 0.36 mA) on the same bench over 50 samples with mult set.

The network was checked at the LNTA current's 3-sigma ends by scaling the feed to 37 and 27 units, 16% either side, in a copy of the bias tree (tia_ac through `signoff sim`, 2026-12-20, schematic front end with the TIA extracted, no mismatch). With ff transistors against high passives at -40 C the bandwidth read 8.48 MHz at 2.80 mA and 9.33 MHz at 2.14 mA; with ss transistors against low passives at 85 C the peaking read 0.79 dB at 2.76 mA and 0.89 dB at 2.06 mA.

Rows over mismatch
------------------

CI holds these rows in every one of 12 fixed-seed samples at the corner that binds each, unless the statistic says otherwise:

.. list-table::
   :header-rows: 1

   * - Row
     - Configuration
     - Corner
     - Bench
   * - bandwidth_over_mismatch
     - signoff/quetia_crossed.toml
     - ff transistors, high passives, -40 C
     - tia_ac
   * - peaking_over_mismatch
     - signoff/quetia_crossed.toml
     - the same, and ss transistors, low passives, 85 C
     - tia_ac
   * - active_power_over_mismatch (mean plus 3 sigma)
     - signoff/quetia.toml
     - tt
     - rx_power
   * - tia_loop_stability_over_mismatch, cmfb_stability_over_mismatch
     - signoff/quetia.toml
     - ss_cold
     - tia_loop
   * - lnta_stability_over_mismatch
     - signoff/quetia.toml
     - ss_hot
     - lnta_loop
   * - bias_servo_stability_over_mismatch
     - signoff/quetia.toml
     - ss_cold
     - lnta_loop
   * - output_common_mode_over_mismatch
     - signoff/quetia_tia.toml
     - ss_cold
     - tia_dc
   * - offset (3 sigma of 50 samples, as the specification asks)
     - signoff/quetia.toml
     - tt
     - rx_offset

rx_power is the receiver from its operating point with the LO running and no tone, averaged over 40 LO periods that end 100 ns after the start. The supply current settles with a time constant of about 40 ns after the LO starts, so the window reads a little low: at tt 10.761 mW against 10.768 mW from rx's window of 100 to 600 ns (`signoff sim` at tt, 2026-12-20).

These rows are not run over mismatch in CI:

- conversion_gain and gain_ready. A receiver transient costs 100 to 140 s a sample. `make mc` records rx over 12 samples at ff_hot, where the gain is lowest, and at ss_cold, where VCM's spread meets the OTA's headroom.
- wake_up and powerdown_current. rx_wake costs about 250 s a sample, and both rows stand under half their limit at their worst corner.
- startup. The bench compares four forced copies of the circuit with a fifth, and over mismatch each copy draws its own devices, so no copy stands for another's operating point. A bench that releases one instance from each state in turn is not written.
- model_agreement compares the model with the nominal transistors, and the stretch rows gate nothing.
