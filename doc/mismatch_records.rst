Mismatch records
================

`make mc` writes this note and mismatch_records.csv from its runs (python -m quetia.mismatch record, make mc); edits are lost. We run rx over 12 fixed-seed mismatch samples at ff_hot and ss_cold through mismatch/quetia_mismatch.toml (bench rx_mismatch), and rx_offset over 50 samples at tt through signoff/quetia.toml. Sample N takes seed N. The runs are of 2026-12-20.

- Source, as the cells of the runs show: schematic, extracted TIA for rx_mismatch and schematic, extracted TIA for rx_offset, that is the TIA as its Magic extraction (capacitance only, each transistor's fingers folded into one device) and the LNTA, the mixer and the bias tree as schematics.
- Every schematic instance copied with m also sets mult, so each copy draws its own mismatch.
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
     - 24.09
     - 24.59
     - 24.31
     - 0.156
     - 23.84
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot samples 1 to 12, 2026-12-20
   * - ss_cold
     - 12
     - 29.14
     - 29.85
     - 29.48
     - 0.222
     - 28.81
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
     - 12.02 to 12.78 (mean 12.41, sigma 0.276)
     - 2.44 to 2.71 (mean 2.54, sigma 0.096)
     - 0.438 to 0.486 (mean 0.469, sigma 0.0141)
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot samples 1 to 12, 2026-12-20
   * - ss_cold
     - 8.84 to 9.60 (mean 9.24, sigma 0.284)
     - 2.23 to 2.59 (mean 2.38, sigma 0.127)
     - 0.471 to 0.540 (mean 0.517, sigma 0.0198)
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold samples 1 to 12, 2026-12-20

Misses
------

12 of 24 samples miss 22 dB or 12 mW:

- ff_hot sample 1 (seed 1): power 12.66 mW over 12 mW.
- ff_hot sample 2 (seed 2): power 12.78 mW over 12 mW.
- ff_hot sample 3 (seed 3): power 12.27 mW over 12 mW.
- ff_hot sample 4 (seed 4): power 12.42 mW over 12 mW.
- ff_hot sample 5 (seed 5): power 12.70 mW over 12 mW.
- ff_hot sample 6 (seed 6): power 12.31 mW over 12 mW.
- ff_hot sample 7 (seed 7): power 12.18 mW over 12 mW.
- ff_hot sample 8 (seed 8): power 12.75 mW over 12 mW.
- ff_hot sample 9 (seed 9): power 12.57 mW over 12 mW.
- ff_hot sample 10 (seed 10): power 12.04 mW over 12 mW.
- ff_hot sample 11 (seed 11): power 12.18 mW over 12 mW.
- ff_hot sample 12 (seed 12): power 12.02 mW over 12 mW.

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
     - 24.32
     - 12.66
     - 2.595
     - 0.438
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 1, seed 1, 2026-12-20
   * - ff_hot
     - 2
     - 24.40
     - 12.78
     - 2.622
     - 0.485
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 2, seed 2, 2026-12-20
   * - ff_hot
     - 3
     - 24.19
     - 12.27
     - 2.449
     - 0.475
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 3, seed 3, 2026-12-20
   * - ff_hot
     - 4
     - 24.44
     - 12.42
     - 2.576
     - 0.486
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 4, seed 4, 2026-12-20
   * - ff_hot
     - 5
     - 24.59
     - 12.70
     - 2.707
     - 0.456
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 5, seed 5, 2026-12-20
   * - ff_hot
     - 6
     - 24.17
     - 12.31
     - 2.445
     - 0.475
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 6, seed 6, 2026-12-20
   * - ff_hot
     - 7
     - 24.09
     - 12.18
     - 2.456
     - 0.477
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 7, seed 7, 2026-12-20
   * - ff_hot
     - 8
     - 24.50
     - 12.75
     - 2.658
     - 0.473
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 8, seed 8, 2026-12-20
   * - ff_hot
     - 9
     - 24.37
     - 12.57
     - 2.621
     - 0.473
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 9, seed 9, 2026-12-20
   * - ff_hot
     - 10
     - 24.22
     - 12.04
     - 2.456
     - 0.477
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 10, seed 10, 2026-12-20
   * - ff_hot
     - 11
     - 24.25
     - 12.18
     - 2.494
     - 0.462
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 11, seed 11, 2026-12-20
   * - ff_hot
     - 12
     - 24.14
     - 12.02
     - 2.440
     - 0.455
     - rx_mismatch, mismatch/quetia_mismatch.toml, ff_hot sample 12, seed 12, 2026-12-20
   * - ss_cold
     - 1
     - 29.70
     - 9.52
     - 2.441
     - 0.471
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 1, seed 1, 2026-12-20
   * - ss_cold
     - 2
     - 29.25
     - 9.53
     - 2.464
     - 0.540
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 2, seed 2, 2026-12-20
   * - ss_cold
     - 3
     - 29.35
     - 9.09
     - 2.261
     - 0.524
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 3, seed 3, 2026-12-20
   * - ss_cold
     - 4
     - 29.53
     - 9.27
     - 2.437
     - 0.539
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 4, seed 4, 2026-12-20
   * - ss_cold
     - 5
     - 29.85
     - 9.59
     - 2.589
     - 0.500
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 5, seed 5, 2026-12-20
   * - ss_cold
     - 6
     - 29.31
     - 9.10
     - 2.226
     - 0.525
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 6, seed 6, 2026-12-20
   * - ss_cold
     - 7
     - 29.14
     - 8.99
     - 2.264
     - 0.528
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 7, seed 7, 2026-12-20
   * - ss_cold
     - 8
     - 29.71
     - 9.60
     - 2.528
     - 0.523
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 8, seed 8, 2026-12-20
   * - ss_cold
     - 9
     - 29.70
     - 9.45
     - 2.500
     - 0.522
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 9, seed 9, 2026-12-20
   * - ss_cold
     - 10
     - 29.30
     - 8.88
     - 2.285
     - 0.527
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 10, seed 10, 2026-12-20
   * - ss_cold
     - 11
     - 29.48
     - 9.04
     - 2.333
     - 0.505
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 11, seed 11, 2026-12-20
   * - ss_cold
     - 12
     - 29.43
     - 8.84
     - 2.232
     - 0.497
     - rx_mismatch, mismatch/quetia_mismatch.toml, ss_cold sample 12, seed 12, 2026-12-20

Output offset at tt
-------------------

rx_offset's differential DC of the I channel over 50 samples (rx_offset, signoff/quetia.toml, tt samples 1 to 50, 2026-12-20; schematic, extracted TIA): mean -0.35 mV, sigma 4.50 mV, mean less and plus 3 sigma -13.85 and 13.15 mV, samples from -11.51 to 9.55 mV. Each sample's figure is in mismatch_records.csv.
