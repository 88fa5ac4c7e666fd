Mismatch records
================

`make mc` writes this note and mismatch_records.csv from its runs (python -m quetia.mismatch record, make mc); edits are lost. We run rx over 12 fixed-seed mismatch samples at ff_hot and ss_cold through mismatch/quetia_mismatch.toml (bench rx_mismatch), and rx_offset over 50 samples at tt through signoff/quetia.toml. Sample N takes seed N. The runs are of 2026-12-20.

- Source, as the cells of the runs show: schematic, extracted TIA for rx_mismatch and schematic, extracted TIA for rx_offset, that is the TIA as its Magic extraction (capacitance only, each transistor's fingers folded into one device) and the LNTA, the mixer and the bias tree as schematics.
- The schematics ran with xmp (m=125) in quetia_lnta, xmn (m=125) in quetia_lnta, xsink_i (m=2) in quetia_bias, xsink_q (m=2) in quetia_bias, xsink_pg (m=2) in quetia_bias, xdiode_pg (m=2) in quetia_bias, xsink_rp (m=2) in quetia_bias, xdrive (m=3) in quetia_bias, xtail (m=2) in quetia_bias copied by m without mult. The kit scales mismatch by 1/sqrt(l w mult), so these copies share one draw the size of one copy's, and their spread here is wider than the drawn devices would give.
- rx_mismatch is rx's circuit, tones, record and post with the LNTA on a supply source of its own, so the gain is rx's (lower of I and Q, tone 4 MHz above a 960 MHz LO) and the active power counts both supplies. The LNTA's current is that source's mean and VCM the mean of net xrx.vcm, both over the 480 whole LO periods from 100 to 600 ns.
- The specification holds the gain to 22 dB at every corner and the active power to 12 mW at tt alone; the power here is a figure, and a sample over 12 mW is listed but judged by no row.
- Sigma is the sample standard deviation (n - 1).

Gain over mismatch
------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Min, dB
     - Max, dB
     - Mean, dB
     - Sigma, dB
     - Mean less 3 sigma, dB
     - Runs
   * - ff_hot
     - 12
     - 23.41
     - 25.58
     - 24.52
     - 0.631
     - 22.62
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot samples 1 to 12, 2026-12-20
   * - ss_cold
     - 12
     - 27.81
     - 30.72
     - 29.42
     - 0.888
     - 26.76
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold samples 1 to 12, 2026-12-20

Active power, the LNTA's current and VCM over the same samples:

.. list-table::
   :header-rows: 1

   * - Corner
     - Active power, mW
     - LNTA current, mA
     - VCM, V
     - Runs
   * - ff_hot
     - 11.04 to 14.44 (mean 12.41, sigma 1.046)
     - 1.95 to 3.89 (mean 2.76, sigma 0.540)
     - 0.434 to 0.557 (mean 0.503, sigma 0.0317)
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot samples 1 to 12, 2026-12-20
   * - ss_cold
     - 7.40 to 11.00 (mean 8.77, sigma 1.080)
     - 1.46 to 3.93 (mean 2.44, sigma 0.687)
     - 0.416 to 0.578 (mean 0.509, sigma 0.0423)
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold samples 1 to 12, 2026-12-20

Misses
------

7 of 24 samples miss 22 dB or 12 mW:

- ff_hot sample 1 (seed 1): power 13.08 mW over 12 mW.
- ff_hot sample 2 (seed 2): power 12.64 mW over 12 mW.
- ff_hot sample 4 (seed 4): power 13.30 mW over 12 mW.
- ff_hot sample 5 (seed 5): power 14.44 mW over 12 mW.
- ff_hot sample 6 (seed 6): power 12.51 mW over 12 mW.
- ff_hot sample 7 (seed 7): power 13.30 mW over 12 mW.
- ff_hot sample 9 (seed 9): power 12.78 mW over 12 mW.

Samples
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Gain, dB
     - Power, mW
     - LNTA, mA
     - VCM, V
     - Run
   * - ff_hot
     - 1
     - 24.68
     - 13.08
     - 2.871
     - 0.434
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 1, seed 1, 2026-12-20
   * - ff_hot
     - 2
     - 24.49
     - 12.64
     - 2.580
     - 0.557
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 2, seed 2, 2026-12-20
   * - ff_hot
     - 3
     - 23.61
     - 11.24
     - 2.056
     - 0.506
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 3, seed 3, 2026-12-20
   * - ff_hot
     - 4
     - 25.10
     - 13.30
     - 3.247
     - 0.532
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 4, seed 4, 2026-12-20
   * - ff_hot
     - 5
     - 25.58
     - 14.44
     - 3.886
     - 0.512
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 5, seed 5, 2026-12-20
   * - ff_hot
     - 6
     - 24.73
     - 12.51
     - 2.868
     - 0.494
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 6, seed 6, 2026-12-20
   * - ff_hot
     - 7
     - 25.18
     - 13.30
     - 3.277
     - 0.539
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 7, seed 7, 2026-12-20
   * - ff_hot
     - 8
     - 24.25
     - 11.89
     - 2.477
     - 0.498
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 8, seed 8, 2026-12-20
   * - ff_hot
     - 9
     - 24.77
     - 12.78
     - 2.902
     - 0.503
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 9, seed 9, 2026-12-20
   * - ff_hot
     - 10
     - 23.41
     - 11.04
     - 1.954
     - 0.502
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 10, seed 10, 2026-12-20
   * - ff_hot
     - 11
     - 24.21
     - 11.31
     - 2.535
     - 0.482
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 11, seed 11, 2026-12-20
   * - ff_hot
     - 12
     - 24.16
     - 11.43
     - 2.472
     - 0.479
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 12, seed 12, 2026-12-20
   * - ss_cold
     - 1
     - 30.27
     - 9.47
     - 2.574
     - 0.416
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 1, seed 1, 2026-12-20
   * - ss_cold
     - 2
     - 28.68
     - 8.66
     - 2.108
     - 0.578
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 2, seed 2, 2026-12-20
   * - ss_cold
     - 3
     - 28.01
     - 7.55
     - 1.586
     - 0.512
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 3, seed 3, 2026-12-20
   * - ss_cold
     - 4
     - 30.10
     - 9.64
     - 3.036
     - 0.547
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 4, seed 4, 2026-12-20
   * - ss_cold
     - 5
     - 30.72
     - 11.00
     - 3.931
     - 0.524
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 5, seed 5, 2026-12-20
   * - ss_cold
     - 6
     - 29.72
     - 8.83
     - 2.540
     - 0.494
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 6, seed 6, 2026-12-20
   * - ss_cold
     - 7
     - 29.84
     - 9.62
     - 3.076
     - 0.560
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 7, seed 7, 2026-12-20
   * - ss_cold
     - 8
     - 29.18
     - 8.17
     - 2.064
     - 0.501
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 8, seed 8, 2026-12-20
   * - ss_cold
     - 9
     - 30.01
     - 9.26
     - 2.679
     - 0.505
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 9, seed 9, 2026-12-20
   * - ss_cold
     - 10
     - 27.81
     - 7.40
     - 1.464
     - 0.507
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 10, seed 10, 2026-12-20
   * - ss_cold
     - 11
     - 29.40
     - 7.73
     - 2.184
     - 0.481
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 11, seed 11, 2026-12-20
   * - ss_cold
     - 12
     - 29.34
     - 7.85
     - 2.095
     - 0.479
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 12, seed 12, 2026-12-20

Output offset at tt
-------------------

rx_offset's differential DC of the I channel over 50 samples (rx_offset, signoff/quetia.toml, tt samples 1 to 50, 2026-12-20; schematic, extracted TIA): mean -1.74 mV, sigma 4.85 mV, mean less and plus 3 sigma -16.29 and 12.82 mV, samples from -13.68 to 7.09 mV. Each sample's figure is in mismatch_records.csv.
