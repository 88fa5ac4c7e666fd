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

Every figure below comes from the `signoff run` of CI on a clean clone with an empty HOME (2026-12-20, with the netlists, benches and configurations of this tree); the two runs of 2026-12-21, whose trees differ from it only in the datasheet's pin table and in documents, gave the same figure in every row and in the table of figures that no row judges. The TIAs, the LNTA and the mixer are simulated as their drawn layout, extracted by Magic with capacitance only, with each transistor's fingers folded into copies of one finger, as the note Layout describes. The bias tree is still a schematic, with junction areas and mult on every copied device, and the nets between blocks carry estimated wire loads. The model is the Verilog-A baseband equivalent that the note Baseband model describes, with its parameters measured on the blocks at each corner by the model bench. Worst is over the five corners (tt 1.8 V 27 C; ss 1.62 V at -40 and 85 C; ff 1.98 V at -40 and 85 C) unless the row names one. signoff labels a receiver row "on the schematic" while the bias tree in it is undrawn.

| Row | Limit | Worst | Corner | Bench | Source | Status |
|---|---|---|---|---|---|---|
| conversion gain, lower of I and Q | at least 22 dB | 23.96 dB (27.17 at tt) | ff_hot | rx | extracted LNTA, mixer and TIA; schematic bias tree | met |
| gain over the 4 MHz period ending 600 ns after EN, from power-down (own row) | at least 22 dB | 23.95 dB (27.10 at tt) | ff_hot | rx_ready | as above | met |
| active power | at most 12 mW | 10.77 mW | tt | rx | as above | met |
| active power over 12 mismatch samples, mean plus 3 sigma (own row) | at most 12 mW | 11.65 mW (mean 10.91, sigma 0.25 mW) | tt | rx_power | as above | met |
| baseband 3-dB bandwidth | at least 8 MHz | 11.62 MHz (14.24 at tt) | ss_hot | tia_ac | as above | met |
| baseband peaking | at most 1 dB | 0.59 dB | ff_cold | tia_ac | as above | met |
| output offset, 3 sigma of 50 samples | within 40 mV | -17.00 mV (mean -0.35, sigma 5.55 mV) | tt | rx_offset | as above | met |
| wake-up | at most 600 ns | 239 ns | ss_cold | rx_wake | as above | met |
| power-down current, larger of LO running and LO held low | at most 10 uA | 2.97 uA | ff_hot | rx_wake | as above | met |
| TIA differential loop phase margin | at least 45 deg | 66.0 deg | ss_cold | tia_loop | as above | met |
| TIA CMFB loop phase margin | at least 45 deg | 62.8 deg | ss_cold | tia_loop | as above | met |
| LNTA loop phase margin | at least 45 deg | 131.6 deg | ss_hot | lnta_loop | as above | met |
| bias servo phase margin (own row) | at least 45 deg | 52.9 deg | ss_cold | lnta_loop | as above | met |
| loop phase margins over 12 mismatch samples at each loop's worst corner (own rows): TIA differential, TIA CMFB, LNTA, bias servo | at least 45 deg | 65.0, 61.6, 131.4, 51.5 deg | ss_cold, ss_cold, ss_hot, ss_cold | tia_loop, lnta_loop | as above | met |
| start-up from forced rail states | at most 1000 ns | 370 ns | ss_cold | startup | as above | met |
| bandwidth and peaking at the crossings that bind them (own rows, signoff/quetia_crossed.toml) | at least 8 MHz, at most 1 dB | 8.67 MHz, 0.80 dB | ff transistors with high passives at 1.98 V, -40 C; ss with low passives at 1.62 V, 85 C | tia_ac | as above | met |
| bandwidth and peaking at the same crossings over 12 mismatch samples (own rows, signoff/quetia_crossed.toml) | at least 8 MHz, at most 1 dB | 8.40 MHz, 0.83 dB | as above | tia_ac | as above | met |
| TIA output common mode against VCM (own row, signoff/quetia_tia.toml) | at most 50 mV | 20.7 mV | ss_cold | tia_dc | extracted TIA | met |
| TIA output common mode over 12 mismatch samples (own row, signoff/quetia_tia.toml) | at most 50 mV | 33.6 mV | ss_cold | tia_dc | extracted TIA | met |
| LNTA power-down current (own row, signoff/quetia_lnta.toml) | at most 1 uA | 0.47 uA | ff_hot | lnta_off | extracted LNTA | met |
| largest mixer switch on-resistance (own row, signoff/quetia_mixer.toml) | at most 60 ohm | 48.4 ohm | ss_hot | mixer_switch | extracted mixer | met |
| DRC (KLayout and Magic) and LVS (netgen) of the TIA, the LNTA and the mixer | zero errors, match | 0, match | | quetia_tia, quetia_lnta, quetia_mixer | layout | met |
| model agreement, model's conversion gain less the transistors' | within 1 dB | +0.39 dB | ff_hot | model | model against the transistors (extracted LNTA, mixer and TIA; schematic bias tree) | met |
| noise figure, DSB estimate (stretch) | at most 7 dB | 13.93 dB (10.62 at tt, 8.14 at ss_cold) | ff_hot | rx_noise | extracted LNTA, mixer and TIA; schematic bias tree; .noise estimate | missed |
| in-band S11 (stretch) | at most -10 dB | -5.74 dB | ss_hot | rx_s11 | extracted LNTA, mixer and TIA; schematic bias tree | missed |

The note Operating point over mismatch sets out the bias tree that holds these rows over mismatch, the LNTA current's spread (4.3% sigma at tt) and the rows that CI does not run over mismatch, with the reason for each. Against the last CI run with the LNTA and the mixer as schematics, the drawn front end took the gain at ff_hot from 24.28 to 23.96 dB, the bandwidth at the binding crossing from 8.87 to 8.67 MHz (8.52 to 8.40 MHz over mismatch), and the offset's 3 sigma from 13.85 to 17.00 mV. The note Layout gives each block's drawn figures beside its schematic's.

The model bench ran the model and its own transistor receiver on the same tone at each corner:

| Corner | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| transistors, dB | 27.15 | 29.09 | 27.60 | 23.95 | 25.39 |
| model, dB | 27.29 | 29.13 | 27.63 | 24.34 | 25.70 |
| model less transistors, dB | +0.14 | +0.04 | +0.03 | +0.39 | +0.30 |

With the planted fault mixer_coupling_decimal (C_M at a tenth of its value, in the mixer's netlist and its layout's size table), which CI's peaking row catches at every corner, tia_ac at tt read R_MIX of 1.91 kohm against 523 ohm and 2.37 dB of peaking (`signoff sim` on a patched copy, with the mixer's switches as nf devices before the fold wrote copies). The note Model records holds `make model`'s long records at tt and ff_hot, the corner of lowest gain (2026-12-20, its last step, python -m quetia.records, run once more on the same runs after the records learnt to name their sources from the runs' cells, on this tree before the bias tree's VB_SENSE became a port, a change that moved no figure of lnta_loop, startup, bias_dc or mixer_rmix at tt): the receiver's two-tone on the transistors at tt gives IM3 of -77.58, -67.00 and -58.63 dBc at -40, -34 and -28 dBm per tone (tones 3 and 4 MHz above the LO), so an input IP3 of -1.21 dBm at its lowest, at -40 dBm, with the product growing 2.76 and 2.40 dB per dB between the levels. The model, which carries the LNTA's cubic read with the TIAs in place and a bend on the TIAs' outputs, gives +0.11 dBm at tt and -6.88 dBm at ff_hot across the band, and misses the transistors' IM3 by -4.4, -2.1 and +4.9 dB at the three levels, a miss that the note Baseband model explains. Its loop gain follows tia_loop's to about 100 MHz, and its gain against baseband frequency falls 1.0 to 1.1 dB below the transistors' at 3 of 17 offsets from 12 to 16 MHz off the LO, a miss that the record lists.

The same run gave these figures, which no row judges:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| wake-up, ns | 205 | 239 | 233 | 185 | 178 | rx_wake |
| supply current within 2% of final, ns after EN | 372 | 464 | 419 | 298 | 327 | rx_ready |
| gain 600 ns after EN, dB | 27.10 | 28.61 | 27.45 | 23.95 | 25.39 | rx_ready |
| power-down current, LO running, uA | -0.00 | 1.03 | 0.46 | 2.81 | -0.12 | rx_wake |
| power-down current, LO held low, uA | 0.08 | 0.85 | 0.42 | 2.97 | 0.02 | rx_wake |
| LNTA current in the running mixer's source, mA | 2.44 | 2.34 | 2.41 | 2.51 | 2.47 | tia_ac (mixer source measured in the deck) |
| R_MIX per side, ohm | 522 | 570 | 702 | 488 | 405 | tia_ac |
| I-to-Q conductance g_iq, mS | -0.52 | -0.40 | -0.30 | -0.66 | -0.97 | tia_ac |
| gain 8 MHz above the LO, dB | 27.26 | 28.74 | 27.31 | 24.25 | 25.68 | rx |
| gain 8 MHz below the LO, dB | 26.56 | 28.20 | 26.88 | 23.56 | 24.85 | rx |
| active power, mW | 10.77 | 9.13 | 9.44 | 12.33 | 12.16 | rx |
| TIA differential output noise at 4 MHz, nV/sqrt(Hz) | 43.8 | 39.2 | 45.7 | 46.4 | 40.8 | rx_noise |
| LO pin capacitance, LO running, fF (all four pins within 0.03 fF) | 47.0 | 43.1 | 44.8 | 50.2 | 48.9 | mixer_switch (signoff/quetia_mixer.toml) |
| LNTA gm into the running mixer with both TIAs in place, mS | 28.7 | 32.3 | 25.1 | 23.4 | 29.6 | model |
| LNTA cubic with both TIAs in place, along gm and in quadrature, A/V^3 | 0.006, 0.107 | 0.173, 0.646 | 0.193, 0.501 | -0.038, -0.054 | -0.044, 0.044 | model |
| amplifier A0 with its network as load, and its pole, kHz | 130, 2381 | 181, 1865 | 124, 2030 | 63, 4192 | 141, 2823 | model (ota_open inside it) |

Two recorded runs outside CI (2026-12-20, schematic LNTA, mixer and bias tree with the TIA extracted, before the fold wrote copies of one finger) stand beside these. The note Mismatch records holds `make mc`: over 12 fixed-seed samples, rx's gain spread 24.09 to 24.59 dB at ff_hot (mean less 3 sigma 23.84 dB) and 29.14 to 29.85 dB at ss_cold, with no sample under 22 dB. The LNTA drew 2.44 to 2.71 mA at ff_hot and 2.23 to 2.59 mA at ss_cold, and VCM spread 0.438 to 0.486 V and 0.471 to 0.540 V. At ff_hot the samples drew 12.02 to 12.78 mW, which no row judges, because the specification holds active power at tt alone. The note LO edge records holds `make lo-edges`: with the LO's edge time (0 to 100%) taken from 40 to 80 and 120 ps, width and gap held, the gain fell by 0.27 and 0.58 dB at ff_hot and by 0.73 and 1.64 dB at ss_cold, to 23.70 and 27.91 dB. Neither was run again on the drawn front end.

The receiver is ready well inside 600 ns: its gain 600 ns after EN is within 0.5 dB of the gain from the operating point at every corner (at ss_cold, 28.61 against 29.11 dB), although its supply current, which follows the board DC block's discharge, settles within 2% only 298 to 464 ns after EN. Active power is held at tt alone by the specification; ff_hot draws 12.33 mW. The TIA noise budget, from the schematic at tt and ff_hot, shows the first-stage loads giving 77 to 79% of the TIA's output noise, and R_IN and R_F alone holding ff_hot at 7.09 dB with a noiseless amplifier, so the 7 dB stretch row is out of reach within 12 mW; the first re-size took ff_hot from 15.96 to 13.26 dB. Two more attempts on each stretch row are recorded in the note Design failures, under NOISE and INPUT MATCH. Two of them met the S11 row, but each broke a binding row, so none was kept and the figures above are the netlists' as they stand. The note Crossed corners records the crossings of process, supply, temperature and passives; `make crossed` ran last on the drawn LNTA, mixer and TIA, where every row met at every crossing, with the bandwidth at 8.67 MHz with ff transistors against high passives at -40 C and the lowest gain 23.11 dB at ff with low passives at 1.62 V and 85 C. signoff/quetia_crossed.toml keeps the two crossings that bind the bandwidth and the crossing of most peaking in CI, each nominal and over 12 mismatch samples.

S11 is read at RFIN behind the board's DC block, with no pad or ESD capacitance. CI, the whole .ci/run on a clean clone with an empty HOME and a copy of shared/ beside it, took 23 min 7 s on 8 cores and 157 CPU-minutes (user 156.0, system 1.3) in its run of 2026-12-20, and 22 min 12 s and 151 CPU-minutes on the tree one commit earlier. Its first run of 2026-12-21, which made doc/datasheet.md (`make datasheet`), took 34 min 43 s and 240 CPU-minutes (user 239.7, system 1.9) with each bench's minutes in CI 1.3 to 1.9 times those of 2026-12-20. A second run of 2026-12-21, on a fresh clone with later commits that change only documents, gave the same values in 33 min 46 s and 236 CPU-minutes (user 234.4, system 1.9). That is over the 30 minutes and 200 CPU-minutes that CI must stay within, and the budget stays unmet until the longest benches are cut; the note Simulation time lists each bench's share and where the next savings lie.

## Use

| Command | What it does |
|---|---|
| `make typ` | every bench of the whole receiver at tt, 1.8 V, 27 C, through `signoff sim`, with the TIA, the LNTA and the mixer extracted |
| `make check` | the test command that CI runs: builds the device tables, runs the pytest tests, prints signoff/pending, draws and extracts the TIA, the LNTA and the mixer, then runs `signoff run` on every configuration in signoff/ |
| `make corners` | every bench at the five corners |
| `make mc` | 50 mismatch samples of rx_offset at tt, and rx over 12 fixed-seed mismatch samples at ff_hot and ss_cold through mismatch/quetia_mismatch.toml with the LNTA on a supply of its own; writes doc/mismatch_records.rst and doc/mismatch_records.csv, misses too (outside CI) |
| `make lo-edges` | rx at ff_hot and ss_cold with LO edges of 40, 80 and 120 ps (0 to 100%) through lo_edges/quetia_lo_edges.toml; writes doc/lo_edge_records.rst and doc/lo_edge_records.csv, which the datasheet reads (outside CI) |
| `make layout`, `make layout-plot` | draws the I-channel TIA, the LNTA and the mixer into build/layout/ (`make layout-tia`, `-lnta`, `-mixer` draw one); rewrites doc/tia_layout.png, doc/lnta_layout.png and doc/mixer_layout.png from them |
| `make pex` | extracts the assembled TIA and its two leaves, the LNTA and the mixer through signoff (Magic, capacitance only) into build/extracted/, and folds each leaf's fingers into copies of one finger in build/folded/, the netlists that the benches simulate (`make pex-tia`, `-lnta`, `-mixer` for one block) |
| `make tables` | gm/ID, I_D/W, gm/gds and fT tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt under build/tables/ |
| `make sizing` | the Rauch network's sizing from mixer_rmix and ota_open at the five corners and the ten crossings of crossed/quetia_crossed.toml (outside CI) |
| `make plots` | rewrites doc/tia_input_impedance.png and doc/tia_transfer.png from the sizing script, the latter beside tia_ac's extracted TIA (the committed PNGs are this target's output) |
| `make model` | compiles the Verilog-A model with OpenVAF, runs the model bench at the five corners (which reads the LNTA's cubic with the TIAs in place) and the receiver's two-tone at tt, then the model's long records (the receiver's two-tone beside the model's, two-tone IM3 across the band, the loop-gain curve beside tia_loop, the gain against baseband frequency beside rx_sweep) at tt and at the corner of lowest gain; writes doc/model_records.rst, doc/model_records.csv and three plots (outside CI) |
| `make datasheet` | writes doc/datasheet.md and doc/wake_up.png from the last signoff run of each configuration under build/signoff (or `RUNS=folder`), signoff/pending, doc/model_records.csv, bench/lo.inc and doc/lo_edge_records.csv |
| `make noise-budget` | rx_noise on the schematic at tt and ff_hot with the TIA's noise by device, for the noise budget (outside CI) |
| `make crossed` | each block's short benches and rx, rx_wake at the ten crossings, with the drawn blocks extracted (outside CI) |

Every target makes the Python venv under build/ from requirements.txt before its first use, so `make typ` works as the first command of a fresh clone. `.ci/run` calls `make check`. It needs `ngspice` 45, OpenVAF, Magic, netgen, KLayout, the sky130A kit under `$PDK_ROOT` and `signoff`.

## Sign-off

`signoff` is a tool that the project needs: it is installed on the machine, not kept here. It runs the benches of signoff/quetia.toml at every corner of the specification and holds each figure to the locked limits in signoff/quetia.limits.toml. signoff/quetia_tia.toml checks the drawn TIA (DRC, LVS, extraction, and its own row nominal and over mismatch), signoff/quetia_lnta.toml and signoff/quetia_mixer.toml the drawn LNTA and mixer (DRC, LVS, extraction, one own row each and a layout fault), and signoff/quetia_crossed.toml holds the crossings that bind the bandwidth and the peaking, nominal and over mismatch. Its last line is the verdict, and only SIGNOFF PASS is signed off. In the last CI run all five configurations ended in SIGNOFF PASS. signoff/pending still lists the two stretch rows, which gate nothing and are missed after three recorded attempts each, and the bias tree and the assembled receiver, which are not drawn yet.

## Files

| Folder | Contents |
|---|---|
| netlist/ | one block a file: quetia_lnta, quetia_mixer, quetia_bias, the TIA's leaves quetia_tia_ota and quetia_tia_network, their parent quetia_tia, and the top quetia_rx |
| bench/ | ngspice decks, one a bench, and the shared LO, reference, load and mixer-source fixtures; bench/model/ holds the model bench's block decks |
| layout/ | the gdstk scripts that draw the TIA, the LNTA and the mixer, the drawing of finger rows, resistor strips and MIM arrays that they share, the plot script, and the TIA leaves' extraction configuration |
| model/ | the Verilog-A baseband model and the configuration of make model's transistor sweep |
| quetia/ | raw-file reader, sine fit, wake-up and settling search, bench post-processing, device tables, Rauch sizing, finger folding of the extraction, the model bench's parameter extraction, the model's records, the mismatch and LO edge records, the datasheet and its wake-up plot |
| tests/ | pytest tests; tests/cases/ holds the small decks and netlists that they read; tests/faults/ the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| crossed/ | the crossings of process, supply, temperature and passives, outside CI |
| mismatch/ | the configuration of make mc's rx over mismatch at ff_hot and ss_cold, outside CI |
| lo_edges/ | the configuration of make lo-edges' rx against LO edge time at ff_hot and ss_cold, outside CI |
| doc/ | the datasheet (generated), design review, design failures, operating point over mismatch, baseband model, model records, mismatch records and LO edge records (generated), noise budget, crossed corners, layout, simulation time, plots |
