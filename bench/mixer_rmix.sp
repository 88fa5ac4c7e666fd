Quetia mixer resistance with the LNTA in place

vdd vdd 0 {vdd}
.include bench/lo.inc
.include bench/mixer_source.inc

.control
echo "lnta_ma = $&lnta_ma"
echo "vb_lnta_v = $&vb_lnta_v"
echo "vcm_v = $&vcm_v"
echo "lnta_out_v = $&lnta_out_v"
.endc
.end
