rhosa_cmswitch on-resistance of each side near 0.9 V, and charge injection

* SUPPLY
vdd vdd 0 {vdd}

* ON-RESISTANCE
* Both top plates sit 5 mV above 0.9 V and vcm 5 mV below it.
xtrk vdd 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
vcm vcm 0 0.895
vtop_p top_p 0 0.905
vtop_n top_n 0 0.905
xdut top_p top_n vcm trk vdd 0 rhosa_cmswitch

* CHARGE INJECTION
* A second copy opens at 20 ns onto MIM loads of the DAC's area (1024 units
* of 2 x 2 um), and the plates are read 40 ns later.
vopen open 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xhold open 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
vcm_hold vcm_hold 0 0.9
xinj plate_p plate_n vcm_hold hold vdd 0 rhosa_cmswitch
xload_p plate_p 0 sky130_fd_pr__cap_mim_m3_1 w=64 l=64
xload_n plate_n 0 sky130_fd_pr__cap_mim_m3_1 w=64 l=64

.control
op
let ron_p_ohm = 0.01 / (-vtop_p#branch)
let ron_n_ohm = 0.01 / (-vtop_n#branch)
let ron_ohm = ron_p_ohm
if ron_n_ohm > ron_p_ohm
  let ron_ohm = ron_n_ohm
end
print ron_p_ohm ron_n_ohm ron_ohm

tran 0.05n 60n
let last = length(time) - 1
let inj_p_mv = 1000 * (v(plate_p)[last] - 0.9)
let inj_n_mv = 1000 * (v(plate_n)[last] - 0.9)
let inj_diff_uv = 1000 * (inj_p_mv - inj_n_mv)
print inj_p_mv inj_n_mv inj_diff_uv
.endc
.end
