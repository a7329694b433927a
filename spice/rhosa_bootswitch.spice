* RHOSA bootstrapped input switch, one side

.subckt rhosa_bootswitch in bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd trk off vdd vss

* BIT SWITCHES
* Width follows the bit weight at 16 um for the full array, so the upper bits
* share one time constant; the lower bits stop at the minimum width.
xsw9 bp9 gate in vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
xsw8 bp8 gate in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xsw7 bp7 gate in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xsw6 bp6 gate in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsw5 bp5 gate in vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xsw4 bp4 gate in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsw3 bp3 gate in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsw2 bp2 gate in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsw1 bp1 gate in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsw0 bp0 gate in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xswd bpd gate in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* BOOST CAPACITOR
* 0.4 pF, so the boost stays above 0.85 VDD at ff_hot with the extracted gate wiring.
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Top plate recharged to vdd while the gate is low; its well rides on the top plate.
xct top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15
* Top plate to gate, on while its own gate (pass) follows the input
xpass_top gate pass top top sky130_fd_pr__pfet_01v8 w=2 l=0.15
xpass_follow pass gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 $ long, so xpass_up wins at turn-off
* Held high by a narrow device so it turns the top switch off in hold
xpass_up pass lift vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* First step: pass pulled low before the boost, so the gate rises to vdd
xpass_down pass first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 $ slow, so the gate charges gently and the bottom plate stays put
xpass_load vss pass vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ damps the kick from lift when trk rises

* Bottom plate to the input in the second step, to ground otherwise. The
* input PMOS is narrow, so the plate rises no faster than pass can follow;
* the NMOS is wide enough that the plate keeps up with an input edge at ss.
xbot_n bottom boost in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbot_p bottom boost_b in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xbot_gnd bottom boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 $ gentle, so the gate keeps up with the top plate at turn-off, yet holds the plate when the gate pull-down drags the top plate
xbot_first bottom first vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 $ holds the plate while the gate charges from the top plate

* GATE PULL-DOWN
* The cascode keeps the lower device below vdd while the gate is boosted. Its
* lower node is held at vdd through the boost, so the cascode sees the gate
* less vdd, never more than the input.
xcasc gate vdd mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2
xmid_up mid boost_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ off in the first step, so the gate charges from the top plate alone
xdown mid drop down_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ short, so its channel charge cannot pull the gate below ground
xdown_r down_s vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 $ gentle, so pass rises before the gate drags the top plate down

* TURN-ON DELAY
* Two minimum-length inverters, each starved through a long device whose gate
* sits on a rail, into MOS capacitors, hold the boost back by 9 to 12 ns at ff,
* several plate time constants. The switching devices are short so that their
* channel charge cannot kick the slow nodes past the rails, and each slow node
* carries an NMOS and a PMOS capacitor, so it is loaded at both rails. The first
* stage falls fast, so the gate falls within a few gate delays of trk; the
* second falls slowly, holding the gate pull-down until the bottom plate is low.
* Each fast node that drives only small gates is loaded at both rails, so
* the Miller kick of its driver's input edge stays within the rails.
xtrkn vss trk vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xtrkp vdd trk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
xtrkbn vss trk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
xtrkbp vdd trk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xd1p trk_b trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xd1n trk_b trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd2s up1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 $ starving resistor
xd2u vss up1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ holds the source node at vdd against the gate's kick
xd2p slow1 trk_b up1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xd2n slow1 trk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd2c vss slow1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 $ delay capacitor, inverted while slow1 is high
xd2k vdd slow1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 $ inverted while slow1 is low
xd3p slow1_b slow1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xd3n slow1_b slow1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd4s up2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 $ starving resistor
xd4u vss up2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ holds the source node at vdd against the gate's kick
xd4p slow2 slow1_b up2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xd4n slow2 slow1_b down2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd4t down2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 $ starving resistor
xd4c vss slow2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 $ delay capacitor, inverted while slow2 is high
xd4k vdd slow2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 $ inverted while slow2 is low
xd5p late_b slow2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xd5n late_b slow2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd6p late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xd6n late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* PHASE DECODE
* first = trk and not late: gate to vdd
xf1 first_a trk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xf2 first late first_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xfirstc vss first_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 $ keeps the stack node from being kicked above vdd while both PMOS are off
xfirstk vdd first vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 $ inverted while first is low, against the kick from trk_b
xf3 first trk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xf4 first late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* boost = trk and late: bottom plate to the input
xb1 boost_a trk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xb2 boost late_b boost_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xboostc vss boost_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ keeps the stack node from being kicked above vdd while both PMOS are off
xb3 boost trk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb4 boost late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb5p boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xb5n boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* drop = neither trk nor late: gate to ground once the boost has left it
xg1 drop_a trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xg2 drop late drop_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xdropc vss drop_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 $ keeps the stack node from being kicked above vdd while both PMOS are off
xg3 drop trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xg4 drop late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xg5p lift drop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xg5n lift drop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xliftn vss lift vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
xliftp vdd lift vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5

* GATE-LOW FLAG
* off is taken from the cascode's lower node, which falls only while the
* pull-down conducts. The first inverter's threshold is set low with a
* starved PMOS, so off rises only once the gate is nearly at ground.
xo1s low_s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 $ starving resistor
xo1p low mid low_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ short, so its channel charge cannot kick low above vdd
xo1n low mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xo1c vss low vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 $ load against the kick from mid when the gate boosts
xo2p low_b low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xo2n low_b low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xo3p off low_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xo3n off low_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
