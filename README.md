# Quetia

Quetia is the receive baseband of an 860 to 960 MHz metering radio, as SKY130 analog IP. An inverter LNTA turns the antenna voltage into an RF current, a 25% four-phase passive mixer steers that current into I and Q, and two fully differential Rauch TIAs turn it into baseband voltages. The receiver is duty-cycled: it must reach its operating point within 600 ns of EN and draw almost nothing when off. It runs from one supply of 1.62 to 1.98 V over -40 to 85 C.

```
            +------- R_FB -------+
            |                    |
RFIN ---+---+--- MP gate         |                 +-- S0   (LO0)   --> X_IP --+
        |                        +-- LNTA_OUT --C_M--RF --+-- S180 (LO180) --> X_IN --+-- quetia_tia I --> OUTI_P, OUTI_N
        +-- C_G --- MN gate                        +-- S90  (LO90)  --> X_QP --+
                      |                            +-- S270 (LO270) --> X_QN --+-- quetia_tia Q --> OUTQ_P, OUTQ_N
                     R_B
                      |
IREF, EN --> quetia_bias --> VB_LNTA, IBIAS_I, IBIAS_Q, VCM, EN_B
```

## Results

Every figure below comes from one `signoff run signoff/quetia.toml` of the netlists in this tree: transistors and the kit's resistors and capacitors, simulated as schematics with junction areas and estimated wire loads. No block is drawn yet, so no figure is from an extracted layout, and the model does not exist yet. Worst is over the five corners (tt 1.8 V 27 C; ss 1.62 V at -40 and 85 C; ff 1.98 V at -40 and 85 C) unless the row names one. The TIA was re-sized after that run, for noise and for the crossings of process and passives; until the next whole run its rows stand rechecked only by signoff sim of tia_ac, tia_loop, startup, rx and rx_noise, as the TIA noise budget and Design failures record.

| Row | Limit | Worst | Corner | Bench | Source | Status |
|---|---|---|---|---|---|---|
| conversion gain, lower of I and Q | at least 22 dB | 24.56 dB (27.72 at tt) | ff_hot | rx | schematic | met |
| active power | at most 12 mW | 9.77 mW | tt | rx | schematic | met |
| baseband 3-dB bandwidth | at least 8 MHz | 9.05 MHz (11.14 at tt) | ss_cold | tia_ac | schematic | met |
| baseband peaking | at most 1 dB | 0.73 dB | ff_cold | tia_ac | schematic | met |
| output offset, 3 sigma of 50 samples | within 40 mV | 22.2 mV (sigma 7.28 mV) | tt | rx_offset | schematic | met |
| wake-up | at most 600 ns | 174 ns | ss_hot | rx_wake | schematic | met |
| power-down current | at most 10 uA | 2.36 uA | ff_hot | rx_wake | schematic | met |
| TIA differential loop phase margin | at least 45 deg | 61.4 deg | ff_cold | tia_loop | schematic | met |
| TIA CMFB loop phase margin | at least 45 deg | 75.8 deg | ss_cold | tia_loop | schematic | met |
| LNTA loop phase margin | at least 45 deg | 133.7 deg | ss_hot | lnta_loop | schematic | met |
| bias servo phase margin (own row) | at least 45 deg | 61.0 deg | ss_cold | lnta_loop | schematic | met |
| start-up from forced rail states | at most 1000 ns | 356 ns | ss_cold | startup | schematic | met |
| model agreement | within 1 dB | none | | model | model | not built (pending) |
| noise figure, DSB estimate (stretch) | at most 7 dB | 15.96 dB (12.53 at tt) | ff_hot | rx_noise | schematic, .noise estimate | missed |
| in-band S11 (stretch) | at most -10 dB | -6.39 dB | ss_hot | rx_s11 | schematic | missed |

The same run gave these figures, which no row judges:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| R_MIX per side, ohm | 533 | 578 | 722 | 496 | 410 | tia_ac (mixer source measured in the deck) |
| I-to-Q conductance g_iq, mS | -0.50 | -0.39 | -0.27 | -0.66 | -1.01 | tia_ac |
| gain 8 MHz above the LO, dB | 27.41 | 28.23 | 26.70 | 24.88 | 26.05 | rx |
| gain 8 MHz below the LO, dB | 26.76 | 27.95 | 26.58 | 24.06 | 25.02 | rx |
| active power, mW | 9.77 | 8.13 | 8.50 | 11.50 | 11.19 | rx |

On its own, `signoff sim signoff/quetia.toml mixer_rmix --corner tt` measured R_MIX of 532 ohm per side, g_iq of -0.50 mS, an LNTA current of 2.55 mA and LNTA_OUT at 0.92 V (schematic). The plan's budgets held where the table says met. R_MIX came out above the planned 400 to 500 ohm (the LNTA's output resistance times C_M is comparable to one LO phase), which keeps the TIA's noise gain near 3.3 and its offset gain with it, so the TIA was sized on the measured values. The noise figure misses its stretch row mainly through the TIA's first-stage loads, as the TIA noise budget sets out.

## Use

| Command | What it does |
|---|---|
| `make typ` | every bench of the whole receiver at tt, 1.8 V, 27 C, through `signoff sim` |
| `make check` | the test command that CI runs: builds the device tables, runs the sizing script and the pytest tests, prints signoff/pending, then runs `signoff run` on every configuration in signoff/ |
| `make corners`, `make mc` | every bench at the five corners; 50 mismatch samples of rx_offset at tt |
| `make tables` | gm/ID, I_D/W, gm/gds and fT tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt under build/tables/ |
| `make sizing` | the Rauch network's sizing from mixer_rmix and ota_open at the five corners and the ten crossings of crossed/quetia_crossed.toml |
| `make plots` | rewrites doc/tia_input_impedance.png from the sizing script (the committed PNG is this target's output) |

`.ci/run` makes a Python venv under build/ from requirements.txt and calls `make check`. It needs `ngspice` 45, the sky130A kit under `$PDK_ROOT` and `signoff`.

## Sign-off

`signoff` is a tool that the project needs: it is installed on the machine, not kept here. It runs the benches of signoff/quetia.toml at every corner of the specification and holds each figure to the locked limits in signoff/quetia.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today it ends in SIGNOFF OPEN, because the items in signoff/pending (the model, the layout and the rows named there) are not built or not met yet.

## Files

| Folder | Contents |
|---|---|
| netlist/ | one block a file: quetia_lnta, quetia_mixer, quetia_tia, quetia_bias, and the top quetia_rx |
| bench/ | ngspice decks, one a bench, and the shared LO, reference, load and mixer-source fixtures |
| quetia/ | raw-file reader, sine fit, wake-up search, bench post-processing, device tables, Rauch sizing |
| tests/ | pytest tests; tests/cases/ holds the small decks that they run; tests/faults/ the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures, plots |
