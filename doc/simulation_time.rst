Simulation time
===============

CI must finish within 30 minutes on 8 cores from a clean clone and within 200 CPU-minutes, because a later machine may have only 2 cores against CI's hard limit of 120 minutes. The first cut took 29 min 43 s and 194 CPU-minutes. Most of a receiver transient's steps are set by the LO's pulse corners (16 in each 1.04 ns period), so a cap on the step above 10 ps saves little. Record length and sample count are what matter.

Step cap
--------

Each receiver bench was run once at tt on the schematic with its step capped at 10 ps and once at 40 ps (`signoff sim`, one ngspice run per bench, with the TIA as it stood during its re-size). A bench takes the larger cap only where no figure moved by as much as its rounding.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - 10 ps
     - 40 ps
     - CPU s, 10 ps / 40 ps
     - Kept
   * - rx_offset, two mismatch samples
     - offset_mv
     - -9.716, 1.471
     - -9.727, 1.482
     - 122 / 105
     - 40 ps
   * - rx
     - gain_db
     - 27.408
     - 27.396
     - 185 / 156
     - 10 ps
   * - rx_ready
     - gain_ready_db
     - 27.394
     - 27.381
     - 217 / 198
     - 10 ps
   * - rx_wake
     - ipd_ua, wake_ns
     - 0.183, 170.19
     - 0.264, 170.21
     - 446 / 366
     - 10 ps

With the LO running in power-down, the supply current is the small difference of leakage and the LO's rectified current, and the 40 ps cap moved it by 0.08 uA, so rx_wake first kept 10 ps. The model bench then had to be paid for, and rx_wake was compared again with the extracted TIA (`signoff sim`, 40 ps against the last run at 10 ps). At tt the power-down current with the LO running read -0.202 against -0.189 uA and the wake-up 178.53 ns in both; at ff_hot, where the larger of the two power-down currents is the LO-held-low figure of 2.93 uA that the cap does not touch, the LO-running figure read 2.67 against 2.75 uA and the wake-up 163.2 against 163 ns. Against the 10 uA and 600 ns limits these moves are small, and the run took 310 s in place of about 490 s, so rx_wake now takes 40 ps.

The model bench's transistor receiver takes 40 ps as well, because its figure is held to 1 dB. At tt it read 27.645 dB against 27.656 dB at 10 ps.

rx_noise, rx_s11 and the mixer source inside tia_ac, tia_loop and the model bench were not compared and keep 10 ps. For the mixer source alone, mixer_rmix at tt gave R_MIX of 532.55 against 532.37 ohm and g_iq of -0.5013 against -0.5025 mS at 40 ps, but saved only about 2 s of its 11, so it was left at 10 ps.

Record length
-------------

- rx_offset reads the mean differential output over its last 100 ns. One 400 ns record per sample, read at windows that end at 200 and at 400 ns, differed by 0.012 and 0.033 mV (two samples at tt), so the record is 200 ns.
- rx_wake lowers EN at 50 ns and raises it at 650 ns instead of 850 ns. Its power-down current with the LO running was 2.36 uA at ff_hot in both timings. The record ends 950 ns after EN, which leaves the 300 ns final window behind a wake-up of up to 650 ns, so the 600 ns limit is still judged with room.
- rx_ready runs past its fit period only to give the supply current a final value. That was 200 ns and is now 100 ns, which gave the same 315 ns of settling at tt.
- rx ends at 600 ns, exactly where two periods of its main tone from 100 ns end, in place of 620 ns; the gain at tt stayed 27.660 dB.
- rx_offset was also read with a 300 ns record, at windows ending 150, 200 and 300 ns (three samples at tt). The 200 ns window differed from the 300 ns one by 0.007 to 0.015 mV, but the 150 ns window by 0.16 to 0.26 mV, so the record stays 200 ns.
- rx_noise ran its whole deck, which holds a receiver, the mixer source, the LNTA path and the TIA path, through two transients: 150 ns for the mixer source and 350 ns for the conversion gain. One 350 ns transient now serves both (rmix_stop of the mixer source). At tt the gain moved from 27.662 to 27.658 dB and the CPU time fell from 413 to 304 s.
- The ten sizing simulations left `make check`. `make sizing` still runs them.

CPU time by bench
-----------------

Each figure below is the time from the first to the last file that a run wrote in its folder during the last CI run (2026-12-20, whole .ci/run on a clean clone with an empty HOME, with the LNTA, the mixer and the TIA drawn and extracted), with signoff running up to eight single-threaded ngspice runs on the eight cores, summed over the run's corners and samples. The planted faults' reruns (tia_ac for the mixer's C_M, startup for the bias tree's reference, and each drawn block's LVS) are not in the sums. Seconds a run are given so that the time on another host can be predicted.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Seconds a run
     - Minutes in CI
   * - rx_offset
     - 50
     - 26 to 42
     - 27.2
   * - rx_wake
     - 5
     - 283 to 295
     - 24.2
   * - model
     - 5
     - 224 to 259
     - 19.9
   * - rx_noise
     - 5
     - 207 to 220
     - 17.6
   * - rx
     - 5
     - 131 to 156
     - 11.6
   * - rx_ready
     - 5
     - 135 to 147
     - 11.5
   * - tia_ac
     - 5, and 27 in signoff/quetia_crossed.toml (3 crossings, 24 mismatch samples)
     - 33 to 41
     - 3.1, and 16.2 for the crossings
   * - tia_loop
     - 5, and 12 mismatch samples at ss_cold
     - 16 to 26
     - 6.1
   * - rx_s11
     - 5
     - 64 to 82
     - 6.0
   * - rx_power
     - 12 mismatch samples at tt
     - 14 to 20
     - 3.5
   * - startup
     - 5
     - 10 to 15
     - 1.1
   * - lnta_loop, tia_dc, lnta_off, mixer_switch
     - 29, 17, 5 and 5
     - under 6
     - 1.2

The benches of the five configurations took 149 minutes this way. The whole .ci/run took 23 min 7 s on 8 cores and 157 CPU-minutes (user 156.0, system 1.3), against 19 min 47 s and 138 CPU-minutes with the LNTA and the mixer as schematics. A run of the tree one commit before (the bias tree's VB_SENSE not yet a port, the same figures in every row) took 22 min 12 s and 151 CPU-minutes on the same machine, with rx_noise at 149 to 172 s a run and rx_wake at 248 to 275 s, so the same benches vary by up to 30% from one run to the next here. What the drawn front end added:

- The receiver benches' runs took 5 to 35% longer than in the last run with the LNTA and the mixer as schematics. The extractions add the wiring capacitors on LNTA_OUT, GATE_N, RFIN and the RF node, and the LNTA's 280 drawn fingers and the mixer's 32 fold into 11 and 4 devices; this note does not separate their share from the host's variation.
- signoff/quetia_lnta.toml and signoff/quetia_mixer.toml take under a minute each with their layout faults, and make pex about 20 s more.
- The mixer's C_M fault now rebuilds the mixer's extraction (make pex-mixer) before its tia_ac reruns.

The next CI run (2026-12-21, the same benches and netlists, whole .ci/run on a clean clone with an empty HOME) took 34 min 43 s and 240 CPU-minutes (user 239.7, system 1.9), with the same figure in every row; a second run that day, on the same tree with later commits that change only documents, took 33 min 46 s and 236 CPU-minutes with the same values. Each bench's minutes in CI in the first were 1.3 to 1.9 times those above (model 1.31, rx_offset 1.94), measured the same way:

.. list-table::
   :header-rows: 1

   * - Bench
     - Seconds a run, 2026-12-21
     - Minutes in CI, 2026-12-21
   * - rx_offset
     - 55 to 68
     - 52.9
   * - rx_wake
     - 407 to 441
     - 35.6
   * - rx_noise
     - 311 to 336
     - 26.6
   * - model
     - 302 to 325
     - 26.1
   * - rx
     - 210 to 233
     - 18.3
   * - rx_ready
     - 194 to 221
     - 17.0
   * - rx_s11
     - 79 to 119
     - 8.5
   * - tia_loop
     - 26 to 36
     - 8.6
   * - rx_power
     - 24 to 40
     - 5.6
   * - tia_ac, signoff/quetia.toml only
     - 48 to 60
     - 4.5

CI is over its budget on such a host: 34 min 43 s against 30 minutes and 240 against 200 CPU-minutes, and on 2 cores at that speed it would need about 120 minutes, CI's hard limit. At 151 to 157 CPU-minutes on the faster run it was already up to 5% over the 150 that it aims at. The next savings are in the longest benches: rx_offset's 50 records, whose runs slowed most, rx_wake's 1.6 us and the receiver inside rx_noise and the model bench, each to be cut only where a comparison shows that its figure does not move.

Recorded runs outside CI
------------------------

Each record target was last run once (`time make TARGET JOBS=N`, 2026-12-20), with other work sharing the 8 cores at times. make mc and make lo-edges ran with the LNTA and the mixer as schematics and include make pex's 30 s. make model and make crossed ran side by side with the front end drawn, four runs each; make model's benches started after make crossed's make pex, so its time leaves that out.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
     - Parallel runs
     - Wall
     - CPU (user and system)
   * - make mc
     - 50 rx_offset samples at tt, then 12 rx_mismatch samples at each of ff_hot and ss_cold
     - 5
     - 16 min 58 s
     - 81.1 min
   * - make lo-edges
     - 6 rx runs, ff_hot and ss_cold at three edge times
     - 5
     - 3 min 22 s
     - 11.1 min
   * - make model
     - the model bench and tia_loop at five corners, rx_sweep, rx_two_tone at three levels, then the records on the model
     - 4
     - 23 min 18 s
     - 55.0 min
   * - make crossed
     - mixer_rmix, ota_open, tia_ac, tia_loop, lnta_loop, startup, rx and rx_wake at ten crossings
     - 4
     - 21 min 25 s
     - 77.7 min

The first runs of make mc and make lo-edges, on the first-cut bias tree with two runs side by side, took 43 min 10 s (85.8 CPU-minutes) and 6 min 35 s (12.7).
