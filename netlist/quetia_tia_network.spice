.subckt quetia_tia_network X_P X_N A_P A_N OUT_P OUT_N SENSE EN_B VSS

* RAUCH NETWORK
* Values from python -m quetia.rauch with its defaults, which takes R_MIX and g_iq from mixer_rmix
* and the amplifier from ota_open at all five corners (R_MIX 532 ohm at tt, 722 at ss_hot, 410 at
* ff_cold). The bandwidth binds at ss_cold and ss_hot, the peaking at ff_cold.
xr_in_p X_P A_P VSS sky130_fd_pr__res_high_po w=2.85 l=7.52 $ R_IN 1.0 kohm; more would save C_F but adds its noise at the amplifier input
xr_in_n X_N A_N VSS sky130_fd_pr__res_high_po w=2.85 l=7.52 $ as xr_in_p
xr_f_p X_P OUT_N VSS sky130_fd_pr__res_high_po w=2.85 l=9.28 $ R_F 1.2 kohm, noise gain 3.3 with R_MIX 532 ohm
xr_f_n X_N OUT_P VSS sky130_fd_pr__res_high_po w=2.85 l=9.28 $ as xr_f_p
xc_f_p A_P OUT_N sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 m=3 $ C_F 4.26 pF
xc_f_n A_N OUT_P sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 m=3 $ as xc_f_p
xc_in X_P X_N sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=10 $ 17.0 pF across, 34.0 pF to each side for the differential signal
xc_in_p X_P VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF, the common mode's share of C_IN
xc_in_n X_N VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ as xc_in_p

* OUTPUT CM SENSE
xr_sense_p OUT_P SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kohm, over 30 times R_F, so it barely loads OUT
xr_sense_n OUT_N SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=39.2 $ as xr_sense_p

* POWER-DOWN CLAMPS
xclamp_x_p X_P EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, to keep X's load and leakage low
xclamp_x_n X_N EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xclamp_x_p
xclamp_out_p OUT_P EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds OUT against the PMOS sources' leakage
xclamp_out_n OUT_N EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xclamp_out_p

.ends quetia_tia_network
