* The cells of bench model
* quetia_tia_ota, extracted by the project
.subckt quetia_tia_ota A_P A_N OUT_P OUT_N SENSE VCM IBIAS EN EN_B VDD VSS
.ends
* quetia_lnta
.subckt quetia_lnta RFIN LNTA_OUT VB_LNTA VDD VSS
.ends
