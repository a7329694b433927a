rhosa_bootswitch boosted gate-source voltage at three input levels

* SUPPLY
vdd vdd 0 {vdd}

* TRACKING
* Three tracking phases of 250 ns, with the input stepped while trk is low.
vtrk trk_drive 0 pwl(0 0 100n 0 100.5n {vdd} 350n {vdd} 350.5n 0
+ 450n 0 450.5n {vdd} 700n {vdd} 700.5n 0
+ 800n 0 800.5n {vdd} 1050n {vdd} 1050.5n 0)
xtrk trk_drive 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
vsource source 0 pwl(0 0.5 380n 0.5 390n 0.9 730n 0.9 740n 1.3)
rsource source in 100
xdut in bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd trk off vdd 0 rhosa_bootswitch

* DAC LOAD
* Each bit sees its share of the array, 2^k units of 2 x 2 um, returned to
* vcm as the top plates are while tracking.
vcm vcm 0 0.9
xload9 vcm bp9 sky130_fd_pr__cap_mim_m3_1 w=32 l=64
xload8 vcm bp8 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xload7 vcm bp7 sky130_fd_pr__cap_mim_m3_1 w=16 l=32
xload6 vcm bp6 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xload5 vcm bp5 sky130_fd_pr__cap_mim_m3_1 w=8 l=16
xload4 vcm bp4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xload3 vcm bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=8
xload2 vcm bp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xload1 vcm bp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=4
xload0 vcm bp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xloadd vcm bpd sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
tran 0.1n 1100n
* Read 10 ns before each phase ends, after the gate's droop while tracking
meas tran gate_low find v(xdut.gate) at=340n
meas tran in_low find v(in) at=340n
meas tran gate_mid find v(xdut.gate) at=690n
meas tran in_mid find v(in) at=690n
meas tran gate_high find v(xdut.gate) at=1040n
meas tran in_high find v(in) at=1040n
meas tran supply find v(vdd) at=1040n
let vgs_low_ratio = (gate_low - in_low) / supply
let vgs_mid_ratio = (gate_mid - in_mid) / supply
let vgs_high_ratio = (gate_high - in_high) / supply
let vgs_ratio = vgs_low_ratio
if vgs_mid_ratio < vgs_ratio
  let vgs_ratio = vgs_mid_ratio
end
if vgs_high_ratio < vgs_ratio
  let vgs_ratio = vgs_high_ratio
end
print vgs_low_ratio vgs_mid_ratio vgs_high_ratio vgs_ratio
.endc
.end
