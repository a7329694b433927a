rhosa_cmswitch on-resistance of one side near 0.9 V

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
xtrk vdd 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2

* TERMINALS
* Each end sits 5 mV from 0.9 V, and top_n is held at vcm.
vcm vcm 0 0.895
vtop_p top_p 0 0.905
vtop_n top_n 0 0.895
xdut top_p top_n vcm trk vdd 0 rhosa_cmswitch

.control
op
let ron_ohm = 0.01 / (-vtop_p#branch)
print ron_ohm
.endc
.end
