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

Every figure below comes from the schematic netlists (no block is drawn yet), simulated by `signoff run signoff/rhosa.toml` in the CI run on a clean clone on 2026-12-25. Worst case over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot) where the row has them.

| Row of the specification | Limit | Figure (schematic) | Where | Status |
|---|---|---|---|---|
| thd_front_end | at most -66 dBc | -80.7 dBc | ss_cold (tt -99.1, ss_hot -92.7, ff_cold -107.3, ff_hot -95.5) | met |
| tracking | at most 0.5 LSB | 0.0037 LSB | ff_hot (tt 0.0034, ss_cold 0.0021, ss_hot 0.0015, ff_cold 0.0036) | met |
| device_stress | at most 1.98 V | 1.985 V | ff_cold (tt 1.889, ss_cold 1.864, ss_hot 1.793, ff_hot 1.961) | missed, pending |
| dc_codes_typical | at most 2 LSB | 0 LSB | tt; codes 12, 1011, 150, 873, 300, 723, 450, 573 | met |
| dc_codes | at most 2 LSB | 0 LSB | every corner; largest residue 0.0046 LSB at ss_hot | met |
| supply_current | at most 200 uA | 17.6 uA | tt (analog 9.2 uA, logic 8.4 uA) | met |
| reference_current | none | 15.9 uA | tt | measured |
| stress_previous_code (own row, design review R1 and S4) | at most 1.98 V | 1.982 V | ff_cold (tt 1.888, ss_cold 1.864, ss_hot 1.793, ff_hot 1.960) | missed, pending |
| stress_input_edge (own row, design review S2) | at most 1.98 V | 1.982 V | ff_cold (tt 1.888, ss_cold 1.862, ss_hot 1.793, ff_hot 1.960) | missed, pending |
| stress_reset_assert (own row, design review S1) | at most 1.98 V | 1.985 V | ff_cold (tt 1.889, ss_cold 1.858, ss_hot 1.793, ff_hot 1.961) | missed, pending |
| reset_release_order (own row, design review S3) | 0 | 0 | synthesised netlist in Icarus, no analog corner | met |
| reset_overlap (own row, design review S3) | 0 | 0 | synthesised netlist in Icarus, no analog corner | met |

device_stress is missed by 5 mV at ff_cold: the second delay node of the bootswitch dips below ground when the first stage's output falls. The design notes keep the three attempts made so far. The rows marked as own rows are not in the specification; they are the project's own, and each judges one case of the design review. The three stress rows are the stress bench's worst figure taken over the time window of its case, and they miss at ff_cold for the same reason as device_stress.

Rows not listed have no bench yet (model, agreement, logic and flow); they stand on the pending list, signoff/pending.

## Usage

The main job converts the eight DC inputs of the specification on the whole converter at the typical corner, with the logic in Verilator through d_cosim, and prints the eight codes beside the expected ones:

    make convert

The tests (spectrum code and logic sequence):

    make test

Both need `make all` first, which builds the co-simulation library and the gate-level netlist of the logic.

## Sign-off

The project is judged by `signoff`, the sign-off tool installed on the machine; it is needed to run the benches and is not part of this repository. `signoff run signoff/rhosa.toml` runs every bench at every corner and judges the rows of the specification. Only SIGNOFF PASS on its last line is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which CI prints.

Bench run times at tt, one ngspice thread each. The five row benches and the reset bench were timed in the whole sign-off run of the CI run of 2026-12-25, where eight benches ran at once on eight cores; the three block benches were timed alone with `signoff sim signoff/rhosa.toml BENCH --corner tt`. The block benches print their figures but judge no row, so `signoff run` leaves them out.

| Bench | What it runs | Time at tt |
|---|---|---|
| thd | front end, 128 held samples, spectrum post script | 12.9 min |
| power | whole converter with the logic as kit cells at transistor level | 11.7 min |
| convert | whole converter with the logic through d_cosim, eight codes | 10.2 min |
| stress | front end through the cases R1 to R3 and S1, S2, S4 of the design review | 2.5 min |
| track | front end, four full-scale steps | 1.5 min |
| reset | synthesised logic in Icarus, reset testbench | 0.3 s |
| comparator | rhosa_comparator alone | 6 s |
| cdac | rhosa_cdac alone | 5 s |
| cmswitch | rhosa_cmswitch alone | 1 s |

The whole sign-off run took 28 min on eight cores (25 min for the rows, 3 min for the planted fault). The whole of CI on a clean clone, with installation, build, tests and sign-off, took 28 min on eight cores, measured on 2026-12-25 (the machine already had the tools installed).

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One block a file: rhosa_bootswitch, rhosa_cmswitch, rhosa_cdac (generated by scripts/gen_cdac.tcl), rhosa_comparator, and rhosa_analog, which wires both sides and the kit buffers |
| rtl/ | rhosa_sar and its d_cosim wrapper |
| benches/ | ngspice decks, and the reset bench (reset.tcl with its Icarus testbench sar_reset_tb.sv); *.stim.inc and stress.probes.inc are generated by scripts/stimulus.tcl and scripts/stress_probes.tcl |
| tcl/ | Spectrum code, the gate-netlist converter and the runner of the reset testbench, shared by the reset bench and the logic tests |
| tests/ | Tests (tcltest), their cases and the planted faults |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table and design notes |
