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

Every figure below comes from `signoff run` on each configuration, on commit fef03fd on 2026-12-26, on eight cores, and the CI run of a clean clone of commit 78151c4 gave every one of them again. The one exception is the comparator offset's mean and sigma, whose row names its own run. All four analog blocks (rhosa_bootswitch, rhosa_cmswitch, rhosa_cdac and rhosa_comparator) are their extracted layouts (Magic, capacitance only) in every bench of every configuration, and the kit's cells are their SPICE netlists. signoff's own table labels the whole-converter rows "on the schematic" because the kit cells are netlists. Worst case over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot) where the row has them. Margin is the distance from the limit. The model's rows come from the real-number model, whose parameters each run takes from block simulations of the extracted blocks at the same corner and mismatch sample.

| Row | Limit | Figure | Where | Source | Margin | Status |
|---|---|---|---|---|---|---|
| thd_front_end | at most -66 dBc | -79.3 dBc | ss_cold (tt -110.8, ss_hot -89.1, ff_cold -108.3, ff_hot -103.1) | extracted core | 13.3 dB | met |
| tracking | at most 0.5 LSB | 0.0095 LSB | ss_cold (tt 0.0029, ss_hot 0.0010, ff_cold 0.0028, ff_hot 0.0009) | extracted core | 0.490 LSB | met |
| device_stress | at most 1.98 V | 1.948 V | ff_cold (tt 1.859, ss_cold 1.864, ss_hot 1.786, ff_hot 1.941) | extracted core | 32 mV | met |
| dc_codes_typical | at most 2 LSB | 0 LSB | tt; codes 12, 1011, 150, 873, 300, 723, 450, 573 | extracted core | 2 LSB | met |
| dc_codes | at most 2 LSB | 0 LSB | every corner; largest settling residue 0.052 LSB at ss_hot | extracted core | 2 LSB | met |
| supply_current | at most 200 uA | 20.4 uA | tt | extracted core | 180 uA | met |
| reference_current | none | 12.6 uA | tt | extracted core | | measured |
| sndr | at least 56 dB | 59.90 dB | ff_hot, sample 3 of 8; 40 runs from 59.90 to 60.93 dB | model of the extracted core | 3.90 dB | met |
| sndr_stretch | at least 58 dB | 59.90 dB | as sndr | model of the extracted core | 1.90 dB | met (stretch, printed) |
| sfdr_stretch | at least 70 dB | 73.58 dB | ss_cold, sample 6 of 8; 40 runs from 73.58 to 80.13 dB | model of the extracted core | 3.58 dB | met (stretch, printed) |
| model_agreement | at most 1 LSB | 0 LSB | every corner, the eight codes of dc_codes | model beside the extracted core | 1 LSB | met |
| logic_bench | 0 | 0 failures | RTL and synthesised netlist around the model in Icarus | model and logic | 0 | met |
| logic_reset | 0 | 0 unknown outputs | as logic_bench | logic | 0 | met |
| logic_setup_slack | at least 0 ns | 0.931 ns | slow corner (ss, 100 C, 1.60 V Liberty), 5 % derate | routed logic | 0.931 ns | met |
| logic_hold_slack | at least 0 ns | 0.154 ns | fast corner (ff, -40 C, 1.95 V Liberty), 5 % derate | routed logic | 0.154 ns | met |
| logic_route_violations | 0 | 0 | the routed layout | routed logic | 0 | met |

The project's own rows, each judging one case of the design review or one block:

| Own row | Limit | Figure | Where | Source | Margin | Status |
|---|---|---|---|---|---|---|
| stress_previous_code (R1, S4) | at most 1.98 V | 1.941 V | ff_cold (ff_hot 1.941) | extracted core | 39 mV | met |
| stress_input_edge (S2) | at most 1.98 V | 1.942 V | ff_cold (ff_hot 1.941) | extracted core | 38 mV | met |
| stress_reset_assert (S1) | at most 1.98 V | 1.948 V | ff_cold (ff_hot 1.941) | extracted core | 32 mV | met |
| device_stress_typical (R3) | at most 1.98 V | 1.859 V | tt | extracted core | 121 mV | met |
| stress_logic_sequence (L1, P1) | at most 1.98 V | 1.948 V | ff_cold (tt 1.859, ss_cold 1.802, ss_hot 1.765, ff_hot 1.942) | convert bench, extracted core | 32 mV | met |
| stress_over_range (P2) | at most 1.98 V | 1.942 V | ff_cold and ff_hot, pins at 0.4 and 1.4 V | over_range bench, extracted core | 38 mV | met |
| stress_rails (P2) | at most 1.98 V | 2.022 V | ff_hot (ff_cold 2.008), pins at 0 V and vdda | over_range bench, extracted core | -42 mV | missed, on signoff/pending after three recorded attempts |
| model_residue (P4) | at most 0.25 LSB | 0.0062 LSB | ss_hot (tt 0.0019, ss_cold 0.0041, ff_cold 0.0024, ff_hot 0.0038) | model beside the extracted core | 0.244 LSB | met |
| dc_codes_mismatch (P3) | at most 2 LSB | 7 LSB | ff_hot, sample 3 of 8 (tt 5, ss_cold 4, ss_hot 6, ff_cold 5); 18 of 40 runs over 2 LSB | model of the extracted core, mismatch | -5 LSB | missed (stretch, printed), on signoff/pending |
| sndr_typical | at least 56 dB | 60.70 dB | tt, nominal devices | model of the extracted core | 4.70 dB | met |
| reset_release_order, reset_overlap (S3) | 0 | 0 | synthesised netlist in Icarus | logic | 0 | met |
| comparator_decision_time (L3) | at most 10 ns | 5.54 ns | ss_cold (tt 3.81, ss_hot 5.03, ff_cold 2.86, ff_hot 2.76) | extracted comparator | 4.46 ns | met |
| comparator_sense (L3) | 1 | 1 | every corner | extracted comparator | | met |
| comparator_offset | at most 15 mV | 10.64 mV | ff_hot, sample 3 of 8 | extracted comparator, mismatch | 4.36 mV | met |
| comparator_offset_mean, comparator_offset_sigma | none | -1.08 mV, 5.89 mV | tt, 64 samples, outside CI (`signoff sim signoff/rhosa.toml comparator_offset --corner tt --samples 64`, commit 9f974f9); the sign-off's 8 fixed samples read -3.25 and 3.24 mV (sigma 2.67 to 4.12 mV over the corners), which is not a part's spread | extracted comparator, mismatch | | measured |
| comparator_noise (an estimate from .noise) | at most 0.5 mV | 0.259 mV | ff_hot (tt 0.197) | extracted comparator | 0.241 mV | met |
| dac_dnl | at most 0.25 LSB | 0.154 LSB | ff_cold and ff_hot, sample 5 of 8 | extracted array, mismatch | 0.096 LSB | met |
| dac_inl | at most 0.15 LSB | 0.116 LSB | ff_cold and ff_hot, sample 2 of 8 | extracted array, mismatch | 0.034 LSB | met |
| bootswitch_vgs (rhosa_bootswitch configuration) | at least 0.85 VDD | 0.864 VDD | ff_hot | extracted | 0.014 VDD | met |
| cmswitch_ron (rhosa_cmswitch configuration) | at most 1000 ohm | 741 ohm | ss_cold | extracted | 259 ohm | met |
| comparator_delay (rhosa_comparator configuration) | at most 10 ns | 5.58 ns | ss_cold (tt 3.84, ss_hot 5.07, ff_cold 2.89, ff_hot 2.78) | extracted | 4.42 ns | met |
| cdac_weight_error (rhosa_cdac configuration) | at most 0.05 LSB | 0.0348 LSB | ff_cold and ff_hot (tt 0.0291, ss_cold and ss_hot 0.0244) | extracted, nominal devices | 0.0152 LSB | met |

The limits of the comparator offset, of the DAC's DNL and INL and of the two new block rows are the project's own, and the reasons for them stand beside the rows in the configurations. In that run the four block configurations gave SIGNOFF PASS, and rhosa gave SIGNOFF OPEN. Of its 30 gating rows 29 passed, and stress_rails, whose three recorded attempts are in the design notes, stands on signoff/pending with its figure. It reads 26 mV higher with the drawn array than it did with the schematic one (design notes, "Bit 0's plate above the rail"). The stretch row dc_codes_mismatch stands there too, because only an offset calibration can reach it. Every planted fault was caught: four in rhosa, two each in the comparator and DAC configurations, and one each in the bootswitch and cmswitch configurations. How each figure moved when the comparator and the arrays were drawn is in the design notes ("The comparator and the DAC arrays drawn").

Beside each transistor run the convert bench prints the model's front-end THD at 63/128 of fs from the hold error fitted at that corner: -79.51 dBc at ss_cold against -79.30 dBc from the thd bench, and -91.09 dBc against -89.05 dBc at ss_hot. At tt, ff_cold and ff_hot the model reads near -99 dBc and the thd bench -103 to -111 dBc, where the solver's own error counts.

## Drawn blocks

Every analog block is drawn by a short Magic Tcl script under layout/, which places the kit's device generators and wires them with explicit paint commands. The scripts share their shapes and vias from layout/common/geometry.tcl, and the bootswitch and the comparator their device procs from layout/common/devices.tcl. `make layout` builds the GDS into build/layout, and signoff checks DRC (KLayout and Magic), LVS (netgen) and extracts capacitance. The areas are the bounding boxes that signoff measured in the run above.

| Block | Area (um2) | Wiring (fF) | Picture | Planted layout faults |
|---|---|---|---|---|
| rhosa_bootswitch | 873.6 | 175.1 | doc/rhosa_bootswitch_layout.png | a missing contact on the boosted gate, caught by LVS |
| rhosa_cmswitch | 229.9 | 39.0 | doc/rhosa_cmswitch_layout.png | one side's vcm left open, caught by LVS |
| rhosa_comparator | 1,159.7 | 78.7 | doc/rhosa_comparator_layout.png | one half of the input quad's gate on the wrong input, and a schematic-only slip of the input pair, both caught by LVS |
| rhosa_cdac | 22,454 | 2,738 | doc/rhosa_cdac_layout.png | the bottom-plate stubs of bits 1 and 2 exchanged, and the generator's slip of one extra unit a bit, both caught by LVS |

- **Front end.** The bootswitch's eleven bit switches share one poly gate bar, so the boosted gate net carries 4.65 fF of wiring against a boost capacitor of about 0.4 pF. The two halves of the cmswitch are mirrored about one axis with equal device orientation. Both sides of the converter use the same bootswitch layout.
- **Comparator.** The input pair and the regeneration pair are each drawn as a quad of half devices on the diagonals, the two integration capacitors sit side by side in one orientation, and the cell is mirror-symmetric about its axis, down to the routing tracks.
- **DAC array.** 1024 units of 2 x 2 um in a 32 x 32 common-centroid array inside a ring of 132 dummy units, with each bit's bottom plates on their own lanes to a bus of their own, the top plate on metal5 straps above, and the eleven drivers in a row along the lower edge. layout/rhosa_cdac.tcl draws the array from a pattern of a few lines, and layout/cdac/drivers.tcl draws the driver row. Both sides of the converter use the same array layout.

The converter's drawn blocks take 2 x 873.6 + 229.9 + 1,159.7 + 2 x 22,454 = 48,045 um2, and with the logic's core area (5,473 um2) and the kit buffers of rhosa_analog (an estimate of 150 um2) about 0.054 mm2 before the top-level wiring.

## Runs outside CI

| Target | What it runs | Result |
|---|---|---|
| `make fft` | the whole converter on transistors at tt, with the logic through d_cosim, converting 128 points of a 1.5 Vppd sine at 63/128 of fs, split into 8 parallel runs of 16 conversions, each with its own supply ramp, reset release and one discarded conversion | SNDR 61.80 dB, SFDR 71.44 dB, THD -73.45 dBc, ENOB 9.97, the same in two runs: commit 7735581 (20.2 min on eight cores) and the decks of commit 8889bbf (102 min for each of the 8 runs, 813 CPU-minutes in all, sharing the cores at the lowest priority with CI), both on 2026-12-25, with the plates still parked on vrefp at c15 and the DAC drivers before they were put in step; not repeated since; the model's figures for the same input are in the datasheet |
| `make powerup` | vrefp, vrefn, vcm and the inputs applied before vdda ramps from 0 to 1.71 V over 10 us at tt, and again ramped with vdda (design review R4) | with vdda at 0 V the pins draw 47 mA from vrefp, 0.18 mA from vcm and 0.82 mA from inn; ramped with vdda, 7 uA at most; codes 12 and 1011 right after power-up in both (commit b125f57) |
| `make convergence` | thd and track at reltol 1e-3, 1e-4 and 1e-5, at tt and ss_cold | thd moves 0.04 dB (tt) and 0.28 dB (ss_cold) from 1e-3 to 1e-5, tracking 0.0005 LSB, so both stay at 1e-3 in CI; stress runs at 1e-4 (design notes) |
| `make crossings` | stress, track and convert at ss and 1.89 V, ff and 1.71 V, and each process with the other's passives | on commit 43cd88f, with all four analog blocks extracted: tracking (at most 0.0034 LSB) and the eight codes hold at every crossing, and device stress reads at most 1.974 V, on the stress bench at ss, 1.89 V, -40 C with high passives, and 1.968 V on the convert bench there (6.7 min on eight cores with `JOBS=8`). With the comparator and the arrays as netlists (commit b90e0f8) it read the same 1.974 V |
| `make reference` | the convert bench at tt, then its transistor deck again with each reference pin through 2, 50 and 200 ohm and no decoupling (design review P6) | on commit 7bafe7f, with all four analog blocks extracted, every code exact at all three; settling residue 0.0021, 0.0019 and 0.0110 LSB; peak droop of vrefp 4.7, 84 and 184 mV (13.7 min, the three reruns side by side; datasheet, References). With the schematic arrays (commit 4ec8cd7) it read 0.0010, 0.0010 and 0.0052 LSB and 4.1, 77 and 179 mV |
| `make flow` | the control logic through the kit's OpenROAD flow, as the flow bench does | in the flow bench of the sign-off run above, setup slack 0.931 ns (slow corner), hold slack 0.154 ns (fast corner), no route violations, 1.5 min on two threads |
| `make plots` | the model bench at tt, a ramp through the model, and the record of `make fft`, drawn into doc/ | the datasheet's three curves, drawn on 2026-12-25 from the second FFT record, in 6.5 min while the script still ran all eight model samples at tt; it now runs two |
| `signoff sim signoff/rhosa.toml comparator_offset --corner tt --samples 64` | the offset search on 64 mismatch samples at tt, extracted comparator | the tt figures of the comparator_offset_mean and comparator_offset_sigma row and of the datasheet's offset table, on commit 9f974f9 (48 s on eight cores, 6.4 run-minutes) |
| `make layout-png` | the four layout pictures from the built GDS | committed in doc/, redrawn on commit fef03fd |

## Usage

The main job converts the eight DC inputs of the specification on the whole converter at the typical corner, with the logic in Verilator through d_cosim, and then runs the real-number model on the same inputs. It prints the largest code error, settling residue, device stress and code difference from the model, and the run's command.log under build/signoff/rhosa.sim.convert lists every code of both:

    make convert

The tests (spectrum, linearity and model code, the logic bench's reader, logic sequence, gate-netlist converter):

    make test

Each builds what it needs first on a fresh clone: `make convert` runs `make all` (the co-simulation library, the gate-level netlist of the logic, the generated sources and the four layouts), and `make test` the gate-level netlist that the reset tests read. The datasheet is doc/datasheet.md.

## Sign-off

The project is judged by `signoff`, the sign-off tool installed on the machine; it is needed to run the benches and is not part of this repository. Magic, netgen and KLayout, which it calls for the drawn blocks, come with the machine too, as do OpenROAD and OpenROAD-flow-scripts (the flow bench), Icarus Verilog (the model and logic benches) and Verilator (d_cosim). Five configurations are signed off:

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/rhosa.toml | models | every row of the specification and the project's own rows on the extracted core, and the planted faults inverted_trk (tracking and device_stress_typical), trial_shift (logic_bench) and cdac_pattern_swap (sndr_typical) |
| signoff/rhosa_bootswitch.toml | analog | DRC, LVS and the boost ratio on the extracted bootswitch, and its planted layout fault |
| signoff/rhosa_cmswitch.toml | analog | DRC, LVS and the on-resistance on the extracted cmswitch, and its planted layout fault |
| signoff/rhosa_comparator.toml | analog | DRC, LVS and the decision time at 0.2 mV on the extracted comparator, its planted layout fault and the small-pair slip of its schematic |
| signoff/rhosa_cdac.toml | analog | DRC, LVS and the largest bit-weight error of the extracted array, its planted layout fault and the extra-unit slip of its generator |

Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which CI prints.

Run times, one ngspice thread a run, in minutes, from the CI run of a clean clone of commit 5a72172 on 2026-12-27, with an empty HOME and up to eight runs at once on eight cores, as `../shared/tools/run-times` sums them from the run folders. Each is the wall time of its run, which is longer than the same run alone when the machine is full. A bench's figure at a corner is one run, or the sum over the mismatch samples where its rows have them. The budget is that of one run, set to cover the CI run of commit 78151c4 (last column) with about a tenth to spare, on a faster machine. The worst figure of every row in this run, read from signoff's tables, is the one in the results above.

| Bench | What it runs | Budget | tt | ss_cold | ss_hot | ff_cold | ff_hot | Sum | Sum on 78151c4 |
|---|---|---|---|---|---|---|---|---|---|
| thd | front end, 128 held samples, spectrum post script | 8.5 | 11.7 | 11.5 | 10.3 | 16.4 | 11.9 | 61.8 | 30.3 |
| convert | whole converter with the logic through d_cosim, eight codes, device stress and the comparator's input before bit 0, then the model's block runs and the model on the same codes | 8.5 | 14.7 | 15.7 | 13.8 | 15.1 | 13.6 | 72.9 | 32.3 |
| power | whole converter with the logic as kit cells at transistor level | 8 | 8.8 | | | | | 8.8 | 6.9 |
| stress | front end through the cases of the design review, reltol 1e-4 | 3 | 4.5 | 4.8 | 4.3 | 4.8 | 4.6 | 23.0 | 10.5 |
| over_range | front end with the pins at 0.4 and 1.4 V and at the rails, one search conversion each way, reltol 1e-4 | 1.5 | | | | 2.1 | 1.9 | 4.0 | 1.9 |
| track | front end, four full-scale steps | 1 | 1.4 | 1.3 | 1.1 | 1.8 | 1.4 | 7.0 | 3.6 |
| model | DAC weights, comparator offset and noise, the 10-conversion front-end fit, then 1024 points of the model and the eight DC inputs; 8 mismatch samples a corner, and the nominal run at tt | 1 | 12.3 | 11.3 | 10.1 | 11.7 | 10.8 | 56.2 | 30.4 |
| comparator_offset | offset search, 8 mismatch samples a corner | 0.1 | 0.8 | 0.8 | 0.8 | 0.8 | 0.8 | 4.0 | 4.0 |
| comparator, comparator_noise, cdac_weights | the comparator and the DAC's bit weights alone, the weights on 8 mismatch samples a corner | 0.1 | 0.2 | 0.2 | 0.2 | 0.1 | 0.2 | 0.9 | 0.5 |
| logic, reset, flow | the RTL and netlist around the model in Icarus, the reset testbench, the OpenROAD flow on two threads | 0.5, 0.1, 3 | 0.2, 0.0, 2.0 | | | | | 2.2 | 1.6 |
| fault inverted_trk_track | track with trk inverted | 2 | 1.0 | 1.0 | 1.0 | 1.2 | 1.1 | 5.3 | 2.8 |
| fault inverted_trk_stress | stress at tt with trk inverted (device_stress_typical) | 2.5 | 4.0 | | | | | 4.0 | 1.5 |
| fault cdac_pattern_swap_sndr | one nominal model run at tt (sndr_typical) | 1 | 1.1 | | | | | 1.1 | 0.6 |
| fault trial_shift_logic | the logic bench with the trial bit shifted | 0.5 | 0.4 | | | | | 0.4 | 0.2 |
| block configurations | bootswitch, cmswitch, comparator (rhosa_comparator configuration) and cdac_bit_weights, with DRC, LVS and extraction of each block and their layout faults | 0.1 a run | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | 1.0 | 1.0 |

The runs add up to 253.3 minutes, about 241 for the rows of rhosa, 10.8 for its faults and 1.0 for the four block configurations, against the budget of 320 run-minutes. The rhosa configuration took 2063 s (1815 s for the rows and 247 s for the faults), the four block configurations 8 to 19 s each, and the whole of CI 2152 s (35.9 min), against 40 minutes. On the faster machine the CI run of commit 78151c4 took 128.2 run-minutes and 1078 s. These runs went past their budgets: thd, convert, stress, track and model at every corner, over_range at both of its corners, power, and the faults inverted_trk_stress and cdac_pattern_swap_sndr (design notes, "A slower machine"). At this speed a machine with two cores would take about 127 minutes for the whole of CI, past CI's two hours (an estimate from these sums, not a run).

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One block a file: rhosa_bootswitch, rhosa_cmswitch, rhosa_cdac (generated by scripts/gen_cdac.tcl), rhosa_comparator, and rhosa_analog, which wires both sides and the kit buffers |
| layout/ | Magic Tcl scripts of rhosa_bootswitch, rhosa_cmswitch, rhosa_comparator and rhosa_cdac, with the DAC's driver row in layout/cdac/ and their shared shapes and vias in layout/common/ |
| rtl/ | rhosa_sar and its d_cosim wrapper |
| model/ | The real-number model of the analog core (rhosa_core.sv) and its conversion harness |
| flow/ | config.mk, SDC, post-CTS hook and report script of the OpenROAD flow of rhosa_sar |
| benches/ | ngspice decks; the command benches convert, model, logic and reset with their Icarus testbenches; *.stim.inc and stress.probes.inc are generated by scripts/stimulus.tcl and scripts/stress_probes.tcl |
| tcl/ | Spectrum and linearity code, the model's deck assembly and fit, the gate-netlist converter, and the runners of the reset and logic testbenches |
| scripts/ | Generators, the flow script, the FFT, power-up, crossing, reference and convergence runs, the datasheet's data and plots, and the layout picture script |
| tests/ | Tests (tcltest), their cases and the planted faults |
| signoff/ | Sign-off configurations, the locked limits, the pending list, and the configurations of the FFT, power-up, crossing and convergence runs |
| doc/ | Datasheet, design review table, design notes, the datasheet's curves and the layout pictures |
