# RHOSA

RHOSA is a 10-bit, 1 MS/s fully differential SAR ADC for the SKY130 process, delivered as hard IP for the phase-current channels of a motor-control chip. The input is sampled on the bottom plates of two binary-weighted MIM arrays through bootstrapped switches while a common-mode switch holds the top plates at 0.9 V. A StrongARM comparator resolves one bit per 16 MHz clock cycle, and synchronous logic on sky130_fd_sc_hd runs the conversion, sixteen cycles a sample. The core runs from 1.71 to 1.89 V with references of 1.3 V and 0.5 V, so full scale is 1.6 Vppd and one LSB is 1.5625 mV.

```
 inp --100R--> rhosa_bootswitch P --bpp[9:0],bppd--> rhosa_cdac P --top_p--+--> rhosa_comparator --cmp--> rhosa_sar --> data[9:0], valid
                     ^ trk_p                        ^ dp[9:0], en_p        |         ^ clk_cmp            |
 inn --100R--> rhosa_bootswitch N --bpn[9:0],bpnd--> rhosa_cdac N --top_n--+         |                    +--> trk_cm, trk_in, clk_cmp,
                     ^ trk_n                        ^ dn[9:0], en_n        |                                   dac_en, dac_p, dac_n
                                                    rhosa_cmswitch (top_p, top_n to vcm while trk_cm is high)
 trk_p, trk_n = trk_in and not dac_en;  en_p, en_n = dac_en and both gate-low flags (off_p, off_n)
```

## Results

Every figure below comes from `signoff run` on each configuration in the CI run of a clean clone of commit 90ae16d on 2026-12-26, on eight cores. In the whole-converter configuration rhosa_bootswitch and rhosa_cmswitch are their extracted layouts (Magic, capacitance only), and rhosa_cdac, rhosa_comparator and the kit cells are their SPICE netlists. signoff's own table labels every row of that configuration "on the schematic" because some cells are netlists. Worst case over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot) where the row has them. Margin is the distance from the limit. The model's rows come from the real-number model, whose parameters each run takes from block simulations at the same corner and mismatch sample.

| Row | Limit | Figure | Where | Source | Margin | Status |
|---|---|---|---|---|---|---|
| thd_front_end | at most -66 dBc | -80.5 dBc | ss_cold (tt -111.4, ss_hot -92.0, ff_cold -107.4, ff_hot -95.7) | extracted switches, rest netlists | 14.5 dB | met |
| tracking | at most 0.5 LSB | 0.0048 LSB | ss_cold (tt 0.0032, ss_hot 0.0015, ff_cold 0.0030, ff_hot 0.0026) | extracted switches, rest netlists | 0.495 LSB | met |
| device_stress | at most 1.98 V | 1.966 V | ff_hot (tt 1.873, ss_cold 1.868, ss_hot 1.788, ff_cold 1.963) | extracted switches, rest netlists | 14 mV | met |
| dc_codes_typical | at most 2 LSB | 0 LSB | tt; codes 12, 1011, 150, 873, 300, 723, 450, 573 | extracted switches, rest netlists | 2 LSB | met |
| dc_codes | at most 2 LSB | 0 LSB | every corner; largest settling residue 0.0041 LSB at ss_hot | extracted switches, rest netlists | 2 LSB | met |
| supply_current | at most 200 uA | 18.4 uA | tt (analog 8.6 uA, logic 9.8 uA) | extracted switches, rest netlists | 182 uA | met |
| reference_current | none | 8.9 uA | tt | extracted switches, rest netlists | | measured |
| sndr | at least 56 dB | 59.95 dB | ff_hot, sample 3 of 8; 40 runs from 59.95 to 61.05 dB | model | 3.95 dB | met |
| sndr_stretch | at least 58 dB | 59.95 dB | as sndr | model | 1.95 dB | met (stretch, printed) |
| sfdr_stretch | at least 70 dB | 74.97 dB | ss_cold, sample 5 of 8; 40 runs from 74.97 to 80.48 dB | model | 4.97 dB | met (stretch, printed) |
| model_agreement | at most 1 LSB | 0 LSB | every corner, the eight codes of dc_codes | model beside extracted switches, rest netlists | 1 LSB | met |
| logic_bench | 0 | 0 failures | RTL and synthesised netlist around the model in Icarus | model and logic | 0 | met |
| logic_reset | 0 | 0 unknown outputs | as logic_bench | logic | 0 | met |
| logic_setup_slack | at least 0 ns | 0.931 ns | slow corner (ss, 100 C, 1.60 V Liberty), 5 % derate | routed logic | 0.931 ns | met |
| logic_hold_slack | at least 0 ns | 0.154 ns | fast corner (ff, -40 C, 1.95 V Liberty), 5 % derate | routed logic | 0.154 ns | met |
| logic_route_violations | 0 | 0 | the routed layout | routed logic | 0 | met |

The project's own rows, each judging one case of the design review or one block:

| Own row | Limit | Figure | Where | Source | Margin | Status |
|---|---|---|---|---|---|---|
| stress_previous_code (R1, S4) | at most 1.98 V | 1.966 V | ff_hot (ff_cold 1.963) | extracted switches, rest netlists | 14 mV | met |
| stress_input_edge (S2) | at most 1.98 V | 1.942 V | ff_cold (ff_hot 1.941) | extracted switches, rest netlists | 38 mV | met |
| stress_reset_assert (S1) | at most 1.98 V | 1.948 V | ff_cold (ff_hot 1.941) | extracted switches, rest netlists | 32 mV | met |
| device_stress_typical (R3) | at most 1.98 V | 1.873 V | tt | extracted switches, rest netlists | 107 mV | met |
| stress_logic_sequence (L1, P1) | at most 1.98 V | 1.948 V | ff_cold (tt 1.859, ss_cold 1.802, ss_hot 1.766, ff_hot 1.942) | convert bench, extracted switches, rest netlists | 32 mV | met |
| stress_over_range (P2) | at most 1.98 V | 1.942 V | ff_cold and ff_hot, pins at 0.4 and 1.4 V | over_range bench, extracted switches, rest netlists | 38 mV | met |
| stress_rails (P2) | at most 1.98 V | 1.996 V | ff_cold (ff_hot 1.986), pins at 0 V and vdda | over_range bench, extracted switches, rest netlists | -16 mV | missed, on signoff/pending after three recorded attempts |
| model_residue (P4) | at most 0.25 LSB | 0.0085 LSB | ss_hot (tt 0.0027, ss_cold 0.0064, ff_cold 0.0033, ff_hot 0.0044) | model beside extracted switches, rest netlists | 0.24 LSB | met |
| dc_codes_mismatch (P3) | at most 2 LSB | 8 LSB | ff_hot, sample 7 of 8 (tt 7, ss_cold 6, ss_hot 7, ff_cold 6); 21 of 40 runs over 2 LSB | model, mismatch | -6 LSB | missed (stretch, printed), on signoff/pending |
| sndr_typical | at least 56 dB | 60.45 dB | tt, nominal devices | model | 4.45 dB | met |
| reset_release_order, reset_overlap (S3) | 0 | 0 | synthesised netlist in Icarus | logic | 0 | met |
| comparator_decision_time (L3) | at most 10 ns | 3.65 ns | ss_cold | schematic | 6.35 ns | met |
| comparator_sense (L3) | 1 | 1 | every corner | schematic | | met |
| comparator_offset | at most 15 mV | 11.9 mV | ff_hot, sample 7 of 8 | schematic, mismatch | 3.1 mV | met |
| comparator_offset_mean, comparator_offset_sigma | none | -0.99 mV, 5.77 mV | tt, 8 samples (sigma 4.9 to 6.8 mV over the corners) | schematic, mismatch | | measured |
| comparator_noise (an estimate from .noise) | at most 0.5 mV | 0.276 mV | ff_hot (tt 0.206) | schematic | 0.224 mV | met |
| dac_dnl | at most 0.25 LSB | 0.123 LSB | ff_cold and ff_hot, sample 6 of 8 | schematic, mismatch | 0.127 LSB | met |
| dac_inl | at most 0.15 LSB | 0.076 LSB | ff_hot, sample 6 of 8 | schematic, mismatch | 0.074 LSB | met |
| cmswitch_ron (rhosa_cmswitch configuration) | at most 1000 ohm | 741 ohm | ss_cold | extracted | 259 ohm | met |
| bootswitch_vgs (rhosa_bootswitch configuration) | at least 0.85 VDD | 0.864 VDD | ff_hot | extracted | 0.014 VDD | met |

The limits of the comparator offset and of the DAC's DNL and INL are the project's own, and the reasons for them stand beside the rows in signoff/rhosa.toml. In that run rhosa_bootswitch and rhosa_cmswitch gave SIGNOFF PASS, and rhosa gave SIGNOFF OPEN. Of its 30 gating rows 29 passed, and stress_rails, whose three recorded attempts are in the design notes, stands on signoff/pending with its figure. The stretch row dc_codes_mismatch stands there too, because only an offset calibration can reach it. All five planted faults were caught. The two faults that move the model, comparator_small_pair (a minimum-size comparator input pair) and cdac_extra_unit (every bit of the DAC drawn with one unit too many), were both caught by sndr_typical, the same SNDR limit on a typical part, which reruns one model run. The fault no_park was retired with the park it deleted (design notes, "The park dropped").

Beside each transistor run the convert bench prints the model's front-end THD at 63/128 of fs from the hold error fitted at that corner: -80.88 dBc at ss_cold against -80.53 dBc from the thd bench, and -92.47 dBc against -92.02 dBc at ss_hot. At tt, ff_cold and ff_hot both read below -95 dBc, where the solver's own error counts.

## Drawn blocks

Both blocks are drawn by short Magic Tcl scripts under layout/, which place the kit's device generators and wire them with explicit paint commands. `make layout` builds the GDS into build/layout, and signoff checks DRC (KLayout and Magic), LVS (netgen) and extracts capacitance.

| Block | Area (um2) | Wiring (fF) | Picture | Planted layout fault |
|---|---|---|---|---|
| rhosa_bootswitch | 873.6 | 175.1 | doc/rhosa_bootswitch_layout.png | a missing contact on the boosted gate, caught by LVS |
| rhosa_cmswitch | 229.9 | 39.0 | doc/rhosa_cmswitch_layout.png | one side's vcm left open, caught by LVS |

The bootswitch's eleven bit switches share one poly gate bar, so the boosted gate net carries 4.65 fF of wiring against a boost capacitor of about 0.4 pF. The two halves of the cmswitch are mirrored about one axis with equal device orientation. Both sides of the converter use the same bootswitch layout. The DAC arrays and the comparator are not drawn.

## Runs outside CI

| Target | What it runs | Result |
|---|---|---|
| `make fft` | the whole converter on transistors at tt, with the logic through d_cosim, converting 128 points of a 1.5 Vppd sine at 63/128 of fs, split into 8 parallel runs of 16 conversions, each with its own supply ramp, reset release and one discarded conversion | SNDR 61.80 dB, SFDR 71.44 dB, THD -73.45 dBc, ENOB 9.97, the same in two runs: commit 7735581 (20.2 min on eight cores) and the decks of commit 8889bbf (102 min for each of the 8 runs, 813 CPU-minutes in all, sharing the cores at the lowest priority with CI), both on 2026-12-25, with the plates still parked on vrefp at c15 and the DAC drivers before they were put in step; not repeated since; the model's figures for the same input are in the datasheet |
| `make powerup` | vrefp, vrefn, vcm and the inputs applied before vdda ramps from 0 to 1.71 V over 10 us at tt, and again ramped with vdda (design review R4) | with vdda at 0 V the pins draw 47 mA from vrefp, 0.18 mA from vcm and 0.82 mA from inn; ramped with vdda, 7 uA at most; codes 12 and 1011 right after power-up in both (commit b125f57) |
| `make convergence` | thd and track at reltol 1e-3, 1e-4 and 1e-5, at tt and ss_cold | thd moves 0.04 dB (tt) and 0.28 dB (ss_cold) from 1e-3 to 1e-5, tracking 0.0005 LSB, so both stay at 1e-3 in CI; stress runs at 1e-4 (design notes) |
| `make crossings` | stress, track and convert at ss and 1.89 V, ff and 1.71 V, and each process with the other's passives | on commit b90e0f8 (the circuits of the CI run above): tracking and the eight codes hold at every crossing, and device stress reads at most 1.974 V, on the stress bench at ss, 1.89 V, -40 C with high passives (6.3 min on eight cores with `JOBS=8`, design notes). The run before the park was dropped read 1.987 V on the convert bench at ff, 1.89 V, -40 C with high passives |
| `make reference` | the convert bench at tt, then its transistor deck again with each reference pin through 2, 50 and 200 ohm and no decoupling (design review P6) | on the circuits of the CI run above (commit 4ec8cd7) every code exact at all three; settling residue 0.0010, 0.0010 and 0.0052 LSB; peak droop of vrefp 4.1, 77 and 179 mV, recovered within 0.2 mV 20 ns after the step (11.5 min, the three reruns side by side; datasheet, References). A first run on commit fbcf914, before the DAC drivers were put in step, read 0.0116 LSB and 151 mV at 200 ohm |
| `make flow` | the control logic through the kit's OpenROAD flow, as the flow bench does | in the flow bench of the CI run above, setup slack 0.932 ns (slow corner), hold slack 0.149 ns (fast corner), no route violations, 2.8 min on two threads |
| `make plots` | the model bench at tt, a ramp through the model, and the record of `make fft`, drawn into doc/ | the datasheet's three curves, drawn on 2026-12-25 from the second FFT record, in 6.5 min while the script still ran all eight model samples at tt; it now runs two |
| `make layout-png` | the two layout pictures from the built GDS | committed in doc/ |

## Usage

The main job converts the eight DC inputs of the specification on the whole converter at the typical corner, with the logic in Verilator through d_cosim, and then runs the real-number model on the same inputs. It prints the largest code error, settling residue, device stress and code difference from the model, and the run's command.log under build/signoff/rhosa.sim.convert lists every code of both:

    make convert

The tests (spectrum, linearity and model code, the logic bench's reader, logic sequence, gate-netlist converter):

    make test

Each builds what it needs first on a fresh clone: `make convert` runs `make all` (the co-simulation library, the gate-level netlist of the logic, the generated sources and the two layouts), and `make test` the gate-level netlist that the reset tests read. The datasheet is doc/datasheet.md.

## Sign-off

The project is judged by `signoff`, the sign-off tool installed on the machine; it is needed to run the benches and is not part of this repository. Magic, netgen and KLayout, which it calls for the drawn blocks, come with the machine too, as do OpenROAD and OpenROAD-flow-scripts (the flow bench), Icarus Verilog (the model and logic benches) and Verilator (d_cosim). Three configurations are signed off:

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/rhosa.toml | models | every row of the specification, the project's own rows, and the planted faults inverted_trk (tracking and device_stress_typical), trial_shift (logic_bench), comparator_small_pair and cdac_extra_unit (both sndr_typical) |
| signoff/rhosa_bootswitch.toml | analog | DRC, LVS and the boost ratio on the extracted bootswitch, and its planted layout fault |
| signoff/rhosa_cmswitch.toml | analog | DRC, LVS and the on-resistance on the extracted cmswitch, and its planted layout fault |

signoff/rhosa_comparator.limits.toml and signoff/rhosa_cdac.limits.toml are the locked corners of the two blocks still to be drawn, and no configuration includes them yet. Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which CI prints.

Run times, one ngspice thread a run, in minutes, from the CI run above (commit 90ae16d), with up to eight runs at once on eight cores, as `../shared/tools/run-times` sums them from the run folders. Each is the wall time of its run, which is longer than the same run alone when the machine is full. A bench's figure at a corner is one run, or the sum over the mismatch samples where its rows have them. The budget of a run was first set from runs of the changed decks alone or two at a time on the same machine (design notes, "Sign-off run time"), and over_range's from its runs alone (0.8 to 1.2 min). Where a bench ran past it in that CI run, the budget was raised to cover the run, as the second column of budgets shows.

| Bench | What it runs | Budget a run | Budget after | tt | ss_cold | ss_hot | ff_cold | ff_hot | Sum |
|---|---|---|---|---|---|---|---|---|---|
| thd | front end, 128 held samples, spectrum post script | 4.5 | 6.5 | 4.2 | 4.0 | 4.0 | 6.2 | 4.2 | 22.6 |
| convert | whole converter with the logic through d_cosim, eight codes, device stress and the comparator's input before bit 0, then the model's block runs and the model on the same codes | 4.5 | 5.5 | 5.2 | 5.2 | 4.7 | 5.0 | 5.3 | 25.4 |
| power | whole converter with the logic as kit cells at transistor level | 6 | 7 | 6.4 | | | | | 6.4 |
| stress | front end through the cases of the design review, reltol 1e-4 | 2 | 2 | 1.7 | 1.6 | 1.6 | 1.7 | 1.6 | 8.2 |
| over_range | front end with the pins at 0.4 and 1.4 V and at the rails, one search conversion each way, reltol 1e-4 | 1.5 | 1.5 | | | | 0.9 | 1.0 | 1.9 |
| track | front end, four full-scale steps | 0.6 | 1 | 0.7 | 0.5 | 0.5 | 0.8 | 0.6 | 3.1 |
| model | DAC weights, comparator offset and noise, the 10-conversion front-end fit, then 1024 points of the model and the eight DC inputs; 8 mismatch samples a corner, and the nominal run at tt | 0.6 | 1 | 5.2 | 4.4 | 4.3 | 5.4 | 5.9 | 25.2 |
| comparator_offset | offset search, 8 mismatch samples a corner | 0.1 | 0.1 | 0.8 | 0.8 | 0.8 | 0.8 | 0.8 | 4.0 |
| comparator, comparator_noise, cdac_weights | the comparator and the DAC's bit weights alone, the weights on 8 mismatch samples a corner | 0.1 | 0.1 | 0.2 | 0.1 | 0.2 | 0.1 | 0.2 | 0.8 |
| logic, reset, flow | the RTL and netlist around the model in Icarus, the reset testbench, the OpenROAD flow on two threads | 0.5, 0.1, 3 | 0.5, 0.1, 3 | 0.2, 0.0, 1.7 | | | | | 1.9 |
| fault inverted_trk_track | track with trk inverted | 0.6 | 2 | 1.2 | 0.5 | 1.4 | 1.6 | 1.2 | 5.9 |
| fault inverted_trk_stress | stress at tt with trk inverted (device_stress_typical) | 2 | 2.5 | 2.2 | | | | | 2.2 |
| faults comparator_small_pair_sndr, cdac_extra_unit_sndr | one nominal model run at tt each (sndr_typical) | 0.6 | 1 | 0.8, 0.8 | | | | | 1.6 |
| fault trial_shift_logic | the logic bench with the trial bit shifted | 0.5 | 0.5 | 0.3 | | | | | 0.3 |

The runs add up to 109.0 minutes, about 99 for the rows (the two drawn blocks' configurations among them, 0.5) and 10.0 for the faults, against the budget of 320 run-minutes. The rhosa configuration took 960 s (766 s for the rows and 194 s for the faults) and the whole of CI 995 s (16.6 min) on eight cores, with an empty HOME, against 40 minutes. These runs passed the budgets set before the run: thd at ff_cold, convert at every corner, power, track at tt and ff_cold, the model's runs at the fast corners (up to 0.9 min at ff_hot), and seven fault runs (inverted_trk_track at four corners, up to 1.6 min, inverted_trk_stress and both model faults). The track runs of inverted_trk_track took up to twice their rows' runs, and the cause was not looked into. The cdac and cmswitch benches are listed in the configuration but no row reads them, so signoff does not run them. A second CI run, on a clean clone of commit 8746219 (changes to the documents and to the gathering of `make crossings` since 90ae16d), gave every figure of the first exactly, in 994 s (16.6 min) and 113.3 run-minutes. A third, of commit a1efad6 (the stress and over_range benches sharing one figure block, scripts and documents), gave every figure again in 955 s (15.9 min) and 109.8 run-minutes. In it convert ran 5.7 to 5.9 min at tt, ss_cold and ff_cold against its raised budget of 5.5, and stress 2.2 and 2.3 min at ss_cold and ss_hot against 2, so run-to-run spread on a full machine is about a tenth of a run. By an estimate from these sums, not a run, a machine with two cores would take about 50 minutes for the rows and 5 for the faults at these speeds.

Against the CI run of commit 808c7d6 (103.9 run-minutes, 20.6 min), the planted fault no_park left with the park (13.8 run-minutes), the over_range bench came in (1.9), and the convert and model benches grew by 4.4 and 3.1 run-minutes. Both gained a little work (the comparator's input before bit 0, the eight DC inputs on every sample), and how much of the growth is that work and how much is the machine was not measured. The sign-off of commit f0a3c26 had taken 112 min on eight cores and 650 run-minutes on a slower machine, and the landed main 62 min and 307 run-minutes on a faster one, before the faults were aimed at one-corner rows and the solver and start-up changes of the design notes were made. No row, corner, sample count or limit was dropped or eased.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One block a file: rhosa_bootswitch, rhosa_cmswitch, rhosa_cdac (generated by scripts/gen_cdac.tcl), rhosa_comparator, and rhosa_analog, which wires both sides and the kit buffers |
| layout/ | Magic Tcl scripts of rhosa_bootswitch and rhosa_cmswitch |
| rtl/ | rhosa_sar and its d_cosim wrapper |
| model/ | The real-number model of the analog core (rhosa_core.sv) and its conversion harness |
| flow/ | config.mk, SDC, post-CTS hook and report script of the OpenROAD flow of rhosa_sar |
| benches/ | ngspice decks; the command benches convert, model, logic and reset with their Icarus testbenches; *.stim.inc and stress.probes.inc are generated by scripts/stimulus.tcl and scripts/stress_probes.tcl |
| tcl/ | Spectrum and linearity code, the model's deck assembly and fit, the gate-netlist converter, and the runners of the reset and logic testbenches |
| scripts/ | Generators, the flow script, the FFT, power-up, crossing, reference and convergence runs, the datasheet's data and plots, and the layout picture script |
| tests/ | Tests (tcltest), their cases and the planted faults |
| signoff/ | Sign-off configurations, the locked limits, the pending list, and the configurations of the FFT, power-up, crossing and convergence runs |
| doc/ | Datasheet, design review table, design notes, the datasheet's curves and the layout pictures |
