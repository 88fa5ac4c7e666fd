* The cells of bench rx_noise
* quetia_lnta
.subckt quetia_lnta RFIN LNTA_OUT VB_LNTA VDD VSS
.ends
