LO edge records
===============

`make lo-edges` writes this note and lo_edge_records.csv from its runs (python -m quetia.lo_edges, make lo-edges); edits are lost. We run rx through lo_edges/quetia_lo_edges.toml at ff_hot and ss_cold with the LO's edge time set by the deck's lo_edge parameter (`signoff sim --at`), on 2026-12-20. Source, as the cells of the runs show: schematic, extracted TIA, that is the TIA as its Magic extraction (capacitance only, fingers folded) and the LNTA, the mixer and the bias tree as schematics.

- Each LO phase is a pulse from 0 to VDD behind 50 ohm. Its edge time is ngspice's pulse rise and fall time, 0 to 100% of the swing at the source; 10 to 90% is 0.8 times that.
- lo_width, the flat top, is a quarter period less the edge and lo_gap (20 ps). So for every edge each phase is 240.4 ps wide between its 50% points, a 25% period less lo_gap, and lo_gap separates one phase's falling 50% point from the next phase's rising one, as a non-overlapping generator holds them. A longer edge raises the level at which a falling phase meets the next rising one, given as a share of the swing below.
- Gain is rx's: the lower of I and Q on the tone 4 MHz above a 960 MHz LO. The change is against 40 ps, the benches' edge, at the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge, ps (0 to 100%)
     - Edge, ps (10 to 90%)
     - Adjacent phases cross at, share of VDD
     - I gain, dB
     - Q gain, dB
     - Gain, dB
     - Change, dB
     - Run
   * - ff_hot
     - 40
     - 32
     - 0.250
     - 24.28
     - 24.28
     - 24.28
     - +0.00
     - rx, lo_edges/quetia_lo_edges.toml, ff_hot, lo_edge 40 ps, 2026-12-20
   * - ff_hot
     - 80
     - 64
     - 0.375
     - 24.01
     - 24.01
     - 24.01
     - -0.27
     - rx, lo_edges/quetia_lo_edges.toml, ff_hot, lo_edge 80 ps, 2026-12-20
   * - ff_hot
     - 120
     - 96
     - 0.417
     - 23.70
     - 23.70
     - 23.70
     - -0.58
     - rx, lo_edges/quetia_lo_edges.toml, ff_hot, lo_edge 120 ps, 2026-12-20
   * - ss_cold
     - 40
     - 32
     - 0.250
     - 29.55
     - 29.55
     - 29.55
     - +0.00
     - rx, lo_edges/quetia_lo_edges.toml, ss_cold, lo_edge 40 ps, 2026-12-20
   * - ss_cold
     - 80
     - 64
     - 0.375
     - 28.82
     - 28.83
     - 28.82
     - -0.72
     - rx, lo_edges/quetia_lo_edges.toml, ss_cold, lo_edge 80 ps, 2026-12-20
   * - ss_cold
     - 120
     - 96
     - 0.417
     - 27.91
     - 27.92
     - 27.91
     - -1.64
     - rx, lo_edges/quetia_lo_edges.toml, ss_cold, lo_edge 120 ps, 2026-12-20

Every run meets the specification's 22 dB.
