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

Every figure below comes from `signoff run` on each configuration in the CI run of a clean clone of commit 808c7d6 on 2026-12-26, on eight cores. In the whole-converter configuration rhosa_bootswitch and rhosa_cmswitch are their extracted layouts (Magic, capacitance only), and rhosa_cdac, rhosa_comparator and the kit cells are their SPICE netlists. signoff's own table labels every row of that configuration "on the schematic" because some cells are netlists. Worst case over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot) where the row has them. Margin is the distance from the limit. The model's rows come from the real-number model, whose parameters each run takes from block simulations at the same corner and mismatch sample.

| Row | Limit | Figure | Where | Source | Margin | Status |
|---|---|---|---|---|---|---|
| thd_front_end | at most -66 dBc | -80.5 dBc | ss_cold (tt -111.1, ss_hot -92.1, ff_cold -106.2, ff_hot -100.9) | extracted switches, rest netlists | 14.5 dB | met |
| tracking | at most 0.5 LSB | 0.0034 LSB | tt (ss_cold 0.0019, ss_hot 0.0013, ff_cold 0.0033, ff_hot 0.0028) | extracted switches, rest netlists | 0.497 LSB | met |
| device_stress | at most 1.98 V | 1.963 V | ff_cold (tt 1.866, ss_cold 1.862, ss_hot 1.782, ff_hot 1.941) | extracted switches, rest netlists | 17 mV | met |
| dc_codes_typical | at most 2 LSB | 0 LSB | tt; codes 12, 1011, 150, 873, 300, 723, 450, 573 | extracted switches, rest netlists | 2 LSB | met |
| dc_codes | at most 2 LSB | 0 LSB | every corner; largest settling residue 0.0047 LSB at ss_hot | extracted switches, rest netlists | 2 LSB | met |
| supply_current | at most 200 uA | 18.8 uA | tt (analog 8.7 uA, logic 10.1 uA) | extracted switches, rest netlists | 181 uA | met |
| reference_current | none | 16.0 uA | tt | extracted switches, rest netlists | | measured |
| sndr | at least 56 dB | 59.87 dB | ff_hot, sample 8 of 8; 40 runs from 59.87 to 61.02 dB | model | 3.87 dB | met |
| sndr_stretch | at least 58 dB | 59.87 dB | as sndr | model | 1.87 dB | met (stretch, printed) |
| sfdr_stretch | at least 70 dB | 76.46 dB | ss_cold, sample 2 of 8; 40 runs from 76.46 to 80.10 dB | model | 6.46 dB | met (stretch, printed) |
| model_agreement | at most 1 LSB | 0 LSB | every corner, the eight codes of dc_codes | model beside extracted switches, rest netlists | 1 LSB | met |
| logic_bench | 0 | 0 failures | RTL and synthesised netlist around the model in Icarus | model and logic | 0 | met |
| logic_reset | 0 | 0 unknown outputs | as logic_bench | logic | 0 | met |
| logic_setup_slack | at least 0 ns | 0.932 ns | slow corner (ss, 100 C, 1.60 V Liberty), 5 % derate | routed logic | 0.932 ns | met |
| logic_hold_slack | at least 0 ns | 0.149 ns | fast corner (ff, -40 C, 1.95 V Liberty), 5 % derate | routed logic | 0.149 ns | met |
| logic_route_violations | 0 | 0 | the routed layout | routed logic | 0 | met |

The project's own rows, each judging one case of the design review or one block:

| Own row | Limit | Figure | Where | Source | Margin | Status |
|---|---|---|---|---|---|---|
| stress_previous_code (R1, S4) | at most 1.98 V | 1.963 V | ff_cold | extracted switches, rest netlists | 17 mV | met |
| stress_input_edge (S2) | at most 1.98 V | 1.962 V | ff_cold | extracted switches, rest netlists | 18 mV | met |
| stress_reset_assert (S1) | at most 1.98 V | 1.963 V | ff_cold | extracted switches, rest netlists | 17 mV | met |
| device_stress_typical (R3) | at most 1.98 V | 1.866 V | tt | extracted switches, rest netlists | 114 mV | met |
| stress_logic_sequence (L1) | at most 1.98 V | 1.965 V | ff_cold (ff_hot 1.950) | convert bench, extracted switches, rest netlists | 15 mV | met |
| sndr_typical | at least 56 dB | 60.38 dB | tt, nominal devices | model | 4.38 dB | met |
| reset_release_order, reset_overlap (S3) | 0 | 0 | synthesised netlist in Icarus | logic | 0 | met |
| comparator_decision_time (L3) | at most 10 ns | 3.65 ns | ss_cold | schematic | 6.35 ns | met |
| comparator_sense (L3) | 1 | 1 | every corner | schematic | | met |
| comparator_offset | at most 15 mV | 11.9 mV | ff_hot, sample 7 of 8 | schematic, mismatch | 3.1 mV | met |
| comparator_offset_mean, comparator_offset_sigma | none | -0.99 mV, 5.77 mV | tt, 8 samples (sigma 4.9 to 6.8 mV over the corners) | schematic, mismatch | | measured |
| comparator_noise (an estimate from .noise) | at most 0.5 mV | 0.276 mV | ff_hot (tt 0.206) | schematic | 0.224 mV | met |
| dac_dnl | at most 0.25 LSB | 0.123 LSB | ff_cold, sample 6 of 8 | schematic, mismatch | 0.127 LSB | met |
| dac_inl | at most 0.15 LSB | 0.076 LSB | ff_cold, sample 6 of 8 | schematic, mismatch | 0.074 LSB | met |
| cmswitch_ron (rhosa_cmswitch configuration) | at most 1000 ohm | 741 ohm | ss_cold | extracted | 259 ohm | met |
| bootswitch_vgs (rhosa_bootswitch configuration) | at least 0.85 VDD | 0.865 VDD | ff_hot | extracted | 0.015 VDD | met |

The limits of the comparator offset and of the DAC's DNL and INL are the project's own, and the reasons for them stand beside the rows in signoff/rhosa.toml. In that run rhosa_bootswitch and rhosa_cmswitch gave SIGNOFF PASS, and rhosa gave SIGNOFF OPEN: all 27 rows passed, five of the six planted faults were caught, and the one that was not stands on signoff/pending as a listed miss. That is no_park, which deletes the park from the logic. On this bootswitch the stress reads the same with or without it (1.965 V at ff_cold and 1.942 V at ff_hot with the fault). The two faults that move the model, comparator_small_pair (a minimum-size comparator input pair, whose noise estimate rises to 0.865 mV) and cdac_extra_unit (every bit of the DAC drawn with one unit too many), were both caught by sndr_typical, the same SNDR limit on a typical part, which reruns one model run. The design notes give the runs behind them.

Beside each transistor run the convert bench prints the model's front-end THD at 63/128 of fs from the hold error fitted at that corner: -80.85 dBc at ss_cold against -80.47 dBc from the thd bench, and -92.05 dBc against -92.08 dBc at ss_hot. At tt, ff_cold and ff_hot both read below -99 dBc, where the solver's own error counts.

## Drawn blocks

Both blocks are drawn by short Magic Tcl scripts under layout/, which place the kit's device generators and wire them with explicit paint commands. `make layout` builds the GDS into build/layout, and signoff checks DRC (KLayout and Magic), LVS (netgen) and extracts capacitance.

| Block | Area (um2) | Wiring (fF) | Picture | Planted layout fault |
|---|---|---|---|---|
| rhosa_bootswitch | 873.6 | 173.8 | doc/rhosa_bootswitch_layout.png | a missing contact on the boosted gate, caught by LVS |
| rhosa_cmswitch | 229.9 | 39.0 | doc/rhosa_cmswitch_layout.png | one side's vcm left open, caught by LVS |

The bootswitch's eleven bit switches share one poly gate bar, so the boosted gate net carries 4.65 fF of wiring against a boost capacitor of about 0.4 pF. The two halves of the cmswitch are mirrored about one axis with equal device orientation. Both sides of the converter use the same bootswitch layout. The DAC arrays and the comparator are not drawn.

## Runs outside CI

| Target | What it runs | Result |
|---|---|---|
| `make fft` | the whole converter on transistors at tt, with the logic through d_cosim, converting 128 points of a 1.5 Vppd sine at 63/128 of fs, split into 8 parallel runs of 16 conversions, each with its own supply ramp, reset release and one discarded conversion | SNDR 61.80 dB, SFDR 71.44 dB, THD -73.45 dBc, ENOB 9.97, the same in two runs: commit 7735581 (20.2 min on eight cores) and the decks of commit 8889bbf (102 min for each of the 8 runs, 813 CPU-minutes in all, sharing the cores at the lowest priority with CI), both on 2026-12-25; the model's figures for the same input are in the datasheet |
| `make powerup` | vrefp, vrefn, vcm and the inputs applied before vdda ramps from 0 to 1.71 V over 10 us at tt, and again ramped with vdda (design review R4) | with vdda at 0 V the pins draw 47 mA from vrefp, 0.18 mA from vcm and 0.82 mA from inn; ramped with vdda, 7 uA at most; codes 12 and 1011 right after power-up in both (commit b125f57) |
| `make convergence` | thd and track at reltol 1e-3, 1e-4 and 1e-5, at tt and ss_cold | thd moves 0.04 dB (tt) and 0.28 dB (ss_cold) from 1e-3 to 1e-5, tracking 0.0005 LSB, so both stay at 1e-3 in CI; stress runs at 1e-4 (design notes) |
| `make crossings` | stress, track and convert at ss and 1.89 V, ff and 1.71 V, and each process with the other's passives | on commit 79039df, with the park dropped: tracking and the eight codes hold at every crossing, and device stress reads at most 1.973 V, on the stress and convert benches at ss, 1.89 V, -40 C with high passives (17 min with `JOBS=3`, design notes). The run before, with the park, read 1.987 V on the convert bench at ff, 1.89 V, -40 C with high passives |
| `make reference` | the convert bench at tt, then its transistor deck again with each reference pin through 2, 50 and 200 ohm and no decoupling (design review P6) | on commit fbcf914 every code exact at all three; settling residue 0.0013, 0.0013 and 0.0116 LSB; peak droop of vrefp 3.4, 64 and 151 mV, recovered before the next comparator edge (10.6 min, the three reruns side by side; datasheet, References) |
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
| signoff/rhosa.toml | models | every row of the specification, the project's own rows, and the planted faults inverted_trk (tracking and device_stress_typical), no_park (stress_logic_sequence, a listed miss), trial_shift (logic_bench), comparator_small_pair and cdac_extra_unit (both sndr_typical) |
| signoff/rhosa_bootswitch.toml | analog | DRC, LVS and the boost ratio on the extracted bootswitch, and its planted layout fault |
| signoff/rhosa_cmswitch.toml | analog | DRC, LVS and the on-resistance on the extracted cmswitch, and its planted layout fault |

Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which CI prints.

Run times, one ngspice thread a run, in minutes, from the CI run above (commit 808c7d6), with up to eight runs at once on eight cores, as `../shared/tools/run-times` sums them from the run folders. Each is the wall time of its run, which is longer than the same run alone when the machine is full. The budget of a run was set before that CI run from runs of the changed decks alone or two at a time on the same machine (design notes, "Sign-off run time"). A bench's figure at a corner is one run, or the sum over the mismatch samples where its rows have them.

| Bench | What it runs | Budget a run | tt | ss_cold | ss_hot | ff_cold | ff_hot | Sum |
|---|---|---|---|---|---|---|---|---|
| thd | front end, 128 held samples, spectrum post script | 4.5 | 4.2 | 3.6 | 3.0 | 5.1 | 4.1 | 20.0 |
| convert | whole converter with the logic through d_cosim, eight codes, device stress, then the model's block runs and the model on the same codes | 4.5 | 4.2 | 4.6 | 3.9 | 4.4 | 3.9 | 21.0 |
| power | whole converter with the logic as kit cells at transistor level | 6 | 4.9 | | | | | 4.9 |
| stress | front end through the cases of the design review, reltol 1e-4 | 2 | 1.3 | 1.4 | 1.4 | 2.0 | 1.6 | 7.7 |
| track | front end, four full-scale steps | 0.6 | 0.5 | 0.4 | 0.3 | 0.5 | 0.4 | 2.1 |
| model | DAC weights, comparator offset and noise, the 10-conversion front-end fit, then 1024 points of the model; 8 mismatch samples a corner, and the nominal run at tt | 0.6 | 4.5 | 4.0 | 4.4 | 5.1 | 4.1 | 22.1 |
| comparator_offset | offset search, 8 mismatch samples a corner | 0.1 | 0.8 | 0.8 | 0.8 | 0.8 | 0.8 | 4.0 |
| comparator, comparator_noise, cdac_weights | the comparator and the DAC's bit weights alone, the weights on 8 mismatch samples a corner | 0.1 | 0.2 | 0.2 | 0.3 | 0.3 | 0.2 | 1.2 |
| logic, reset, flow | the RTL and netlist around the model in Icarus, the reset testbench, the OpenROAD flow on two threads | 0.5, 0.1, 3 | 0.2, 0.0, 1.5 | | | | | 1.7 |
| fault inverted_trk_track | track with trk inverted | 0.6 | 0.3 | 0.8 | 0.9 | 0.9 | 0.9 | 3.8 |
| fault inverted_trk_stress | stress at tt with trk inverted (device_stress_typical) | 2 | 1.4 | | | | | 1.4 |
| fault no_park_stress | convert without the park, at the fast corners (stress_logic_sequence) | 4.5 | | | | 4.8 | 9.0 | 13.8 |
| faults comparator_small_pair_sndr, cdac_extra_unit_sndr | one nominal model run at tt each (sndr_typical) | 0.6 | 0.5, 0.5 | | | | | 1.0 |
| fault trial_shift_logic | the logic bench with the trial bit shifted | 0.5 | 0.3 | | | | | 0.3 |

The runs add up to 103.9 minutes, 83.5 for the rows (the two drawn blocks' configurations among them, under a minute) and 20.4 for the faults, against 200 CPU-minutes. The rhosa configuration took 1209 s (656 s for the rows and 553 s for the faults) and the whole of CI 1238 s (20.6 min) on eight cores, with an empty HOME, against 40 minutes. Four benches ran past their budget. thd took 5.1 min at ff_cold against 4.5, convert 4.6 min at ss_cold against 4.5, and four model runs 0.7 min against 0.6. The no_park fault's convert run at ff_hot took 9.0 min, against 3.9 min for the same bench without the fault. Its cause was not looked into, and that run alone set the length of the fault phase. The cdac and cmswitch benches are listed in the configuration but no row reads them, so signoff does not run them. A second CI run, on a clean clone of commit ae6ef80 (changes to the documents and one deck comment since 808c7d6), gave every figure of the first exactly, in 1126 s (18.8 min) and 96.7 run-minutes. By an estimate from these sums, not a run, a machine with two cores would take about 42 minutes for the rows and 14 for the faults at these speeds.

Before this run the sign-off of commit f0a3c26 had taken 112 min on eight cores and 650 run-minutes on a slower machine, and the landed main 62 min and 307 run-minutes on a faster one. The cuts were the faults aimed at one-corner rows, and the solver and start-up changes of the design notes. No row, corner, sample count or limit was dropped or eased, and two own rows were added (device_stress_typical and sndr_typical).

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
| scripts/ | Generators, the flow script, the FFT, power-up, crossing and convergence runs, the datasheet's data and plots, and the layout picture script |
| tests/ | Tests (tcltest), their cases and the planted faults |
| signoff/ | Sign-off configurations, the locked limits, the pending list, and the configurations of the FFT, power-up, crossing and convergence runs |
| doc/ | Datasheet, design review table, design notes, the datasheet's curves and the layout pictures |
