# Design notes

## Departures from the architecture

- **Gate-low flag on the bootswitch.** rhosa_bootswitch has one port more than the architecture lists, `off`, which is high once the boosted gate has been pulled to ground. In rhosa_analog the drivers of both arrays are enabled by `dac_en` and both flags together (`sky130_fd_sc_hd__and3_2`), so a reset asserted during boosted tracking cannot start the drivers while a gate is still near 3 V. The flag is taken from the cascode's lower node through a low-threshold inverter, so it rises only when the gate is nearly at ground.
- **Input switches gated by dac_en.** Each side's `trk` is `trk_in` and not `dac_en` (`sky130_fd_sc_hd__and2b_1`). dac_en falls on the same clock edge that raises trk_in, and the gate keeps the switches open until the drivers are released.
- **Parking on VREFP.** After bit 0 is taken in c15, and during reset, the logic closes trk_cm and drives every bottom plate of both arrays to VREFP (dac_p = dac_n = all ones) until c0. Every tracking phase therefore starts from the same plate pattern, whatever the previous code. Reset parks the plates the same way instead of driving code 0. The reason is below under the source-follower stall.
- **Reset synchroniser.** rst_n asserts asynchronously and is released through two flops on the rising clock edge, so a c15 falling edge always comes before the first c0.
- **Two output vectors for d_cosim.** The wrapper rhosa_sar_cosim has one input vector and two output vectors, `result` (valid and data) and `drive` (the controls of the analog core). The glue code that `ngspice vlnggen` compiles reads each output bit with a 32-bit shift, so in a test vector of 35 bits, bits 32 to 34 came out as copies of bits 0 to 2. The Makefile checks the port list of the built library against the one benches/logic.inc expects.
- **Buffers.** Every logic output that reaches an analog block passes a `sky130_fd_sc_hd__buf_2` (or the and2b/and3 gates above) inside rhosa_analog.

## Failures met and their fixes

**Source-follower stall before the boost.** With its gate at VDD, a bit switch whose plate sits at 0.5 V below a 1.3 V input is a source follower. In a single-block run at ff_hot the MSB plate rose only from 0.5 V to 0.87 V in the 15 ns before the boost, so the boost would have put about 2.1 V across gate and plate. Lengthening the delay trades directly against tracking time. Parking every plate on VREFP before tracking removes the case: a plate then only has to fall towards the input, and an NMOS with its gate at VDD pulls a plate down at full drive.

**Turn-off overstress from a fast bottom plate.** In the first stress run at tt (2.06 V) the boost capacitor's bottom plate was grounded within 0.3 ns at turn-off. The top plate followed at once, but the gate, which is discharged into the top plate through the pass PMOS, lagged by 0.4 V, and the pass node followed the bottom plate. The gate-drain voltage of the pass PMOS reached 2.06 V. The bottom plate is now discharged by a weak device (0.42/0.5 um), so the gate keeps up with the top plate.

**Bottom plate pulled below ground.** With only the weak device holding it, the bottom plate was pulled to -0.47 V at ff_hot when the gate charged from the top plate in the first step, and to -0.1 V at turn-off when the cascode pulled the gate and top plate down. Both put more than 1.98 V across the bottom-plate PMOS. A strong hold device (4 um) now grounds the bottom plate during the first step only, the pass NMOS is long (0.5 um) so that pass rises before the top plate is pulled down, and the gate pull-down is gentler (0.42/0.3 um). The stress at ff_hot fell from 2.36 V to 1.98 V.

**Kicks above the rail.** The `lift` edge at turn-on kicked the pass node 0.1 V above VDD while the gate sat slightly below ground (2.01 V at ff_hot), and the cascode's lower node kicked the flag inverter's output above VDD when the gate boosted. Small MOS capacitors on both nodes damp the kicks.

**Device stress at ff_cold, three recorded attempts.** In the first whole sign-off run (schematic) the stress bench read 2.052 V at ff_cold against the specification's 1.98 V. Attempt 1: the stack nodes between the two series PMOS of the phase decode (first_a, boost_a, drop_a) floated while both devices were off and were kicked above vdd; a 1 x 1 um NMOS capacitor on each brought the figure to 2.005 V (`signoff sim signoff/rhosa.toml stress --corner ff_cold`). The worst device was then the second delay stage: when slow1_b falls, the channel charge of the long devices xd4n and xd4p kicks slow2 to -0.12 V while it sits at ground, where its NMOS delay capacitor is not inverted. Attempt 2: a 1 x 1 um PMOS capacitor on slow2, inverted while slow2 is low, gave 1.985 V at ff_cold and 1.961 V at ff_hot (slow2 still reaches -0.095 V). Attempt 3: the NMOS delay capacitor replaced by a 3 x 3 um PMOS one gave 1.983 V, but the node then has little capacitance when high: the rising slow1_b edge kicked slow2 to 1.98 V and it fell within a nanosecond, so `late` no longer held the gate pull-down back at turn-off. The design keeps attempt 2; the whole sign-off run of 2026-12-24 read 1.985 V at ff_cold, 1.961 V at ff_hot and at most 1.889 V at the other corners. The stress bench also prints the same worst over the window of each case (power-up, previous code, input edge, reset assertion), which the project's own rows judge; at ff_cold each window read between 1.982 V and 1.985 V (`signoff sim signoff/rhosa.toml stress --corner ff_cold`), and in a direct ngspice run of that deck with the delay node's two pairs printed beside the window maximum, the largest voltage in every window was across the PMOS between slow2 and vdda. The row and the three own stress rows stay on the pending list with their figures; a capacitor on slow2 that is inverted at both rails (NMOS and PMOS of equal size, with shorter delay devices to keep the delay) is the next step, to be taken with the tuning across corners.

**Device stress, the delay cell rebuilt.** The capacitor attempts above could not stop the kick, because its source was the channel charge of the long switching devices themselves. The delay cell was rebuilt, and its attempts are counted afresh. Every figure below is from the schematic, in `signoff sim signoff/rhosa.toml stress` runs at the corner named.

- Attempt 1 made each delay stage a minimum-length inverter, starved through a separate long device whose gate sits on a rail, with an NMOS and a PMOS capacitor on each slow node. slow1 and slow2 then stayed within 8 mV of the rails, and ff_cold read 1.962 V. The worst device became the pass PMOS at the first tracking edge. The `lift` edge kicked pass 50 mV above vdda while the channel charge of the gate pull-down (0.42/0.3 um) held the gate 22 mV below ground.
- Attempt 2 split the pull-down the same way, as a short switch over a long starving device with its gate on vdd. It also doubled the pass node's MOS capacitor, put NMOS capacitors on the starved inverters' source nodes (kicked 65 mV above vdda) and a PMOS capacitor on `first`, and doubled the capacitors on first_a and on the flag node. ff_cold read 1.940 V. The worst device was then the flag inverter, whose long PMOS (0.42/1 um) kicked `low` 52 mV above vdda when the gate boosted.
- Attempt 3 split that PMOS into a short device over a long starving one. ff_cold read 1.939 V, but ff_hot read 1.975 V. There, at the boost edge, the heavier pass node lagged the bottom plate by 0.26 V, and the pass PMOS saw 1.975 V. Narrower bottom-plate input devices (xbot_n 0.5 um, xbot_p 1 um) slow the bottom plate's rise to what pass can follow. The two rejected sizes were run as variants of the stress deck at both fast corners (1.956 V at ff_hot with the pass capacitor at its old size). The design keeps attempt 3 with the narrow devices: 1.939 V at ff_cold, 1.937 V at ff_hot, 1.855 V at tt, 1.837 V at ss_cold and 1.764 V at ss_hot. The turn-on delay from trk to late is 9.2 to 9.5 ns at ff_cold and 12.1 to 12.5 ns at ff_hot, and the boost is at least 0.90 VDD at every corner.

**Device stress at the tighter tolerance.** The stress bench ran at ngspice's default reltol of 1e-3 until the kicks above were chased. A copy of the ff_cold deck at reltol 1e-4 read 2.000 V on the same design, and at 1e-5 it read 2.006 V. The worst node was trk at the bootswitch input, the output of the kit's and2b_1, which the Miller kick of its own input edge drove 110 mV above vdda, because it drives only small gates. trk_b and lift did the same by 50 to 80 mV. The default tolerance had smoothed these edges over. We loaded trk, trk_b and lift with an NMOS and a PMOS capacitor each, so each is loaded at both rails, and the stress bench now runs at reltol 1e-4. At that tolerance the figures are 1.974 V at ff_cold, 1.966 V at ff_hot, 1.878 V at tt, 1.827 V at ss_cold and 1.821 V at ss_hot. The row is met, but the aim of 1.95 V is not, and the worst device at ff_cold is now the bottom-plate PMOS. At turn-off the gate pull-down drags the boost capacitor's top plate down by 90 mV before pass has risen, which takes the bottom plate 87 mV below ground.

The remaining dips are below the delay cell. The gate itself dips 46 mV below ground when the drivers move the plates at c5, through the bit switches' gate-drain capacitance. We accepted that, since it is the boosted gate and the figure holds 40 mV inside the specification's limit.

**Waveform reruns need signoff's start-up file.** A copy of the ff_hot stress deck rerun with plain ngspice read 1.937 V where the sign-off run had read 1.975 V. The difference was the start-up file that signoff writes beside its runs (one thread, `ngbehavior=hsa` and others). With `SPICE_USERINIT_DIR` pointing at that file, the rerun gave 1.975 V again and showed the pass lag above. Every rerun now uses it.

**Bench variable names.** ngspice's control language read `$&case_index` inside a vector index as `$&case` followed by `_index`, and the first case-window run of the stress bench gave no window figures. The index variable is now `slot`, with no underscore.

**Trapezoidal ringing.** With ngspice's default trapezoidal integration the bootstrap's sub-nanosecond turn-off edges rang from step to step, showing false overstress of 2.06 V, and one stress run stopped with "timestep too small" on a comparator input device. Every bench now runs with Gear integration, set once in the sign-off configuration.

**Time step capped by the print step.** A `.tran 0.1n` line caps ngspice's internal step at 0.1 ns, which made the stress bench ten times slower than needed. The benches use a 1 ns print step and a 5 ns maximum step, and the sources' breakpoints still place a point on every edge.

**Counter flip in the gate-level logic.** With trapezoidal integration and a 5 ns maximum step, the transistor-level counter of the synthesised logic once jumped from 13 to 15 about 0.9 ns after a clock edge. Gear integration, or 0.1 ns steps, counted correctly, so the flip was numerical. Gear is now set for every bench.

**Comparator latch loading.** The SR latch of NAND gates, driven directly from the StrongARM's regeneration nodes, loaded them unequally depending on its state, and with alternating 0.1 mV inputs the comparator stuck on one answer. Two inverters per side now buffer the regeneration nodes.

**Simulator tolerance against 0.2 mV decisions.** At ngspice's default tolerances the comparator bench decided every 0.2 mV input wrongly. The comparator bench runs at reltol = 1e-5 and vntol = 1e-9, the cdac bench at reltol = 1e-4, and the convert bench at reltol = 1e-4, where the LSB decisions are half an LSB from their thresholds.

**cmswitch sizing.** Sizing the LVT NMOS from a 1 um test device overestimated its resistance three times (49 kohm um at W = 1 against 14.5 kohm um at W = 10 to 16). The LVT PMOS is not off at ss_cold, as the architecture assumed, but gives 3.8 kohm at W = 7.
