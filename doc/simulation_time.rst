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

With the LO running in power-down, the supply current is the small difference of leakage and the LO's rectified current, and the 40 ps cap moved it by 0.08 uA. rx_wake therefore keeps 10 ps. rx_noise, rx_s11 and the mixer source inside tia_ac and tia_loop were not compared and keep 10 ps.

Record length
-------------

- rx_offset reads the mean differential output over its last 100 ns. One 400 ns record per sample, read at windows that end at 200 and at 400 ns, differed by 0.012 and 0.033 mV (two samples at tt), so the record is 200 ns.
- rx_wake lowers EN at 50 ns and raises it at 650 ns instead of 850 ns. Its power-down current with the LO running was 2.36 uA at ff_hot in both timings. The record ends 950 ns after EN, which leaves the 300 ns final window behind a wake-up of up to 650 ns, so the 600 ns limit is still judged with room.
- rx_ready runs 200 ns past its fit period only to give the supply current a final value.
- rx_noise ran its whole deck, which holds a receiver, the mixer source, the LNTA path and the TIA path, through two transients: 150 ns for the mixer source and 350 ns for the conversion gain. One 350 ns transient now serves both (rmix_stop of the mixer source). At tt the gain moved from 27.662 to 27.658 dB and the CPU time fell from 413 to 304 s.
- The ten sizing simulations left `make check`. `make sizing` still runs them.

CPU time by bench
-----------------

Each bench was timed once at tt with the TIA's folded extraction (`signoff sim`, user time of one run, on the shared machine; rx_noise after the merge above). The five-corner column is five times the tt figure, so it is an estimate: the slow and fast corners differ somewhat.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU s at tt
     - Runs in CI
     - CPU minutes in CI, estimate
   * - rx_wake
     - 492
     - 5
     - 41
   * - rx_offset
     - 52 a sample
     - 50
     - 43
   * - rx_noise
     - 304
     - 5
     - 25
   * - rx_ready
     - 242
     - 5
     - 20
   * - rx
     - 206
     - 5
     - 17
   * - rx_s11
     - 127
     - 5
     - 11
   * - tia_ac
     - 63
     - 7 (two in signoff/quetia_crossed.toml)
     - 7
   * - tia_loop
     - 40
     - 5
     - 3
   * - startup
     - 17
     - 10 (five more for the planted fault)
     - 3
   * - lnta_loop
     - 3
     - 5
     - 0.2
   * - tia_dc (signoff/quetia_tia.toml)
     - under 1
     - 5
     - under 0.1

mixer_rmix and ota_open are not run by signoff, because no row reads them. `make tables` took 2.5 CPU-minutes, and the layout, extraction, DRC and LVS of the TIA about one.

The whole .ci/run on a clean clone with an empty HOME took 27 min 58 s on 8 cores and 186 CPU-minutes (user 185.1, system 1.2) on 2026-12-20, and 26 min 15 s and 179 CPU-minutes (user 177.9, system 1.2) when run again after small Makefile and post changes, with the same figures. On 2 cores that is about 90 to 93 minutes against CI's limit of 120.
