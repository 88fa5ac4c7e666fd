.subckt quetia_tia_ota A_P A_N OUT_P OUT_N SENSE VCM IBIAS EN EN_B VDD VSS

* BIAS
* Every PMOS mirror is pfet_01v8_lvt at L 1 um in 6 um fingers: a pfet_01v8 diode would leave
* IBIAS near 0.45 V at ss_cold, and at L 0.5 um the lvt device leaks 15 nA/um at ff_hot when off.
xdiode IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ unit, 20 uA; IBIAS at 1.09 V at tt, 0.75 V at ss_cold
xtail TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.2 $ 20 units, 400 uA for the first stage's noise; 0.3 V of V_SD left at ss_cold
xsource_p OUT_P IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=50 ad=43.5 as=45.24 pd=314.5 ps=327.1 $ 25 units, 530 uA: main, pull and load
xsource_n OUT_N IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=50 ad=43.5 as=45.24 pd=314.5 ps=327.1 $ as xsource_p
xcmfb_tail CM_TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 2 units, 40 uA

* FIRST STAGE
* The pair's well is its common source, which keeps V_SG, and so the tail's headroom at ss_cold, free of body effect.
* The loads give most of the TIA's output noise, which falls as the first stage's current rises at
* a fixed current density, so the stage runs at 400 uA and the Miller capacitor follows the pair's gm.
xin_p N1_P A_P TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=200 l=0.75 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2 $ 150 um2 for 0.89 mV of sigma(V_T); L 0.75 keeps 0.29 V of V_SD at ff_hot
xin_n N1_N A_N TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=200 l=0.75 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2 $ as xin_p
xload_p N1_P NG VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 200 uA at gm/ID 16; same L and finger as xmain_p, so their ratio holds over corners
xload_n N1_N NG VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as xload_p
* The loads' gates sit at the first stage's output CM, so that CM is held at V_GS of a load at half the tail current.
xr_first_p N1_P NG VSS sky130_fd_pr__res_high_po w=0.35 l=24.4 $ 25 kohm; 50 kohm put the pole with the loads' gates at the CM crossover (50 degrees at sf_cold)
xr_first_n N1_N NG VSS sky130_fd_pr__res_high_po w=0.35 l=24.4 $ as xr_first_p

* SECOND STAGE
xmain_p OUT_P N1_P VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8 $ 2.25 loads, 440 uA, gm 7 mS against 2 pF and R_F
xmain_n OUT_N N1_N VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8 $ as xmain_p
xr_z_p OUT_P Z_P VSS sky130_fd_pr__res_high_po w=2.85 l=6 $ 830 ohm, well above 1/gm of xmain_p, so the Miller zero sits in the left half plane near 350 MHz
xr_z_n OUT_N Z_N VSS sky130_fd_pr__res_high_po w=2.85 l=6 $ as xr_z_p
xc_c_p Z_P N1_P sky130_fd_pr__cap_mim_m3_1 w=17.75 l=17.75 $ 0.64 pF against twice the pair's gm: f_u 321 MHz at tt and 262 MHz at ff_hot (ota_open)
xc_c_n Z_N N1_N sky130_fd_pr__cap_mim_m3_1 w=17.75 l=17.75 $ as xc_c_p

* COMMON-MODE FEEDBACK
* The pull devices give the output stage authority downward even while the pair is off, and the
* PMOS sources carry more than the main devices, which gives it authority upward. The unequal pair
* passes about a fourteenth of its tail to CMFB at balance, so with OUT at VDD the pull devices
* sink well over the PMOS sources' current.
xcm_sense VSS SENSE CM_TAIL CM_TAIL sky130_fd_pr__pfet_01v8_lvt w=26 l=0.5 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16 $ 13 times xcm_ref; drain to VSS keeps it saturated at ff_hot
xcm_ref CMFB VCM CM_TAIL CM_TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 uA at balance
xcm_diode CMFB CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror input, 1/20 of a pull device
xpull_p OUT_P CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 70 uA at balance, 650 uA or more with the pair fully steered
xpull_n OUT_N CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as xpull_p

* POWER-DOWN
* Each gate goes to its off rail by its own switch, so no mirror or pull device conducts while X
* and OUT are held at VSS, and wake-up always starts from the same state.
xoff_bias IBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS mirror gates to VDD
xoff_ng NG EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load gates to VSS
xoff_cmfb CMFB EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull gates to VSS
xoff_n1_p N1_P EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ main gates to VSS
xoff_n1_n N1_N EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xoff_n1_p

.ends quetia_tia_ota
