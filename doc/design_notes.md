# Design notes

## Departures from the architecture

- **Gate-low flag on the bootswitch.** rhosa_bootswitch has one port more than the architecture lists, `off`, which is high once the boosted gate has been pulled to ground. In rhosa_analog the drivers of both arrays are enabled by `dac_en` and both flags together (`sky130_fd_sc_hd__and3_2`), so a reset asserted during boosted tracking cannot start the drivers while a gate is still near 3 V. The flag is taken from the cascode's lower node through a low-threshold inverter, so it rises only when the gate is nearly at ground.
- **Input switches gated by dac_en.** Each side's `trk` is `trk_in` and not `dac_en` (`sky130_fd_sc_hd__and2b_1`). dac_en falls on the same clock edge that raises trk_in, and the gate keeps the switches open until the drivers are released.
- **trk_cm high in reset and after bit 0.** Reset drives code 0 with dac_en high, as the architecture has it, but it also holds trk_cm high, so the top plates sit at vcm and never float while the arrays are driven. After bit 0 is taken at the falling edge of c15, trk_cm rises again half a cycle before trk_in, and the plates keep the last trial code until dac_en falls at c0. The plates were parked on VREFP in that half cycle until the park was dropped (below, "The park dropped").
- **Reset synchroniser.** rst_n asserts asynchronously and is released through two flops on the rising clock edge, so a c15 falling edge always comes before the first c0.
- **Two output vectors for d_cosim.** The wrapper rhosa_sar_cosim has one input vector and two output vectors, `result` (valid and data) and `drive` (the controls of the analog core). The glue code that `ngspice vlnggen` compiles reads each output bit with a 32-bit shift, so in a test vector of 35 bits, bits 32 to 34 came out as copies of bits 0 to 2. The Makefile checks the port list of the built library against the one benches/logic.inc expects.
- **Buffers.** Every logic output that reaches an analog block passes a `sky130_fd_sc_hd__buf_2` (or the and2b/and3 gates above) inside rhosa_analog.

## Failures met and their fixes

**Source-follower stall before the boost.** With its gate at VDD, a bit switch whose plate sits at 0.5 V below a 1.3 V input is a source follower. In a single-block run at ff_hot the MSB plate rose only from 0.5 V to 0.87 V in the 15 ns before the boost, so the boost would have put about 2.1 V across gate and plate. Lengthening the delay trades directly against tracking time. Parking every plate on VREFP before tracking removed the case: a plate then only has to fall towards the input, and an NMOS with its gate at VDD pulls a plate down at full drive. The rebuilt delay cell below gives the follower 9 to 12 ns, and the park was later dropped (below, "The park dropped").

**Turn-off overstress from a fast bottom plate.** In the first stress run at tt (2.06 V) the boost capacitor's bottom plate was grounded within 0.3 ns at turn-off. The top plate followed at once, but the gate, which is discharged into the top plate through the pass PMOS, lagged by 0.4 V, and the pass node followed the bottom plate. The gate-drain voltage of the pass PMOS reached 2.06 V. The bottom plate is now discharged by a weak device (0.42/0.5 um), so the gate keeps up with the top plate.

**Bottom plate pulled below ground.** With only the weak device holding it, the bottom plate was pulled to -0.47 V at ff_hot when the gate charged from the top plate in the first step, and to -0.1 V at turn-off when the cascode pulled the gate and top plate down. Both put more than 1.98 V across the bottom-plate PMOS. A strong hold device (4 um) now grounds the bottom plate during the first step only, the pass NMOS is long (0.5 um) so that pass rises before the top plate is pulled down, and the gate pull-down is gentler (0.42/0.3 um). The stress at ff_hot fell from 2.36 V to 1.98 V.

**Kicks above the rail.** The `lift` edge at turn-on kicked the pass node 0.1 V above VDD while the gate sat slightly below ground (2.01 V at ff_hot), and the cascode's lower node kicked the flag inverter's output above VDD when the gate boosted. Small MOS capacitors on both nodes damp the kicks.

**Device stress at ff_cold, three recorded attempts.** In the first whole sign-off run (schematic) the stress bench read 2.052 V at ff_cold against the specification's 1.98 V. Attempt 1: the stack nodes between the two series PMOS of the phase decode (first_a, boost_a, drop_a) floated while both devices were off and were kicked above vdd; a 1 x 1 um NMOS capacitor on each brought the figure to 2.005 V (`signoff sim signoff/rhosa.toml stress --corner ff_cold`). The worst device was then the second delay stage: when slow1_b falls, the channel charge of the long devices xd4n and xd4p kicks slow2 to -0.12 V while it sits at ground, where its NMOS delay capacitor is not inverted. Attempt 2: a 1 x 1 um PMOS capacitor on slow2, inverted while slow2 is low, gave 1.985 V at ff_cold and 1.961 V at ff_hot (slow2 still reaches -0.095 V). Attempt 3: the NMOS delay capacitor replaced by a 3 x 3 um PMOS one gave 1.983 V, but the node then has little capacitance when high: the rising slow1_b edge kicked slow2 to 1.98 V and it fell within a nanosecond, so `late` no longer held the gate pull-down back at turn-off. The design keeps attempt 2; the whole sign-off run of 2026-12-24 read 1.985 V at ff_cold, 1.961 V at ff_hot and at most 1.889 V at the other corners. The stress bench also prints the same worst over the window of each case (power-up, previous code, input edge, reset assertion), which the project's own rows judge; at ff_cold each window read between 1.982 V and 1.985 V (`signoff sim signoff/rhosa.toml stress --corner ff_cold`), and in a direct ngspice run of that deck with the delay node's two pairs printed beside the window maximum, the largest voltage in every window was across the PMOS between slow2 and vdda. The row and the three own stress rows stay on the pending list with their figures; a capacitor on slow2 that is inverted at both rails (NMOS and PMOS of equal size, with shorter delay devices to keep the delay) is the next step, to be taken with the tuning across corners. The delay cell was rebuilt instead, as below.

**Device stress, the delay cell rebuilt.** The capacitor attempts above could not stop the kick, because its source was the channel charge of the long switching devices themselves. The delay cell was rebuilt, and its attempts are counted afresh. Every figure below is from the schematic, in `signoff sim signoff/rhosa.toml stress` runs at the corner named.

- Attempt 1 made each delay stage a minimum-length inverter, starved through a separate long device whose gate sits on a rail, with an NMOS and a PMOS capacitor on each slow node. slow1 and slow2 then stayed within 8 mV of the rails, and ff_cold read 1.962 V. The worst device became the pass PMOS at the first tracking edge. The `lift` edge kicked pass 50 mV above vdda while the channel charge of the gate pull-down (0.42/0.3 um) held the gate 22 mV below ground.
- Attempt 2 split the pull-down the same way, as a short switch over a long starving device with its gate on vdd. It also doubled the pass node's MOS capacitor, put NMOS capacitors on the starved inverters' source nodes (kicked 65 mV above vdda) and a PMOS capacitor on `first`, and doubled the capacitors on first_a and on the flag node. ff_cold read 1.940 V. The worst device was then the flag inverter, whose long PMOS (0.42/1 um) kicked `low` 52 mV above vdda when the gate boosted.
- Attempt 3 split that PMOS into a short device over a long starving one. ff_cold read 1.939 V, but ff_hot read 1.975 V. There, at the boost edge, the heavier pass node lagged the bottom plate by 0.26 V, and the pass PMOS saw 1.975 V. Narrower bottom-plate input devices (xbot_n 0.5 um, xbot_p 1 um) slow the bottom plate's rise to what pass can follow. The two rejected sizes were run as variants of the stress deck at both fast corners (1.956 V at ff_hot with the pass capacitor at its old size). The design keeps attempt 3 with the narrow devices: 1.939 V at ff_cold, 1.937 V at ff_hot, 1.855 V at tt, 1.837 V at ss_cold and 1.764 V at ss_hot. The turn-on delay from trk to late is 9.2 to 9.5 ns at ff_cold and 12.1 to 12.5 ns at ff_hot, and the boost is at least 0.90 VDD at every corner.

**Device stress at the tighter tolerance.** The stress bench ran at ngspice's default reltol of 1e-3 until the kicks above were chased. A copy of the ff_cold deck at reltol 1e-4 read 2.000 V on the same design, and at 1e-5 it read 2.006 V. The worst node was trk at the bootswitch input, the output of the kit's and2b_1, which the Miller kick of its own input edge drove 110 mV above vdda, because it drives only small gates. trk_b and lift did the same by 50 to 80 mV. The default tolerance had smoothed these edges over, so the stress bench now runs at reltol 1e-4, and the attempts below were made at that tolerance.

- Attempt 4 loaded trk, trk_b and lift with an NMOS and a PMOS capacitor each, so each is loaded at both rails. ff_cold read 1.974 V and ff_hot 1.966 V. The worst device at ff_cold was then the bottom-plate PMOS. At turn-off the gate pull-down dragged the boost capacitor's top plate down by 90 mV before the heavy pass node had risen, and the weak bottom-plate hold (0.42/0.5 um) let the bottom plate follow to 87 mV below ground.
- Attempt 5 put the pass node's capacitor back to 1 x 1 um, so pass rises in time, and shortened the bottom-plate hold to 0.42/0.3 um. Two other sizes were run as variants of the ff_cold and ff_hot decks: the hold at 0.15 um read 1.974 V at ff_cold (xpass_follow), and the old pass capacitor alone 1.970 V. The design keeps attempt 5: 1.959 V at ff_cold, 1.951 V at ff_hot, 1.863 V at tt, 1.830 V at ss_cold and 1.778 V at ss_hot, and tracking stays under 0.004 LSB at every corner (`signoff sim signoff/rhosa.toml stress track`, schematic bootswitch, extracted cmswitch).

Drawn and extracted, with the boost capacitor grown to 14 x 14 um for the boost ratio (below), attempt 5 read 1.979 V at ff_cold, 1 mV inside the limit. The gate pull-down again dragged the top plate before pass had risen, now with the extracted plate's wiring in the way. Attempt 6 lengthened the pull-down's starving device from 0.3 to 0.5 um, which was tried beside thinner lift capacitors (1.961 V) on copies of the extracted ff_cold deck and read 1.963 V there and 1.941 V at ff_hot. In the sign-off run of the extracted design (commit 3da7387, with the bottom-plate NMOS widened for the crossings below) it reads 1.963 V at ff_cold, 1.941 V at ff_hot, 1.866 V at tt, 1.862 V at ss_cold and 1.782 V at ss_hot. The row is met with 17 mV of margin, but the aim of 1.95 V is missed by 13 mV at ff_cold. The gate itself still dips about 50 mV below ground when the drivers move the plates at c5, through the bit switches' gate-drain capacitance, and the pass PMOS sees that dip against pass at vdda.

**Boost ratio of the drawn bootswitch.** The first extraction read a boost of 0.848 VDD at ff_hot against the 0.85 VDD of the timing budget, with 0.872 VDD on the schematic. The wiring of the gate net had already been cut from 12 fF to 4.65 fF by joining the eleven bit switches under one poly bar with no contacts of their own, and each further trim was worth under 0.001 VDD. The boost capacitor went from 13 x 13 um to 14 x 14 um, and the extracted ratio is now 0.865 VDD at ff_hot and 0.878 to 0.904 VDD at the other corners. On the schematic, whose estimated junction areas were dropped at the same time, the stress at ff_cold went from 1.959 V to 1.967 V.


**Cascode overstress with a pin at a rail.** With an input pin at vdda (1.89 V at ff) the boosted gate reaches 3.5 V. The gate pull-down's cascode (xcasc), whose lower node rested a threshold below vdd, then saw 2.200 V from drain to source at ff_cold (gate 3.505 V, lower node 1.305 V), in the rails window of the over_range bench (`signoff sim signoff/rhosa.toml over_range --corner ff_cold`, extracted switches). A PMOS (xmid_up, 0.42/0.15 um) now holds the lower node at vdd while boost is high, so the cascode sees the gate less vdd, which is the input less the boost's shortfall from vdd, and never more than the input. It reads 1.633 V at ff_cold and 1.624 V at ff_hot. The PMOS is gated by boost_b rather than by drop. Held on in the first step as well, it charged the gate from vdd beside the top plate, which raised the boost from 0.864 to 0.904 VDD at ff_hot and put 1.987 V across the pass PMOS at the boost edge with the pins at 0.4 and 1.4 V. Gated by boost_b it leaves the boost at 0.864 VDD. After the mend, on the extracted switches, the stress bench reads 1.948 V at ff_cold (1.963 V before) and 1.859 V at tt, tracking 0.0033 LSB at both, thd -110.5 dBc at tt, and the convert bench's logic-driven stress 1.964 V at ff_cold and 1.950 V at ff_hot (`signoff sim signoff/rhosa.toml stress track thd convert` at those corners).

**Pins at the rails, still over the limit.** With the cascode mended, the over_range bench reads 1.941 V at ff_cold and 1.942 V at ff_hot with the pins at 0.4 and 1.4 V, but 2.151 V and 2.144 V with the pins at the rails. The worst devices are outside the bootswitch:

- The common-mode switch, at c5 of a code-512 conversion. With a pin at a rail the first trial leaves a top plate at 1.80 V or -0.09 V, and on the way there it overshoots to 2.149 V or -0.24 V, against gates at 0 V and vdda (2.151 V on xn_n, 2.129 V on xp_n, 2.103 V on xp_p at ff_cold). The plates of the lower bits move before the MSB's plate, which the top plate first pushes the wrong way (from -0.07 V to 1.24 V on its way to 0.5 V). A rerun of the ff_cold deck with a 0.05 ns maximum step read the same 2.151 V. Settled, the PMOS already sees 1.98 V (-0.088 V against vdda), and 1.996 V at ff_hot when trk_b is kicked 19 mV above vdda at c15.
- The DAC's PMOS drivers, whose gates sit at vdda while their plates, sampled at 0 V, are kicked to -0.12 V at c5 (2.008 V at ff_cold, 1.989 V at ff_hot).
- xct and the pass PMOS at ff_hot (1.986 V), when a pin falls from vdda to 0 V in 1 ns during hold and pulls the idle gate 96 mV below ground.

The whole converter shows the first case too. A copy of the convert deck at tt converting the pins at the rails and at 0.4 and 1.4 V gave codes 1023 and 0 each way and 2.170 V on the same NMOS of the common-mode switch. Meeting the rails case needs the DAC drivers to switch in step at c5 and a common-mode switch that stands a top plate 0.1 V beyond the rails, neither of which is part of this mend. The first is taken up below.

**DAC drivers in step at c5.** The over_range bench now converts each polarity once, with the trials of the logic's search (512, 768, 896 and on to 1023, or 512, 256 and on to 1), so the first trial's -0.09 V top plate lasts one cycle and no longer meets the trk_b kick at c15. The record is 6.5 us instead of 10.5 us. On the DAC as it stood, the bench read 2.152 V at ff_cold and 2.144 V at ff_hot. Reruns of the ff_cold deck showed why. The NOR outputs crossed mid-supply 0.13 to 0.16 ns after the NAND outputs, 0.09 ns of it in en_b, so on the N side the MSB's plate floated while bits 0 to 8 rose, followed the top plate from -0.07 V to 1.05 V, and top_n reached 2.15 V. Once every driver was on, each top plate approached its settled value from the side of the faster plates, and at ff_cold the down plates were about twice as fast as the up plates, so the -0.088 V level was approached from -0.21 to -0.24 V. Only 2 mV separate that level from the limit (1.89 V less -0.088 V), while the 1.80 V level has 0.18 V of room. So a top plate must reach -0.088 V from above. The attempts below were run as variants of the ff_cold and ff_hot decks with the DAC subcircuit replaced, and the kept one through `signoff sim`.

- Attempt 1 widened the enable inverter from 0.42/0.84 to 1.68/3.36 um and doubled every NOR pull-up stack. The down gates then crossed 0.05 ns after the up gates and the overshoot was gone (top_n at most 1.81 V), but the slow up plates pulled the -0.088 V plates to -0.26 V, 2.148 V on xp_n at ff_cold.
- Attempt 2 added half-width down drivers on bits 9 to 6. The first trial then reached -0.088 V from above at ff_cold, but in the conversion towards code 0 the second trial lifted top_p to 2.035 V, because bit 8's up driver turned on 0.2 ns before bit 9's turned off (a rising data edge acts about 0.12 ns before a falling one). With bit 8's NAND stack at 0.42 um this went away, and the bench read 1.997 V at ff_cold and 2.006 V at ff_hot, where the weaker hot NMOS let top_n approach 1.79 V from 2.006 V. Down drivers at two thirds read 2.020 and 1.992 V. The halved drivers doubled bit 9's time constant in the cdac bench at ss_hot (3.76 against 1.83 ns) and left 0.54 LSB at its reading instant, so this was not kept.
- Attempt 3 kept the down drivers and doubled the up drivers of bits 9 to 3 instead (60 um for bit 9), with bit 9's NAND pull-up at 12 um and bit 8's NAND stack at 0.6 um. With bit 8's stack at 0.84 um, bit 9's pull-up at 6 um read 2.066 V and at 18 um 2.096 V, both on the second trial, and with bit 8's stack at 0.42 um the bench read 2.069 V, with bit 8's up driver now late on the first trial. The kept sizes read 1.996 V at ff_cold and 1.986 V at ff_hot (`signoff sim signoff/rhosa.toml over_range`), with the pins at 0.4 and 1.4 V still at 1.942 V. In the cdac bench bit 9's time constant is 1.78 ns at ss_hot and 1.32 ns at ss_cold (1.83 and 2.63 ns before), with a residue of 0.0026 LSB. The convert bench still gives the eight codes exactly, with a residue of 0.0010 LSB at tt and 0.0005 LSB at ff_cold and a logic-driven stress of 1.859 V and 1.948 V (1.859 V and 1.964 V before). The weights are those of the capacitors alone, because the weight bench drives every bottom plate from a source, and dac_dnl and dac_inl read 0.118 and 0.072 LSB at tt over eight samples, as before. The stress bench lost margin, though: 1.963 V at ff_cold and 1.966 V at ff_hot against 1.949 V and 1.941 V on the DAC before, on xct in the previous-code window. The P plates now fall 0.6 V in 0.2 ns at c5, and the bit switches' gate-drain capacitance pulls the idle boosted gate to -0.073 V. With the NOR stacks left at their old sizes the stress bench read 1.950 V, and with the up drivers left at theirs 1.955 V, but the first of these read 2.030 V and 2.001 V on the rails, so attempt 3 was kept whole.

What is left after attempt 3, at ff_cold, is xp_n of the common-mode switch at 1.996 V. At c6 of the conversion towards code 0, bit 9 on the N side turns its down driver off and its up driver on, and both gates pull its plate down through their gate-drain capacitance before the up driver conducts, so top_n dips 18 mV below -0.088 V. The same effect on bit 8 gives 1.983 V on xp_p at c6 of the conversion towards 1023, and the DAC's up drivers see 1.98 V at c5, with their gates kicked above vdda by en and their plates left at -0.065 V by the bootswitch's turn-off. At ff_hot the worst device is xct in the bootswitch (1.986 V, a pin falling from vdda to 0 V during hold), and the top plates stay within 1.982 V. The DAC cannot give back more than the 2 mV between the settled first trial and the limit. Meeting the row needs a common-mode switch that stands a top plate about 0.1 V beyond either rail, and a bootswitch whose idle gate stays at ground when a pin falls from vdda.

**Waveform reruns need signoff's start-up file.** A copy of the ff_hot stress deck rerun with plain ngspice read 1.937 V where the sign-off run had read 1.975 V. The difference was the start-up file that signoff writes beside its runs (one thread, `ngbehavior=hsa` and others). With `SPICE_USERINIT_DIR` pointing at that file, the rerun gave 1.975 V again and showed the pass lag above. Every rerun now uses it.

**The park is no longer load-bearing.** The logic-driven stress row on the convert bench read the same with the park deleted from the logic (planted fault no_park) as without: 1.989 V with and without it at ff_cold, both before attempt 4, and 1.963 V at ff_hot with it deleted before attempt 4, against 1.963 V without the fault after attempt 4. The worst device there was the lift node's inverter, not a bit switch. With the park deleted from the stress bench's own stimulus, the previous-code window read 1.974 V at ff_cold and 1.963 V at ff_hot, again the same as with it. In a waveform rerun of the faulted convert deck at ff_cold, the P plates left at 0.5 V under a 1.29 V input were pulled within 0.1 V of the input in the first step, before the boost, and the largest gate-to-plate voltage was 1.70 V. In the stress reruns at ff_cold the first step took the gate to VDD within about 0.5 ns, so the source follower has the whole delay of 9 to 12 ns at ff. The single-block run above was made on an earlier cell and was not repeated. We kept the park then, because it gives every tracking phase the same starting plates, and the planted fault stayed in as a listed miss. Both were reversed when the park's own kick was found (below, "The park dropped").

**Solver tolerance of the front-end figures.** `make convergence` ran thd and track at reltol 1e-3, 1e-4 and 1e-5, at tt and ss_cold, with the bench drivers through 500 ohm and a 20 ns maximum step (schematic bootswitch of attempt 4, extracted cmswitch). thd read -110.2, -111.8 and -110.2 dBc at tt and -80.7, -80.5 and -80.4 dBc at ss_cold. Tracking read 0.0034, 0.0035 and 0.0035 LSB at tt and 0.0017, 0.0022 and 0.0022 LSB at ss_cold. Against the 1e-5 runs, the default tolerance moves thd by 0.04 dB at tt and 0.28 dB at ss_cold, and tracking by at most 0.0005 LSB, so thd and track stay at 1e-3 in CI. The 1e-4 reading at tt lies 1.6 dB below both others, at -112 dBc, which is the record's numerical floor rather than the circuit's distortion. The 1e-5 thd runs took 22 to 24 minutes each with the machine shared, against 9 to 10 for 1e-3.

**Bench drivers and maximum step.** The 24 kit buffers that drove the core's control pins from the benches were replaced by 500 ohm from sources with 1 ns edges, and the front-end benches' maximum step went from 5 ns to 20 ns. One thd run at tt went from 12.9 to 6.0 minutes. At ss_cold, the corner where the distortion is the circuit's, thd read -80.97 dBc with the buffers and -80.26 dBc with the resistors (both at 5 ns), and -80.23 dBc with 20 ns, so the drivers move the figure by 0.7 dB and the step by nothing. The slower edges at the and2b inputs are the likely cause. A 50 ns step saved only a further 15 % and was not taken.

**Junction areas of the synthesised logic.** The kit's cell netlists give their transistors no junction areas, and the kit's model wrapper passes zero by default, so `.option defad` cannot supply them. The gate-netlist converter now writes a copy of each used cell with the project's estimate (ad = as = 0.5 W, pd = ps = 2 W + 1) and instantiates those. In the power bench at tt the logic current rose from 8.41 to 10.57 uA, and the whole figure from 17.1 to 18.4 uA. The kit buffers inside rhosa_analog still carry no areas.

**Near-zero residues in the power bench.** In one power run three low-order decisions met a residue so close to zero that the comparator stayed unresolved for the whole 28 ns evaluation phase, drawing about 43 uA from vdda each time, and the codes differed by a few LSB between two runs of nearly the same circuit. The power bench's analog current therefore moves by up to 2.4 uA a conversion with where its sine's samples fall. This is the metastable case that the comparator decision row covers at 0.2 mV.

**cmswitch layout.** Four NMOS fingers of 4 um read 910 ohm at ss_cold extracted, since the LVT model conducts about 23 % less per um in 4 um fingers than in 8 um ones; two fingers of 8 um read 741 ohm. Bare vias on 0.23 um stripes failed via.5a and m2.5, so every via1 sits on 0.32 um pads of both metals. Batch Magic exits 0 after a script error and writes no GDS, so the make rule checks that the GDS exists. In batch Magic a `box values` for gencell must follow `snap internal`, or it is read in lambda and the device lands at twice the distance.

**Comparator offset and noise.** Over eight mismatch samples the comparator's offset has a sigma of 4.9 to 6.8 mV with a worst sample of 11.9 mV (ff_hot), so the 15 mV limit holds about 2.5 sigma. Its noise estimate is dominated by the input pair's flicker noise below about 50 MHz, so it depends on the 1 kHz lower edge of the band. The cdac settling bench loads its top plate with an inverted NMOS of about 32 fF, more than the comparator's 8.9 fF in reset, so its residue is pessimistic.

**Where the comparator's offset comes from.** We reran the offset bench's decks of the eight tt samples (`signoff sim signoff/rhosa.toml comparator_offset --corner tt --samples 8`, schematic comparator, commit c31a748) with plain ngspice, with the mismatch of one group of devices left on at a time. The kit's device subcircuits divide only their mismatch term by the instance parameter `mult`, so `mult=1e12` mutes a device while it still draws its random value, and every other device keeps the sample's draw. The bench's MIM plates and kit cells were muted with the comparator's devices.

| Group | Devices | Sigma (mV) | Largest (mV) |
|---|---|---|---|
| Input pair | xinp, xinn, 8/0.5 um | 3.25 | 6.19 (sample 3) |
| Regeneration pair | xregp, xregn, 1/0.15 um | 4.00 | -6.82 (sample 1) |
| Loads | xloadp, xloadn, 1/0.15 um | 0.02 | within the search's 39 uV |
| The rest | tail, integration capacitors, reset devices, buffers, SR latch, bench | 0.08 | -0.14 (sample 6) |
| All devices | | 5.77 | -10.14 (sample 7) |

The sigma is over the eight samples, as in the comparator_offset_sigma row. On every sample the four shares add up to the full offset within 40 uV. An operating point of each sample's deck gives the threshold differences behind the shares. The input pair's share equals its own threshold difference, and the regeneration pair's share is 0.118 of its threshold difference on every sample (-57.6 mV gives -6.82 mV on sample 1). The loads' threshold differences of up to 29 mV move nothing, and three times that mismatch on sample 1 still read zero, because the loads conduct only after the regeneration pair has decided. From the kit's threshold mismatch the input pair's difference has a sigma of 2.7 mV and the regeneration pair's 29 mV, or 3.4 mV at the input, so the offset's sigma over many samples is near 4.3 mV, and the eight fixed samples read high. The same split of the ff_hot decks (`signoff sim signoff/rhosa.toml comparator_offset --corner ff_hot --samples 8`) reads 3.23 mV for the input pair, 5.23 mV for the regeneration pair, 0.02 mV for the loads and 0.11 mV for the rest, against 6.84 mV in all. The input pair's share hardly moves between corners, so the regeneration pair's share is what makes the offset differ from corner to corner, and its area is the larger lever on the offset.

The stretch row dc_codes_mismatch (2 LSB on every sample) is missed by 6 to 8 LSB, and sizing alone cannot reach it. Eight samples at 2 LSB (3.1 mV) need a sigma near 1.2 mV, so the input pair's share must fall from 3.25 to about 0.8 mV and the regeneration pair's from 4.0 to about 0.8 mV. By Pelgrom's law that takes about 16 times the input pair's area and 25 times the regeneration pair's, which multiplies the comparator's input capacitance, its kickback into the top plates and its switching charge by similar factors. An offset calibration of the comparator is the mend, and it is left to a later mode, so the row stands on the pending list with its figure.

**Crossing runs.** `make crossings` ran stress, track and convert with both front-end blocks extracted at four corners that the sign-off leaves out: ss at 1.89 V and -40 C with high passives (ss_cold_hv), ff at 1.71 V and 125 C with low passives (ff_hot_lv), ss at 1.71 V and 125 C with low passives (ss_hot_lowrc), and ff at 1.89 V and -40 C with high passives (ff_cold_highrc). The first run, on commit 473982d, found two misses of the specification's 1.98 V. One was mended and the run was repeated on commit 3da7387: Rerun on the drawn core (commit 43cd88f, all four analog blocks extracted), the crossings read at most 1.974 V on the stress bench at ss, 1.89 V, -40 C with high passives and 1.968 V on the convert bench there, every code exact and tracking at most 0.0034 LSB.

| Crossing | stress worst_v (V) | track error (LSB) | convert error (LSB) | convert residue (LSB) | convert stress (V) |
|---|---|---|---|---|---|
| ss_cold_hv | 1.970 (1.992 on 473982d) | 0.0028 | 0 | 0.0025 | 1.973 |
| ff_hot_lv | 1.757 | 0.0035 | 0 | 0.0029 | 1.942 |
| ss_hot_lowrc | 1.765 | 0.0023 | 0 | 0.0045 | 1.951 |
| ff_cold_highrc | 1.964 | 0.0024 | 0 | 0.0055 | 1.987 |

Tracking and the eight codes hold at every crossing.

- At ss_cold_hv the stress bench read 1.992 V on the MSB switch's own gate-source voltage, in the window of full-scale input edges. Slow devices at the high supply give the largest boost, and the bottom-plate input devices, narrowed in attempt 3, let the boost capacitor lag a falling input edge. On a copy of the deck, widening both devices back to 1 and 2 um read 1.970 V, and widening the NMOS alone read the same, while the ff_hot deck with both wide read 1.941 V and the ff_cold deck 1.962 V. The NMOS is now 1 um (the PMOS stays at 1 um), and ss_cold_hv reads 1.970 V.
- At ff_cold_highrc the convert bench still reads 1.987 V, across the N-side DAC driver NMOS of bit 3 between its gate (held at ground) and its plate. A waveform rerun shows the plate of bit 3, parked at VREFP through its minimum-size PMOS driver, kicked to 1.986 V in 0.2 ns at the park in c15: the other plates of that side step from VREFN to VREFP together while the top plate still floats, and the top plate's step couples into the weakly held small plate. With high-capacitance passives the step is largest. Stronger drivers on the small bits, or parking the plates after trk_cm has closed, was the next step. The park was dropped instead (below, "The park dropped").

With the park dropped, `make crossings JOBS=3` on commit 79039df read every crossing at or below the specification's 1.98 V, at most 1.973 V at ss_cold_hv. After the bootswitch's cascode mend and the DAC drivers put in step (below), `make crossings JOBS=8` on commit b90e0f8, whose circuits and benches are those of commit 90ae16d, read (6.3 min on eight cores):

| Crossing | stress worst_v (V) | track error (LSB) | convert error (LSB) | convert residue (LSB) | convert stress (V) |
|---|---|---|---|---|---|
| ss_cold_hv | 1.974 | 0.0022 | 0 | 0.0013 | 1.968 |
| ff_hot_lv | 1.780 | 0.0022 | 0 | 0.0017 | 1.758 |
| ss_hot_lowrc | 1.781 | 0.0022 | 0 | 0.0035 | 1.766 |
| ff_cold_highrc | 1.964 | 0.0021 | 0 | 0.0005 | 1.948 |

The largest is 1.974 V at ss_cold_hv, on the MSB switch of the N side in the stress bench's window of full-scale input edges, 6 mV inside the limit. signoff shortened the convert deck's figure line in runs.log, so the convert figures were read from the decks' logs of the same run, which scripts/crossings.tcl now gathers itself.

**Layout rebuilt within the same second.** After two quick edits of a layout script, make saw the GDS as newer than the script, since both had the same second, and kept the old GDS, so one DRC report described the previous layout. `make -B` rebuilt it.

**Bench variable names.** ngspice's control language read `$&case_index` inside a vector index as `$&case` followed by `_index`, and the first case-window run of the stress bench gave no window figures. The index variable is now `slot`, with no underscore.

**Trapezoidal ringing.** With ngspice's default trapezoidal integration the bootstrap's sub-nanosecond turn-off edges rang from step to step, showing false overstress of 2.06 V, and one stress run stopped with "timestep too small" on a comparator input device. Every bench now runs with Gear integration, set once in the sign-off configuration.

**Time step capped by the print step.** A `.tran 0.1n` line caps ngspice's internal step at 0.1 ns, which made the stress bench ten times slower than needed. The benches use a 1 ns print step and a 5 ns maximum step, and the sources' breakpoints still place a point on every edge. The front-end benches (thd, track, stress) now allow 20 ns, so the step can grow while nothing moves in hold.

**Counter flip in the gate-level logic.** With trapezoidal integration and a 5 ns maximum step, the transistor-level counter of the synthesised logic once jumped from 13 to 15 about 0.9 ns after a clock edge. Gear integration, or 0.1 ns steps, counted correctly, so the flip was numerical. Gear is now set for every bench.

**Comparator latch loading.** The SR latch of NAND gates, driven directly from the StrongARM's regeneration nodes, loaded them unequally depending on its state, and with alternating 0.1 mV inputs the comparator stuck on one answer. Two inverters per side now buffer the regeneration nodes.

**Simulator tolerance against 0.2 mV decisions.** At ngspice's default tolerances the comparator bench decided every 0.2 mV input wrongly. The comparator bench runs at reltol = 1e-5 and vntol = 1e-9, the cdac bench at reltol = 1e-4, and the convert bench at reltol = 1e-4, where the LSB decisions are half an LSB from their thresholds.

**cmswitch sizing.** Sizing the LVT NMOS from a 1 um test device overestimated its resistance three times (49 kohm um at W = 1 against 14.5 kohm um at W = 10 to 16). The LVT PMOS is not off at ss_cold, as the architecture assumed, but gives 3.8 kohm at W = 7.

**Model residue at ss_cold.** With every DC input at a code centre, the model's codes can agree with the transistors' while its residue is off by more than an LSB. The convert bench therefore compares top_p - top_n before bit 0 (row model_residue, at most 0.25 LSB). Its first runs read 0.057 LSB at tt and 0.466 LSB at ss_cold, and the model refitted on the block runs of the ss_hot, ff_cold and ff_hot convert runs read 0.221, 0.034 and 0.016 LSB (convert bench, nominal devices, extracted switches). The transistors read 0.770 to 0.779 mV on every input at every corner, which is half an LSB through the array's attenuation, so they hold a DC input with no gain error to within 1e-5. The model's error was odd in the input and grew with it, a gain error of 8.6e-4 at ss_cold, which was the fitted hold error's x term (hold_1 = -8.6e-4). In a waveform rerun of the ss_cold deck the model was 0.43 to 0.47 LSB off at every one of the ten edges of code 12, so the error was in the held input and not in a bit weight, an offset or the top plates. The fit deck samples one sine near Nyquist, where an error that grows with the square of the frequency (the tracking bandwidth) cannot be told from a static gain, and the model applied it to DC inputs. The top plates have no DC path to the input, so a held DC level carries no such error. The odd terms of the hold error are now written with the input's second derivative x'' in place of x and x^3. After the change the row reads 0.0039 LSB at tt, 0.0057 at ss_cold, 0.0099 at ss_hot, 0.0043 at ff_cold and 0.0059 at ff_hot, and sndr_typical reads 60.44 dB (model bench, tt).

The same reruns compare the other edges. While the plates are 30 mV to 0.8 V apart, the transistors' difference is smaller than the model's by up to 0.04 LSB at tt and ss_cold, about 60 uV, which grows little beyond 0.2 V. This is top-plate parasitic charge that is not linear in the plate voltage, which the AC weights at 0.9 V leave out. Which of the plate's loads carries it was not measured. Measured from the last edge's figure it is under 0.003 LSB once the plates are within 10 mV of each other, so it moves no decision. The fit deck reads its samples at code 512 with the plates apart, so part of the fitted odd terms may be this charge rather than bandwidth. At DC both are absent, so either way the DC decisions agree.

## The real-number model

The model (model/rhosa_core.sv) is the analog core's charge equation around the real rhosa_sar RTL, run in Icarus. Its parameters come from the blocks' benches at the run's corner and mismatch sample, run by the model bench before every model run:

| Parameter | Bench | What it gives |
|---|---|---|
| Bit weights of both arrays, with the top-plate loads | benches/model_dac.sp | weight of each bit and the dummy as a multiple of an ideal unit, so the top-plate attenuation is in them |
| Top-plate capacitance | benches/model_dac.sp | kT/C of each top plate at the corner's temperature |
| Comparator offset | benches/comparator_offset.sp | trip point in top_p - top_n for that sample |
| Comparator noise | benches/comparator_noise.sp | input-referred rms from .noise, an estimate, applied each decision from the seeded generator |
| Hold error | benches/model_frontend.sp | polynomial in the input x, its slope s and its second derivative x'': 1, x'', s, x^2, xs, x^2 x'', x^2 s |

- **Fitting the hold error near Nyquist.** On one amplitude the input and its slope lie on an ellipse, so the seven terms span the sine's phase up to its third harmonic, which is what one record can tell apart. The fit deck runs 10 conversions of a 1.5 Vppd sine at 15/32 MHz, whose slope is within 6 % of a 511/1024 input at 1 MS/s, and reads the held top-plate difference at code 512 as the thd bench does. The arrays' own share is taken off with that sample's weights, so the DAC's mismatch is not counted twice. Each conversion tracks for the usual four cycles from the code left by the one before, but its hold is cut to four cycles (scripts/stimulus.tcl, option -hold), which halves the run. The fit's residual is 0.004 to 0.007 LSB in the convert bench's nominal runs, and 0.003 to 0.022 LSB over the 40 mismatch runs of the sign-off, with 12 conversions (commit 00d51c2) and with 10 (commit f0a3c26) alike.
- **Ten conversions, not twelve.** The front-end deck is 80 % of a model run (62 s of 78 s alone, nominal ss_cold), and each conversion adds the same share, so it was cut from 12 to 10 conversions, which the fit's nine-point minimum still clears. Fitted to the first 10 of the 12 held samples of the sign-off run of commit 00d51c2, the front-end THD at the eight ss_cold samples moved by 0.2 to 0.6 dB and the residual stayed at 0.006 to 0.007 LSB, and the two samples left out were met to within 0.005 to 0.012 LSB. With nine the THD moved by up to 1.5 dB. The nominal ss_cold run with ten conversions reads -80.89 dBc (below).
- **Front-end THD against the thd bench.** The fitted polynomial alone, applied to a 128-point 1.5 Vppd record at 63/128 of fs, gave -80.43 dBc at ss_cold in the model bench's nominal run at ss_cold (`signoff sim signoff/rhosa.toml model --corner ss_cold --samples 0`) with 12 conversions, and -80.89 dBc with 10 (commit f0a3c26), against -80.42 dBc from the thd bench at ss_cold with both front-end blocks extracted (sign-off run of commit 8889bbf). At tt it gave -99.0 dBc with 12 conversions and -100.0 dBc with 10, where the thd bench reads -99 dBc at reltol 1e-3 and -109 dBc at 1e-4, so there both carry the solver's error. Every convert run prints the same figure as model_frontend_thd_dbc beside the transistors, so each sign-off run repeats the comparison at every corner.
- **Odd terms on the second derivative.** On the fit's sine x'' is -w^2 x, so the terms x'' and x^2 x'' span the same functions as x and x^3 did, and the fit and its residual are unchanged. At DC they vanish, so the model holds a DC input with no gain or cubic error, as the transistors do (below, "Model residue at ss_cold"). Between the fit's 15/32 MHz and the model bench's 511/1024 MHz these terms grow by 13 %. The fitted polynomial's front-end THD at 63/128 of fs moved from -99.77 to -99.18 dBc at tt and from -80.85 to -80.83 dBc at ss_cold (convert bench, nominal). The model bench's nominal runs moved from 60.38 to 60.44 dB SNDR at tt and from 61.00 to 60.91 dB at ss_cold, where its THD went from -77.84 to -76.99 dBc.
- **No settling term.** The convert bench measures the DAC residue at every comparator edge on the transistors, and it stays under 0.006 LSB at every corner, so the model settles the plates at once.
- **Icarus traps.** Strings read by `$fscanf` could not be compared (a vvp error at run time), so parameter names are read into a packed vector. `$isunknown` on a concatenation reported unknown for known bits, so the model tests `(^bits) === 1'bx`. A reset initialised to 0 at its declaration gives no falling edge, and the logic's flops stayed unknown; the harness sets it in an initial block.

## The convert bench as a command

The convert bench now runs the transistor deck itself, through the sign-off header and cell netlist, with the kit's standard cells and the project's include files written into the run deck, then runs the model. At tt its deck gave the same figures as the deck bench of the earlier sign-off run (codes, residue 0.0028 LSB, stress 1.97168 V), so the command adds nothing of its own to the circuit.

The bench also reads top_p - top_n 1 ns before clk_cmp_buf crosses 0.9 V on the tenth comparator edge of each conversion, and the model writes its own top-plate difference at every comparator edge (`+tops=FILE`), from which the bench takes every tenth. In waveform reruns of the tt and ss_cold decks the difference is within 0.0001 LSB of its value at that instant from 10 ns to 0.3 ns before the edge. The plates last stepped 31 ns earlier, at the falling edge of c14, and the clock's kickback starts about 0.1 ns before the crossing, where the clock buffer's output first dips below ground. The instant is therefore on the settled plateau, ahead of any kickback, and ahead of whatever the logic does to the plates after bit 0.

## Planted fault that moves a model figure

The integration capacitors of the comparator drawn a tenth of their area raised the comparator noise bench from 0.28 to 0.50 mV at ff_hot, which leaves the model's SNDR near 58 dB, so that slip would not fail the sndr row. Leaving them out gave 0.64 mV. The input pair drawn at the kit minimum (w = 0.42, l = 0.15) gave 0.86 mV at tt and 0.92 mV at ff_hot, and the model's SNDR at tt fell from 60.4 to 54.9 dB, so that slip is the planted fault comparator_small_pair. That choice was made on nominal runs. In the sign-off run of commit 8889bbf the faulted copy ran the sndr row on all 40 mismatch samples, and 37 of them stopped in the model bench's block benches: the minimum-size pair's offset lay outside the offset search's 40 mV bracket at 29 samples, and at 8 the noise bench's held pair carried 0.57 to 1.66 of its integration current, outside the bench's 0.8 to 1.25. A run without a value is an error, not a fail, so the fault is not caught and stands on the pending list as a listed miss. The three runs that finished read 54.7, 54.5 and 56.3 dB. The next step is a slip inside the benches' ranges, or offset and noise benches that still measure a pair this poor. Note that a fault on the sndr row reruns its 40 model runs on its own, one or two at a time, which took about an hour on the machine of these runs.

The slip that now stands for this fault is in the DAC generator. Its array loop runs one unit too far (`<=` for `<`), so every bit and the dummy get one unit more than their weight, 1035 units in place of 1024. The DAC bench reads the weights as drawn (1.97, 2.96, 4.95, 8.88 and so on at tt sample 1), no block bench leaves its range, and the code error follows the number of bits set. A patched copy run with `signoff sim signoff/rhosa.toml model --corner tt` read 49.9 to 50.1 dB on all eight samples, with a 1.1 LSB rms error against a fitted sine (4.1 LSB at the worst code). It is the planted fault cdac_extra_unit. In the sign-off run of commit f0a3c26 the faulted copy gave a value at all 40 samples, 49.5 to 50.2 dB, and the sndr row failed, so the fault was caught. It ran for 61 min, two model runs at a time, the longest fault of that run.

**Both model faults aimed at one run.** A fault reruns its row at every corner and sample, so both faults on the sndr row reran 40 model runs each, and cdac_extra_unit set the length of the whole fault phase. The project's own row sndr_typical judges the same figure, at least 56 dB, on a typical part (nominal devices at tt), and both faults now aim at it, so each reruns one model run. On nominal devices the small pair's offset stays inside the offset search's bracket, so comparator_small_pair now gives a figure and is caught. Runs of `signoff sim signoff/rhosa.toml model --corner tt --samples 0` on patched copies of commit 5733c4b read 54.91 dB with comparator_small_pair (noise estimate 0.865 mV) and 49.96 dB with cdac_extra_unit, against 60.38 dB on the clean design. The sndr row still runs its 40 mismatch samples among the rows, and comparator_small_pair has left the pending list.

Since the comparator and the arrays were drawn, both slips stand in the blocks' own configurations, where LVS catches them, and the fault on sndr_typical is cdac_pattern_swap (below, "Model faults on drawn blocks").

## Logic bench

- The RTL drops dac_en at the rising edge of c0, the edge that raises trk_in, and not half a cycle earlier; dac_en must stay high through the low half of c15 to hold the last trial while trk_cm ties the top plates to vcm. trk_in and dac_en never overlap for longer than zero time in either run, and in the core each side's trk is trk_in and not dac_en.
- If reset is asserted while clk_cmp is high, the kit clock gate's latch holds its enable and the pulse runs on until the clock falls. The logic bench allows that one pulse, and requires clk_cmp low from the next falling edge.

## OpenROAD flow

In the first cut the flow left clk_cmp unconstrained (no output delay), and check_setup listed it as an unconstrained endpoint. Its rising edge is now timed as data with a rise-only output delay, which brought the worst setup slack from 2.567 to 0.932 ns, the clk_cmp edge at the slow corner.

## Power-up with the references first

`make powerup` (commit b125f57) applied vrefp, vrefn, vcm and the inputs 0.5 us before vdda started a 10 us ramp to 1.71 V, at tt. With vdda at 0 V the drivers' source junctions drew 47 mA from vrefp, the cmswitch PMOS 0.18 mA from vcm and the input at 1.29 V 0.82 mA through the bootswitch. With every pin ramped together with vdda, no pin drew more than 7 uA. The two conversions after reset were right in both runs. The model holds vdda at 0 V with an ideal source and has no n-well resistance, so 47 mA is an upper bound, not a prediction for a board; the datasheet gives the pin rule.

## Run time on a slower machine

On one machine the unchanged decks ran about four times slower than in the earlier sign-off runs (thd at tt 23.7 min against 6.1 min, track 2.2 min against 0.7 min). The power deck then passed its 20-minute time-out at tt, and the sign-off failed with no supply current. The configuration now triples every time-out (patience = 3), which changes no figure. The FFT runs of `make fft` passed their own 60 minutes while they shared the machine with the sign-off at low priority, and that configuration now multiplies its time-outs by four.

The machine was not slower so much as shared. Copies of the model bench's front-end deck run side by side slowed each other from two at once, and inside the sign-off of commit f0a3c26 a run took 1.6 (thd) to 2.4 (front-end deck) times its time alone. The measurements are in the README, whose run-time sums are wall times. To shorten the model bench, the front-end fit was cut from 12 to 10 conversions (above), which took the 40 model runs of the sign-off from 106 min (commit 8889bbf) to 87 min (commit f0a3c26), both as wall time. The hold of the thd bench was left at twelve cycles, because the held sample must last until the last decision at c15.

**Linearity ramp short of the end codes.** The first datasheet run of the model's ramp covered exactly the 1024 code widths, and the comparator's offset at tt sample 1 (-7.9 mV, about 5 LSB) left codes near one end unreached. The histogram read a worst DNL of -1 LSB and an INL of 4.2 LSB that the DAC does not have. The ramp now runs 32 LSB past each end at 128 points a code, and reads 0.047 LSB and 0.042 LSB.

**FFT record's title line.** scripts/fft.tcl writes a title line above the codes, and the datasheet script's reader stopped on it. The reader now skips comment lines and requires 128 codes.

**Logic-driven stress at ss_cold.** In the sign-off run of commit 8889bbf the convert bench read 1.982 V at ss_cold and 1.972 V at tt, which the specification's stress row (fast corners only) does not judge. Both are on the N-side driver NMOS of bit 3, the device of the 1.987 V crossing. A rerun of the ss_cold convert deck with the plate, the driver's gate and the top plate saved (1.9816 V, against 1.9820 V in the sign-off) shows the same event at the park at 4.657 us. trk_cm rises as the N-side plates step from vrefn to vrefp, the still floating top_n is kicked from 0.90 V to 1.65 V, and it carries the plate of bit 3, held at vrefp by its minimum-size PMOS, to 1.98 V for about 0.2 ns against the NMOS gate at ground. The fix is the one given for the crossing: park the plates after the common-mode switch has closed, or strengthen the small bits' drivers. The park was dropped instead (below, "The park dropped").

## The park dropped

The park (every plate to vrefp at the falling edge of c15, with trk_cm rising on the same edge) was the cause of the logic-driven stress at ss_cold and of the 1.987 V crossing above. The common-mode switch, about 741 ohm against 9.5 pF, cannot hold a floating top plate through a 0.2 ns plate step, so top_n jumped from 0.90 to 1.65 V and carried the weakly held plate of bit 3 above vrefp. The park also took about 7.6 pC from vrefp a conversion (1023 units of 9.3 fF through 0.8 V). Since the delay cell was rebuilt, it protected nothing (above, "The park is no longer load-bearing").

Two mends were weighed.

- Drop the park. The plates keep the last trial code while trk_cm ties the top plates to vcm, and reset drives code 0. Nothing moves the plates until the input switches take them at c0, so the top plates see only the residue of the last decision.
- Park later and slower. Move the plates only once trk_cm has held the top plates, with edges slower than the switch's 7 ns time constant. That needs another half cycle or ramped drivers, and it draws the same charge from vrefp, because every plate still ends at vrefp. It was not built.

We dropped the park. Every figure below is from `signoff sim signoff/rhosa.toml BENCH --corner C --samples 0` on commit 79039df (extracted front end, other blocks as netlists), against the sign-off run of commit 808c7d6 with the park.

| Figure | With the park | Without |
|---|---|---|
| convert bench stress, tt | 1.972 V | 1.868 V |
| convert bench stress, ss_cold | 1.982 V | 1.822 V |
| convert bench stress, ss_hot | not recorded | 1.767 V |
| convert bench stress, ff_cold | 1.965 V | 1.965 V |
| convert bench stress, ff_hot | 1.950 V | 1.942 V |
| stress bench, every window, ff_cold | 1.963 V | 1.963 V |
| tracking error, ss_cold | 0.0019 LSB | 0.0054 LSB |
| supply current, tt | 18.77 uA | 18.88 uA |
| vrefp current, tt | 15.96 uA | 9.01 uA |

The eight codes are exact and agree with the model at all five corners. At ss_cold the worst device is now the bootswitch's gate cascode (1.822 V), and at ff_cold the bottom-plate PMOS of the bootswitch, as before. A rerun of the ss_cold convert deck with the top plates, the plates of bit 3 and the trk_cm buffer saved shows top_p and top_n between 0.898 and 0.904 V through every trk_cm rise after c15, and both plates of bit 3 at their references. The tracking error grew because the track bench now tracks a full-scale input from the opposite code's plates, where the park had left the P plates at vrefp under a +FS input. Its worst case, +FS after code 0, settles to 8.4 uV of the 2 us sample in 250 ns.

The stimulus of the front-end benches (scripts/stimulus.tcl) now follows the same sequence, so the previous-code windows of the stress and track benches start from the previous code. It also puts each conversion's code on the drivers at c0's falling edge, hidden until dac_en rises, as the logic does. Before, the code moved with dac_en at c5, and the race between the two 1 ns edges could show the previous code on the plates for a moment. With both changes and the bootswitch's cascode mend (above), the stress bench reads 1.949 V at ff_cold in every window (`signoff sim signoff/rhosa.toml stress --corner ff_cold` on commit 72f6830). The planted fault no_park was retired with the part it tested.

**Bench failures met on the way.**
- The first logic bench run without the park read 132 failures. Each was the first c0 after a reset release, where the testbench expected the last trial of a conversion that had never run. Reset drives code 0, so the testbench now takes code 0 as the last trial at every assertion.
- An over_range run right after the bootswitch's layout script had changed stopped with "no such vector" for the boosted gate, because build/layout still held the GDS drawn before the change and `make all` had not been run. After `make all` the same run gave its figures. Why the stale extraction lost that node name was not looked into.
- The first `make reference` found no droop figure. ngspice's meas prints "name = value at= time", which the figure reader does not take, so the deck now echoes each droop as a plain figure line.
- The stress and over_range benches first carried the same figure block twice. It is now benches/stress_figures.inc, which both include.

## The comparator and the DAC arrays drawn

The comparator and the DAC array are drawn by Magic Tcl scripts in the style of the front end, and every bench of the converter now simulates all four analog blocks extracted (Magic, capacitance only).

- **Comparator.** Each half of the input pair (w = 4, l = 0.5 um) and of the regeneration pair (w = 0.5 um) sits on a diagonal of its quad, the tail's two fingers sit on the axis, and the two 8 x 8 um integration capacitors sit side by side with the same orientation and wiring. Every routing track carries a net on one half and its mirror net on the other, and the three net pairs that need both halves (inp and inn, dinp and dinn, setn and rstn) change sides once on the axis.
- **DAC array.** 32 x 32 units of 2 x 2 um at a 3.6 um column pitch inside a ring of 132 dummy units tied to vss. Column pairs mirrored about the centre take bits 9 to 6 in a ruler sequence (bit 9 at odd distances from the centre, 8 at 2 mod 4, 7 at 4 mod 8, 6 at 8), and the centre pair holds bits 5 to 0 and the dummy unit in row blocks mirrored about the middle, so every bit but bit 0 and the dummy has its centroid on the array's centre. The bottom plates of each column run in metal2 lanes under the array to eleven metal2 buses, one a bit, and the drivers below land on their buses in metal1. The top plate is a metal5 strap over each column, joined above the ring, and never runs beside a bottom-plate lane.
- **Driver row.** One column a bit along the array's lower edge, with the NAND and NOR below and the up and down drivers above, and the enable inverter at the right end. Wide devices are drawn as fingers (bit 9's up driver as 16 fingers of 3.75 um).

### Failures met and their fixes

**Track asymmetry in the comparator.** The first comparator layout passed DRC and LVS, but at ff_hot the extracted comparator gave the same answer to both signs of the 0.2 mV input, an offset near 0.2 mV with nominal devices. clk coupled 0.94 fF to inn and 0.83 fF to inp, and setn and rstn were loaded unequally. Shielding the vertical runs alone then failed at four corners. The routing was redone so that every track holds a net and its mirror net, each crossing pair changes sides once on the axis, and a dead-end copy with the roles swapped gives both nets of a pair the same metal. The climbing net of each crossing still carried about 0.05 fF more to vss, from one extra via and a longer track end, so the dead-end copy got a via of its own and the track ends were matched, which brought every pair within 0.016 fF. The top plate of xcintn faced the bottom-plate contact strip of xcintp, which gave dinn 0.10 fF more to vss and alone flipped every decision at tt, so a vss copy of that strip stands beside xcintp at the same distance. With nominal devices about 0.03 fF of imbalance on dinp and dinn moves the offset by tens of microvolts, and reruns of the extracted decks with 0.06 mV added to either input still decided all ten inputs right at every corner, so the drawn cell's own offset is under about 0.04 mV.

**Comparator rules.** The two integration capacitors first stood 0.54 um apart and failed capm.11, 1.34 um from a MIM to unrelated metal3, so their centres moved to 5.6 um either side of the axis. A contact pad and a via pad on one track 0.065 um apart failed the metal1 spacing, and the source and drain of the upper regeneration row were exchanged, so that both halves of a device have their sources on the same side.

**Top-plate wiring and the bit weights.** The first array joined the top plates with metal4 lines across every row, two side spines and a bar above the top row. The spines coupled to the outer columns, which are bit 9, and the bar to each column's top unit, and the block's weight bench read 0.55 LSB on bit 9. Per-column metal5 straps, with a strap and via4 pads left of column 0 as well, brought it to 0.13 LSB. The centre pair's lanes at the edge of their column's metal3 then coupled to the straps, which gave bit 5 0.10 LSB and bits 0 and 1 up to 0.04 LSB. A 0.35 um lane pitch and a fixed lane order in the centre pair, with the long lanes in the middle and no bit on two edges, brought the worst to 0.029 LSB at tt. What is left comes from the wide row gaps where the bit changes, which bits 5 to 0 meet in a larger share than the full columns, and from bit 9's edge columns, which face the ring rather than another column. Every row at the wide pitch would remove it for about 20 % more area.

**Unit orientation.** Magic's `getcell` turns a cell clockwise, so a turn of 90 put each unit's bottom contact below the capacitor rather than above it. The units are placed with 270.

**Generator cells of one name.** Magic's generator names each device cell by a short hash of its parameters, and a PMOS of w = 1.28 um and one of w = 1.68 um with two fingers got the same name. The second call drew the enable inverter's PMOS into the cells of bit 9's NOR, and the GDS writer reported two problems. The driver script now predicts the generator's cell name, renames an existing cell of that name made for other parameters, and stops if the prediction is wrong.

**Driver row rules.** The kit generator's PMOS wells reach 0.5 um past the diffusion over the gate pads, and the row's own wells first stopped at 0.3 um, which left gaps under nwell.2a. Both wells now reach 0.6 um past the devices. The contacts of the tap strips stopped 0.1 um from their ends, under licon.7's 0.12 um, and now stop 0.15 um short. Port labels placed over a via or a tap contact were moved by Magic onto the via layer, so they sit on plain rail metal.

**Bench arithmetic.** ngspice's control language has no `pow()` in a `let`, and does not substitute `{$bit}` inside an `if` expression, so the block's weight bench gathers the errors in a vector and takes `vecmax(abs(...))`.

### Figures that moved

Every figure below compares the sign-off run of commit fef03fd (all four analog blocks extracted) with the CI run of commit 90ae16d (front end extracted, comparator and arrays as netlists with estimated junction areas), at the same corners and mismatch seeds.

| Figure | Schematic comparator and arrays | Drawn and extracted | Cause |
|---|---|---|---|
| Comparator decision time at 0.2 mV | 3.65 ns (ss_cold) | 5.54 ns (ss_cold) | 78.7 fF of wiring in the cell, on the mirrored tracks of dinp, dinn, setn and rstn. In a waveform rerun of the block's ss_cold deck every decision is right, setn and rstn fall 0.3 V below vdd 3.4 ns after the clock edge and the outputs settle 5.3 to 5.6 ns after it, so the integration phase takes most of the time. The block's own configuration reads 3.52 ns on the schematic and 5.58 ns extracted at ss_cold |
| Comparator offset, sigma at tt (worst of 40) | 5.77 mV (11.9 mV) | 3.24 mV (10.6 mV) | each pair is drawn as two halves, each with its own mismatch draw, so every sample draws other numbers; the 8-sample sigma spans 2.7 to 4.1 mV over the corners against 4.9 to 6.8 mV. Over 64 samples at tt the drawn cell reads 5.89 mV (worst 13.9 mV), close to the schematic's 5.77 mV (datasheet, "Comparator offset and noise") |
| Comparator noise (ff_hot) | 0.276 mV | 0.259 mV | the wiring on the integration nodes lengthens the integration from 1.04 to 1.38 ns at ff_hot (1.45 to 1.97 ns at tt), which narrows the noise bandwidth (tt 0.206 to 0.197 mV) |
| DAC DNL, INL (worst of 40) | 0.123, 0.076 LSB | 0.154, 0.116 LSB | the extracted array places its units in another order, so each sample's draws fall on other bits, and the drawn wiring adds up to 0.035 LSB of systematic bit-weight error (cdac_weight_error, nominal devices); the two parts were not separated. INL keeps 0.034 LSB of margin |
| Tracking (ss_cold) | 0.0048 LSB | 0.0095 LSB | in a waveform rerun of the ss_cold deck (the worst case, +FS after -FS) the bottom plates are within 1 uV of the input well before the sample, and the top plate is still settling back to vcm through the common-mode switch, 11 uV above 0.9 V 2 ns before the sample, against the 15 uV between the held samples after 250 ns and 2 us; why the drawn core slows that tail was not split further |
| Settling residue (ss_hot) | 0.0041 LSB | 0.052 LSB | bit 5's plate, whose 145 fF of wiring adds 43 % to its 32 units behind a down driver of the minimum width (0.42 um), still sits 3.5 mV above vrefn at the comparator edge after it has been pulled down, the fifth edge of a conversion on the N side (bit 5's trial) and the sixth on the P side (bit 5 cleared), 0.069 and 0.075 LSB of one side in a waveform rerun of the first conversion. Every other edge reads under 0.009 LSB. The budget's 0.25 LSB holds, and a wider down driver on bit 5 would bring it back |
| Supply and reference current (tt) | 18.4, 8.9 uA | 20.4, 12.6 uA | the drivers charge the bottom plates' wiring at every trial, 1.1 pF an array besides the wiring that reaches the top plate. A waveform rerun of the power deck at tt shows all 12.6 pC a conversion drawn from vrefp while dac_en is high and none while the input is tracked, with a peak of 2.3 mA (2.1 mA with the schematic arrays); the supply share was not split further |
| Front-end THD (ss_cold) | -80.5 dBc | -79.3 dBc | the heavier bottom plates; the model's fit reads -79.5 dBc beside it |
| Device stress, design review's cases | 1.966 V (ff_hot) | 1.948 V (ff_cold) | the worst device is now the trk_b PMOS of the N bootswitch at ff_cold and a delay-stage device of the P bootswitch at ff_hot. A waveform rerun of the ff_cold deck shows trk_b dipping 58 mV below ground as it starts to rise at 20.25 us, in the reset-assert case, so the PMOS sees 1.948 V from vdda. Why the drawn core moved the worst device there was not looked into |
| Device stress, pins at the rails | 1.996 V (ff_cold) | 2.022 V (ff_hot) | below, "Bit 0's plate above the rail" |
| Model SNDR, worst of 40 (typical part) | 59.95 dB (60.45 dB) | 59.90 dB (60.70 dB) | the model's parameters now come from the extracted blocks (comparator noise, DAC weights, the top plate's parasitic with an attenuation of 0.986, offsets); which of them moved it was not split |
| dc_codes_mismatch | 8 LSB | 7 LSB | follows the smaller offsets of the new draws, since the offset moves every code |

The model reads its parameters from the same block benches as before, now run on the extracted blocks through the netlist that signoff hands each run, so the DAC weights, the attenuation, the comparator's offset and noise and the hold-error fit all come from the drawn core.

**Bit 0's plate above the rail.** With each pin at vdda the over_range bench now reads 2.022 V at ff_hot and 2.008 V at ff_cold, against 1.996 V with the schematic arrays, and the worst device moved from the common-mode switch to bit 0's down driver (xdown0), whose gate sits at 0 V while its plate is carried above vdda. A waveform rerun of the ff_hot deck shows it at the boost edge 14 ns into tracking: the larger plates jump half a volt towards the input, the top plates rise 0.37 V with them, and bit 0's plate reaches 2.022 V for a few hundred picoseconds before its minimum switch pulls it back to 1.89 V. In the drawn array bit 0's plate carries 52 fF of wiring besides its 10.5 fF unit, 25 fF of it to the lanes and buses of bit 1 and the dummy on either side and 4 fF to bit 9's, so it follows the moving plates beside it more than it did as a lone unit. Shielding bit 0's lane and bus with vss would leave mostly the top plate's share. The row was already out of reach at 1.996 V on the common-mode switch after three recorded attempts, so the shield was not drawn, and the row stays on the pending list with the new figure.

**Comparator noise bench on the extracted cell.** The noise bench read the input pair's drain current and each device's noise by device name, and the extracted comparator's devices are renumbered, so every model run stopped at its first measurement. The held copy is now checked by its tail node, the pair's common source, which must sit within 20 mV of the timing copy's at mid-integration, because its drains and gates are held where the timing copy's were. The check that the input pair and the tail make noise is replaced by a floor: the total must lie above 4 kT / gm of the pair at -40 C, with gm from an AC run of the held copy. That catches a silent circuit, but not a silent pair among noisy loads, which the old check did. At tt the tail node sits 0.3 mV from the timing copy's and the total is three times the floor. On the schematic comparator the new bench reads 0.206 mV at tt and 0.276 mV at ff_hot, the figures of the old one (`signoff sim signoff/rhosa.toml comparator_noise --schematic`).

**Model faults on drawn blocks.** The faults comparator_small_pair and cdac_extra_unit patched the comparator's schematic and the DAC's generator. With both blocks drawn, every bench simulates their extracted layouts, so a slip in the schematic alone reaches no simulation, and both now stand in the blocks' own configurations, where LVS catches them. A small input pair drawn in both views (four halves of w = 0.42, l = 0.15 um) matched LVS and read 56.98 dB at tt with a noise estimate of 0.644 mV (`signoff sim signoff/rhosa.toml model --corner tt --samples 0` on a patched copy), above the 56 dB of sndr_typical, so it cannot stand as a fault on that row. The fault on sndr_typical is now cdac_pattern_swap, which gives bit 8's column pairs to bit 7 and bit 7's to bit 8 in the array's pattern and in the generator alike, so LVS passes. A patched copy read 15.84 dB at tt (`signoff sim signoff/rhosa.toml model --corner tt --samples 0`).

## Sign-off run time

The sign-off of commit f0a3c26 took 112 min on eight cores and 650 run-minutes, and the landed main took 62 min and 307 run-minutes on a faster machine. Two things set that length. The faults on the sndr row reran 40 model runs each, a few at a time, after every row had finished, and each deck spent most of its time points at the control edges. The figures below are from `signoff sim` runs of one bench at one corner, or from plain ngspice reruns of the decks it left, on this machine with other runs beside them, so every time is compared with a run of the unchanged deck under the same load.

**Faults aimed at one-corner rows.** Both model faults now aim at sndr_typical, one model run each (above, "Both model faults aimed at one run"). inverted_trk_stress aims at the own row device_stress_typical, the stress bench at tt, since design review R3 asks for its failure at tt. A patched copy run with `signoff sim signoff/rhosa.toml stress --corner tt` printed no stress figure (every boosted gate stayed 0.5 to 1.3 V below its input), in 2.7 min. inverted_trk_track still reruns the tracking row at every corner, because the track bench is short. no_park_stress reran the convert bench at ff_cold and ff_hot, and was retired with the park.

**Where a front-end run's time goes.** In a thd deck at tt cut to 18 conversions, rerun with `rusage all`, about 200 of the 245 accepted time points of each conversion lie within 20 to 40 ns of its five control events (c0 58, c4 24, c4.5 50, c5 35, c15.5 34). After each breakpoint the step restarts at 0.1 ns, falls to about 6 ps at the end of the 1 ns edge, and grows back while the buffers and the bootswitch settle. The ramp and the idle cycles before the first sample hold 0.5 % of the points, so shortening the stimulus pays little there. Device evaluation took 48 of 68 s and the matrix 14 s. The model bench's front-end deck showed the same pattern, about 225 points a conversion with fewer than 20 in the quiet stretches.

**KLU.** ngspice's KLU solver in place of its default sparse solver cut a run by a quarter to a third, in loading as well as in factoring, with the same time points. It is set in the thd, track, stress and front-end fit decks. A full thd run at ss_hot gave identical samples (319 s against 234 s), and at ss_cold -80.435 against -80.417 dBc. In the fit deck no held sample moved by more than 0.002 LSB. On the offset search KLU flipped the last bisection step of the nominal tt offset, and on the model's DAC deck it was slower, so neither uses it.

**Truncation-error tolerance in thd and track.** `trtol=14`, twice ngspice's default, cut the thd deck's time points by a quarter. A waveform rerun of the first four conversions at ss_cold shows the trk_cm buffer's 50 % crossing 65 ps earlier in every conversion, and the held difference settling within 2 ns of that edge and then the same through c14. A delay common to every sample shifts the sampled sine's phase and leaves its harmonics alone. thd moved by 0.05 dB at ss_cold (-80.417 to -80.467 dBc), well inside the 0.28 dB that the convergence runs allow, and tracking by at most 0.0002 LSB. At tt and the fast corners thd reads -100 to -111 dBc either way, the solver's floor. Larger values were tried and not taken: trtol 20 and 30 left single held samples 0.14 and 0.32 mV off at ss_hot (-91.30 and -88.84 dBc against -92.24), and a 50 ns maximum step with trtol 30 read -78.06 dBc at ss_cold. The stress bench keeps the default, because trtol 14 read 2.7 mV low at ff_cold and moved the worst device at ff_hot. The default tolerance itself leaves one sample about 90 uV off at each fast corner, part of the floor there. `make convergence` runs thd and track with trtol 14 left in the decks. The held samples of both thd records at tt and ss_cold, fitted to a sine, show the same start-up error of alternating sign in the first samples (-17, +9.5 and -6 uV at tt before the change, -18, +9.2 and -5.4 uV after), and the same residual of 3.6 and 50 uV rms, so the record's shape did not change either.

**Stress set-up conversions.** Each previous code of the stress bench was set up by a conversion of its own. The mid-scale conversion that ends each previous code's three now holds the next previous code, so every previous code (256, 511, 512 and 767) is still followed by +FS, -FS and mid-scale, in three conversions fewer. worst_v, every case's figure and the worst device are the same to 10 uV at ff_cold (1.96299 V) and ff_hot (1.94103 V), and the run took 84 s against 147 s with KLU as well.

**Shorter model runs.** A nominal model run at tt took 37.7 s (`signoff sim signoff/rhosa.toml model --corner tt --samples 0`): the fit deck 25.2 s, the offset search 4.2 s, the noise bench 2.0 s, the DAC bench 1.8 s and the model itself 0.55 s.
- The fit deck's ramp is 0.25 us with four idle cycles, in place of 1 us and eight. The boost capacitors are at 1.710 V at every c0 at ss_cold, and the first conversion's gate at c3.9 is unchanged at 2.6927 V.
- The fit deck ends one cycle after its last read, ahead of the last trk_cm rise, and uses KLU (above).
- The offset search tries an end of its bracket only when the halvings never left it. The 40 corner and sample runs gave the same offsets, and a copy with a 60 mV offset of either sign still stops with the bracket error.
- The noise bench's timing copy stops at 85 ns, since the latest end of integration was 75.6 ns (ss_cold). Every printed figure is unchanged at the five corners.
- The DAC weights come from one AC run a side: the arrays and their loads are a reciprocal network, so a unit AC current into the top plate draws from each bottom plate's source that plate's weight. The weights are unchanged at tt, at ss_cold nominal and samples 1 and 2, and with the cdac_extra_unit patch.
- A nominal tt run now takes 33 to 35 s against 46 to 48 s for the unchanged bench on the same load. The front-end THD reads -80.854 dBc at ss_cold against -80.890 dBc before and -80.42 dBc from the thd bench, and sndr, sfdr and thd are unchanged at tt and ss_cold.
- Not taken: a 50 ns step in the fit deck (-81.26 dBc at ss_cold, residual 0.0097 LSB), a three-cycle hold (1 % saved), nine conversions (the THD moved to -81.62 or -80.55 dBc depending on the sample dropped), and a larger step or KLU in the offset search (the nominal tt offset flipped sign in its last step).

**Whole-converter decks.** A rerun of the convert deck at tt with `rusage all` (signoff's deck of commit 0103a84) took 356 s in the transient: 44,877 time points, 155,547 iterations and 239 s of device evaluation. Power-up to the first c0 held 5 % of the accepted points, and each bit cycle about 300, bunched at the two clock edges, against about 37 in a tracking cycle. The 5 ns step cap was reached about four times a bit cycle, and the stress probes' post-processing took 0.28 s.
- Both decks now use KLU. On the power deck at tt it read idd 18.7679 against 18.7714 uA and iref 15.9589 uA both times, in 341 s against 555 s.
- The convert deck ramps its supplies over 0.5 us instead of 2 us, with reset released at 0.55 us and the first c0 at 0.6875 us. At the first c0 every saved node sits within 0.1 uV of where the 2 us ramp left it, except two floating stack nodes in each bootswitch (boost_a and first_a, 26 mV apart at tt), which the first c0 drives to the supply within 5 ns. The codes, stress_v and its device, and the peak of every conversion (to 10 uV) are the same at tt and ff_cold, and the deck took 227 s against 354 s at tt and 221 s against 342 s at ff_cold.
- residue_lsb fell from 0.0028 to 0.0013 LSB at tt and from 0.0056 to 0.0006 LSB at ff_cold, with no change in the circuit. The bench reads the residue 0.1 ns before each comparator edge, at an instant that `$&` prints with six digits, so past 10 us it was rounded to 0.1 ns, and the last conversion of the 2 us-ramp record sat past 10 us. There the reading caught the start of the clock's kickback (at tt, edge 12 reads -0.00035 LSB settled, +0.0015 LSB at -0.1 ns and +0.0098 LSB at -0.05 ns). The shorter record ends before 10 us, so that rounding is gone, and conversions 1 to 7 agree within 4e-5 LSB at tt and ff_cold. The earlier 0.0056 LSB was this artefact. The reading 0.1 ns before an edge can still catch the start of the kickback at the slow corners. In a rerun of the ss_hot deck of the CI run of commit 808c7d6 with the residue printed at three instants before each of the 80 edges, the worst edge (0.0047 LSB, the printed figure) read 0.0021 LSB 0.3 ns before the edge and 0.0040 LSB 2 ns before it. Over all edges the worst reads 0.0028 LSB at 0.3 ns and 0.0046 LSB at 2 ns, so the settling residue at ss_hot is near 0.005 LSB whichever instant is taken. The bench's instant was left as it is.
- The power deck keeps its 1 us ramp and 5 ns step. A 0.5 us ramp or a 20 ns step moved idd by 0.4 to 1.4 %, since a charge of about 1.25 pC drawn in one c15 falls in or out of the averaging window with the ramp, and the longer step lowers the logic current by 0.7 %.
- Not taken on convert: a 20 ns maximum step (no gain, the cap is rarely reached), and ngspice's `xtrtol`. With an XSPICE device in the deck ngspice lowers the truncation-error tolerance to 1. xtrtol 7 ran in 144 s but gave codes 16, 1008, 153, 870, 302, 725, 452 and 570, and xtrtol 2 converted 723 as 724 and 573 as 572 at ss_cold.

**Waveforms behind the new figures.** In a rerun of the stress deck at tt from the CI run of commit 808c7d6, the new row device_stress_typical (1.86556 V) is the bootswitch's bottom-plate PMOS at turn-off in the reset-assert case (19.632 us): the bottom plate dips to -64 mV while boost_b sits at 1.80 V, the event that sets the stress at ff_cold too. The codes of the nominal model run at tt behind sndr_typical, fitted to a sine, have an amplitude of 479.9 LSB and a residual of 0.325 LSB rms (0.77 LSB at worst), which gives the same 60.38 dB.

**Result.** In the CI run of a clean clone of commit 808c7d6 the rhosa configuration took 1209 s on eight cores (656 s of rows, 553 s of faults) and CI 20.6 min, and the runs added up to 103.9 minutes, 83.5 for the rows and 20.4 for the faults (README, run times). All 27 rows passed and five of the six faults were caught, as before. The longest run was the no_park fault's convert run at ff_hot, 9.0 min against 3.9 min for the same bench without the fault, and it set the length of the fault phase. Its cause was not looked into.

With the park dropped and its fault retired, the CI run of a clean clone of commit 90ae16d took 16.6 min on eight cores, the rhosa configuration 960 s (766 s of rows, 194 s of faults), and 109.0 run-minutes, about 99 for the rows and 10.0 for the faults, against the budget of 40 min and 320 run-minutes. Several runs passed the budgets set for them before the run, and the README gives them with the budgets raised to cover them. A second CI run, of commit 8746219, gave every figure again in 16.6 min and 113.3 run-minutes.

**The drawn core.** With the comparator and both arrays drawn, the CI run of a clean clone of commit 78151c4 took 1078 s, the rhosa configuration 1015 s (920 s of rows, 94 s of faults), and 128.2 run-minutes, against 16.6 min, 960 s and 109.0 run-minutes in the CI run of commit 90ae16d. The whole-converter benches thd, convert, model and stress took 1.2 to 1.35 times their earlier sums. A thd deck at tt rerun with `rusage all` beside the same deck on the schematic arrays, both at once, took the same number of time points and iterations (29,384 against 28,721 points, 136,025 against 137,763 iterations), and 386 against 254 s of device evaluation. The extracted arrays hold each wide driver as its drawn fingers, 147 transistors against 112 in the schematic, and the dummy ring adds 132 MIM units. Two 16 us cuts of that deck, one without the ring's units and one without the array's wiring capacitors, ran no faster than the full extracted deck. Which devices cost the rest was not found. The first sign-off of the drawn core (commit fef03fd) took 1376 s and 169.3 run-minutes while waveform reruns shared the machine, and gave the same 371 figures. The budget of 40 min and 320 run-minutes holds, and the README's table gives each bench's new budget.

**A slower machine.** The CI run of a clean clone of commit 5a72172 gave the worst figure of every row again, but took 2152 s and 253.3 run-minutes against 1078 s and 128.2 run-minutes for commit 78151c4, and most runs of the whole front end went past their budgets in the README. Those runs took 1.3 (power) to 2.3 times (convert) their earlier sums, while the offset search and the block benches kept their times. The track deck at tt alone, with nothing else running, took 1.2 min, against 0.8 min for the same deck on the earlier machine with eight runs at once. The cause is the machine, since the benches and the core did not change, and no run was cut. The totals still hold 40 min and 320 run-minutes, but at this speed two cores would need about 127 minutes for CI, so the whole-front-end benches need shorter decks or fewer runs before CI can count on a two-core machine.

