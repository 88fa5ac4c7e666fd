* The OTA and the network are separate subcircuits so that tia_loop can open the loop between
* them, at the OTA outputs, where every differential and common-mode path passes.
.subckt quetia_tia X_P X_N OUT_P OUT_N VCM IBIAS EN EN_B VDD VSS
xota A_P A_N OUT_P OUT_N SENSE VCM IBIAS EN EN_B VDD VSS quetia_tia_ota
xnetwork X_P X_N A_P A_N OUT_P OUT_N SENSE EN_B VSS quetia_tia_network
.ends quetia_tia
