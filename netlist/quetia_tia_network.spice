.subckt quetia_tia_network X_P X_N A_P A_N OUT_P OUT_N SENSE EN_B VSS

* RAUCH NETWORK
* Values from python -m quetia.rauch with its defaults, which takes R_MIX and g_iq from mixer_rmix
* and the amplifier from ota_open at the five corners and the ten crossings of
* crossed/quetia_crossed.toml. The bandwidth binds with ff transistors against high passives at
* -40 C (R_MIX 406 ohm), the peaking with ss transistors against low passives at 85 C.
* R_IN and R_F are unit strips of res_high_po, each its own instance as drawn, because every strip
* carries its own 143 ohm of heads. One unit size keeps R_F/R_IN at 2 over every corner.
xr_in_p_1 X_P A_P VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ R_IN 600 ohm, one strip; its noise sits in series with the OTA input
xr_in_n_1 X_N A_N VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ as xr_in_p_1
xr_f_p_1 X_P R_F_P_1 VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ R_F 1.2 kohm in two strips, noise gain 3.3 with R_MIX 532 ohm
xr_f_p_2 R_F_P_1 OUT_N VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ as xr_f_p_1
xr_f_n_1 X_N R_F_N_1 VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ as xr_f_p_1
xr_f_n_2 R_F_N_1 OUT_P VSS sky130_fd_pr__res_high_po w=2.85 l=4.01 $ as xr_f_p_1
xc_f_p A_P OUT_N sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=3 $ C_F 4.42 pF, R_IN C_F 2.65 ns
xc_f_n A_N OUT_P sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=3 $ as xc_f_p
* C_IN is one unit size across X_P and X_N and from each X to VSS.
xc_in X_P X_N sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7 m=15 $ 14.3 pF across, 28.6 pF to each side for the differential signal
xc_in_p X_P VSS sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7 $ 0.95 pF, the common mode's share of C_IN
xc_in_n X_N VSS sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7 $ as xc_in_p

* OUTPUT CM SENSE
xr_sense_p OUT_P SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kohm, over 30 times R_F, so it barely loads OUT
xr_sense_n OUT_N SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=39.2 $ as xr_sense_p

* POWER-DOWN CLAMPS
xclamp_x_p X_P EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, to keep X's load and leakage low
xclamp_x_n X_N EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xclamp_x_p
xclamp_out_p OUT_P EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds OUT against the PMOS sources' leakage
xclamp_out_n OUT_N EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xclamp_out_p

.ends quetia_tia_network
