* RHOSA top-plate common-mode switch, both sides

.subckt rhosa_cmswitch top_p top_n vcm trk vdd vss

* PMOS GATE
xinv_n trk_b trk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xinv_p trk_b trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15

* SWITCHES
* The NMOS alone gives 0.9 kohm at ss_cold, the corner where the PMOS helps
* least. The PMOS has about the NMOS gate area, so that its channel charge
* opposes the NMOS charge on the top plates.
xn_p top_p trk vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2
xp_p top_p trk_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=2
xn_n top_n trk vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2
xp_n top_n trk_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=2
.ends
