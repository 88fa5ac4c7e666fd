* 10 uA reference from a pfet_01v8 mirror on VDD
* The mirror's input branch has its own supply, so the main supply's current counts only what the IP draws through IREF.
vdd_reference vdd_reference 0 {vdd}
ireference reference_gate 0 10u
xreference_in reference_gate reference_gate vdd_reference vdd_reference sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xreference_out iref reference_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
