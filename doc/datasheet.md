# RHOSA datasheet

RHOSA is a 10-bit, 1 MS/s fully differential successive-approximation ADC on SKY130, delivered as hard IP for the phase-current channels of a motor-control chip. It samples on the bottom plates of two binary-weighted arrays of MIM capacitors through clock-bootstrapped switches, resolves one bit per cycle of a 16 MHz clock with a StrongARM comparator, and gives a 10-bit offset-binary code once every sixteen cycles. Everything runs from one 1.71 to 1.89 V supply pair on 1.8 V devices, from -40 to 125 C.

Every figure below names its source (model, schematic or extracted layout), its corner and the run that made it. "Extracted" means that all four analog blocks (rhosa_bootswitch, rhosa_cmswitch, rhosa_cdac and rhosa_comparator) are their extracted layouts (Magic, capacitance only), while the kit's cells are their SPICE netlists. "Model" means the real-number SystemVerilog model, whose parameters come from simulations of the extracted blocks at the same corner and mismatch sample. A figure marked "schematic" comes from a run made before the comparator and the DAC arrays were drawn, and it is said so where it stands.

## Block diagram

```
 inp --> rhosa_bootswitch P --bpp[9:0],bppd--> rhosa_cdac P --top_p--+--> rhosa_comparator --cmp--> rhosa_sar --> data[9:0], valid
              ^ trk_in                          ^ dac_p, dac_en     |          ^ clk_cmp               |
 inn --> rhosa_bootswitch N --bpn[9:0],bpnd--> rhosa_cdac N --top_n--+          |                       +--> trk_cm, trk_in, clk_cmp,
              ^ trk_in                          ^ dac_n, dac_en     |                                        dac_en, dac_p, dac_n
                                               rhosa_cmswitch (top_p and top_n to vcm while trk_cm is high)
 clk, rst_n --> rhosa_sar
```

| Block | Content |
|---|---|
| rhosa_bootswitch | One a side. A boost capacitor (cap_mim_m3_1, 14 x 14 um) drives eleven nfet_01v8 bit switches from one gate. The gate rises to VDD first and is boosted about 10 ns later, so no plate left at a reference by the previous code overstresses its switch. |
| rhosa_cmswitch | LVT transmission gates from each top plate to vcm, both sides in one cell |
| rhosa_cdac | One a side. 1024 units of cap_mim_m3_1 (2 x 2 um) in binary bits plus a dummy unit, drawn common-centroid inside a ring of dummy units, each bit with a split-gate PMOS and NMOS driver to vrefp and vrefn in a row along one edge |
| rhosa_comparator | NMOS-input StrongARM with MIM integration capacitors and an SR latch, its input and regeneration pairs drawn as common-centroid quads |
| rhosa_sar | Sequencer and SAR register on sky130_fd_sc_hd, placed and routed with the kit's OpenROAD flow |

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| inp, inn | in | 0.9 V common mode, 1.6 Vppd full scale | Differential input, driven through 100 ohm a side |
| vrefp, vrefn | in | 1.3 V and 0.5 V | References; one LSB is 2 (vrefp - vrefn) / 1024 = 1.5625 mV |
| vcm | in | 0.9 V | Top-plate common mode |
| vdda, vssa | supply | 1.71 to 1.89 V | Analog supply |
| vddd, vssd | supply | 1.71 to 1.89 V | Logic supply |
| clk | in | CMOS | 16 MHz clock, both edges used |
| rst_n | in | CMOS | Asynchronous reset, active low, released through two flops |
| data[9:0] | out | CMOS | Offset-binary code, D = floor(Vind / LSB) + 512, clamped to 0 and 1023 |
| valid | out | CMOS | High for one cycle when data changes, once every 16 cycles |

The references, vcm and the inputs must never be higher than vdda + 0.3 V, during power-up too. A driver PMOS sourced from vrefp and the common-mode switch's PMOS sourced from vcm sit in n-wells on vdda, and a pin above vdda forward-biases them. The power-up run below shows the size of that current.

The input range verified for operation is 0.4 V to 1.4 V on each pin, 0.1 V beyond full scale at either end, with tracking, hold and a whole conversion in both polarities. Over that range the largest voltage across any two terminals of a front-end device is 1.942 V at ff, 1.89 V, hot and cold, against the 1.98 V limit (over_range bench, extracted). Beyond full scale the code clips to 1023 when inp is the higher pin and to 0 when inn is. With a pin held at 0 V or at vdda, as a saturated driver ahead of the converter would hold it, the codes are still 1023 and 0, but the core reaches 2.022 V at ff, 1.89 V, 125 C and 2.008 V at ff, 1.89 V, -40 C, over the 1.98 V limit, across bit 0's down driver when its plate is carried above vdda at the boost edge. Operation with a pin outside 0.4 to 1.4 V is therefore not verified. The pin rule above is an absolute limit against forward-biased n-wells, and not an operating range.

## References

Every figure in this datasheet assumes references from ideal sources through 2 ohm a pin (vrefp and vrefn) and vcm through 10 ohm, with no decoupling capacitor beyond the arrays themselves. The DAC draws current peaks of up to 2.3 mA from vrefp when a trial moves the plates, and otherwise only the charge that the plates and their wiring need, 12.6 uA from vrefp on average at tt. Both figures are from the power bench of the sign-off run (extracted), the peak from a waveform rerun of its deck (CI run of commit 78151c4), which also showed all 12.6 pC a conversion drawn while dac_en is high and none while the input is tracked.

An on-chip reference buffer can be checked against `make reference`, which reruns the convert bench's transistor deck at tt with each reference pin through a larger resistance and no decoupling. On commit 7bafe7f, with all four analog blocks extracted (13.7 min, the three reruns side by side):

| Resistance a pin | Codes | Code error | Settling residue | Peak droop of vrefp, rise of vrefn |
|---|---|---|---|---|
| 2 ohm | 12, 1011, 150, 873, 300, 723, 450, 573 | 0 LSB | 0.0021 LSB | 4.7 mV, 4.0 mV |
| 50 ohm | the same | 0 LSB | 0.0019 LSB | 84 mV, 75 mV |
| 200 ohm | the same | 0 LSB | 0.0110 LSB | 184 mV, 174 mV |

With the schematic arrays the same run read 0.0010, 0.0010 and 0.0052 LSB and a droop of 4.1, 77 and 179 mV (commit 4ec8cd7). In a waveform rerun of the 200 ohm deck with the schematic arrays, vrefp fell to 1.12 V at the MSB step and was back within 0.2 mV of 1.3 V 20 ns later, and that rerun was not repeated on the drawn arrays. The droop recovers well inside the 62.5 ns before the next comparator edge, so a buffer whose output resistance stays under 50 ohm up to a few hundred MHz leaves the codes as they are. A buffer whose loop is slower than a cycle must hold each trial's charge on a decoupling capacitor instead. By charge alone, an estimate rather than a run, the MSB's 4.8 pF swung through 0.8 V (3.8 pC) moves a 25 nF capacitor by a tenth of an LSB, which does not fit on chip. Only the resistance was simulated, not a buffer's own loop.

## Timing

A conversion takes sixteen cycles of the 62.5 ns clock. The input is tracked for four of them (250 ns) and sampled at the rising edge of c4.

| Cycle | Rising edge | Falling edge |
|---|---|---|
| c0 | trk_cm and trk_in rise, dac_en falls, tracking starts; data and valid update | dac_p and dac_n take the first trial code 1000000000, which the drivers hold back while dac_en is low |
| c1 to c3 | tracking | |
| c4 | trk_cm falls, the top plates float: sampling instant | trk_in falls, the bottom plates float |
| c5 | dac_en rises, and the drivers put the first trial code on the plates | |
| c6 to c15 | clk_cmp fires the comparator for bits 9 down to 0 | the logic takes cmp, keeps or clears the bit, sets the next trial |
| c15 | | bit 0 is taken; trk_cm rises, and the plates keep the last trial code until c0 |
| reset | trk_cm high, trk_in and clk_cmp low, dac_en high with code 0 | the first cycle after release is c15 |

The common-mode switch opens half a cycle before the input switches, so the sampled charge is fixed by a switch whose terminals sit at a constant voltage. cmp high (outp, top_p above top_n) means that the trial code is too high, and the bit is cleared.

## Performance

Worst case over the five corners (tt 1.80 V 27 C; ss 1.71 V at -40 and 125 C with high passives; ff 1.89 V at -40 and 125 C with low passives), unless a corner is named.

| Parameter | Condition | Figure | Where | Source | Run |
|---|---|---|---|---|---|
| Resolution | | 10 bit | | | |
| Sample rate | 16 MHz clock | 1 MS/s | | | |
| SNDR | 1.5 Vppd at 511/1024 of fs, 1024 points, 8 mismatch samples a corner | 59.90 dB | ff_hot, sample 3 (tt 60.40, ss_cold 60.62, ss_hot 60.39, ff_cold 60.49) | model | sign-off |
| SNDR, typical part | as SNDR, nominal devices | 60.70 dB | tt | model | sign-off |
| SFDR | as SNDR | 73.58 dB | ss_cold, sample 6 | model | sign-off |
| THD | as SNDR | -72.99 dBc | ss_cold, sample 1 (at most -74.18 at the other corners) | model | sign-off |
| SNDR, SFDR, THD | 1.5 Vppd at 63/128 of fs, 128 conversions, whole converter, logic through d_cosim | 61.80 dB, 71.44 dB, -73.45 dBc | tt | extracted front end, schematic comparator and arrays | make fft |
| SNDR, SFDR, THD | as the line above | 61.32 dB, 71.79 dB, -70.98 dBc | tt, nominal devices, noise estimate on | model | make plots |
| Front-end THD | 1.5 Vppd at 63/128 of fs, 128 held samples | -79.3 dBc | ss_cold (tt -110.8) | extracted | sign-off |
| Tracking error | full-scale step through 100 ohm a side, 250 ns, from the opposite code's plates | 0.0095 LSB | ss_cold | extracted | sign-off |
| Code error, eight DC inputs | untrimmed, nominal devices | 0 LSB | every corner | extracted | sign-off |
| Code error, eight DC inputs, mismatch samples | untrimmed, model noise off, 8 mismatch samples a corner | 7 LSB | ff_hot, sample 3 (tt 5, ss_cold 4, ss_hot 6, ff_cold 5) | model | sign-off |
| Settling residue | as above | 0.052 LSB | ss_hot (tt 0.0021, ss_cold 0.020, ff_cold 0.0010, ff_hot 0.0015) | extracted | sign-off |
| Model against transistors | the eight DC codes, nominal devices, model noise off | 0 LSB | every corner | model and extracted | sign-off |
| Model against transistors, comparator input before bit 0 | as above | 0.0062 LSB | ss_hot | model and extracted | sign-off |
| DAC DNL | small-signal bit weights, 8 mismatch samples a corner | 0.154 LSB | ff_cold and ff_hot, sample 5 | extracted | sign-off |
| DAC INL | as DNL | 0.116 LSB | ff_cold and ff_hot, sample 2 | extracted | sign-off |
| Comparator decision time | 0.2 mV differential input, ten decisions a conversion | 5.54 ns | ss_cold | extracted | sign-off |
| Device stress | any two terminals of a front-end switch device, the design review's cases | 1.948 V | ff_cold (ff_hot 1.941) | extracted | sign-off |
| Device stress, logic-driven | any two terminals of a switch device, the convert bench's sequence | 1.948 V | ff_cold (tt 1.859, ss_cold 1.802, ss_hot 1.765, ff_hot 1.942) | extracted | sign-off |
| Device stress, pins at 0.4 and 1.4 V | as the line above, one conversion each way | 1.942 V | ff_cold and ff_hot | extracted | sign-off |
| Device stress, pins at the rails | as the line above, pins at 0 V and vdda | 2.022 V, over the 1.98 V limit | ff_hot (ff_cold 2.008) | extracted | sign-off |
| Supply current | vdda and vddd together, 1 MS/s, full-scale sine at 63/128 of fs, mean of four conversions | 20.4 uA | tt | extracted | sign-off |
| Reference current | into vrefp, as above | 12.6 uA | tt | extracted | sign-off |

"Sign-off" is `signoff run signoff/rhosa.toml` on commit fef03fd on 2026-12-26, the first run with all four analog blocks drawn and extracted, whose figures the CI run of a clean clone of commit 78151c4 gave again. The residue is read 0.1 ns before each comparator edge. "make fft" is the transistor FFT on the decks of commit 8889bbf, run on 2026-12-25 in 8 runs of 16 conversions (102 min on eight cores, shared at the lowest priority with the sign-off), and it read the same figures as the first record of commit 7735581. Its ENOB is 9.97 bit. It was made with the plates still parked at c15, the DAC drivers as they were then and the comparator and the arrays as schematics, and it was not repeated. "make plots" ran the model with the nominal parameters of tt on the same input, with the 12-conversion fit of commit 8889bbf and the model as it was then. The model's SNDR over the 40 runs reads 59.90 to 60.93 dB, and its ENOB 9.66 to 9.83 bit at 1.5 Vppd. How each figure moved when the comparator and the arrays were drawn is in the design notes ("The comparator and the DAC arrays drawn").

## Power and figure of merit

The power bench converts a full-scale sine at 1 MS/s on the whole converter at tt, with the logic as the kit's cells at transistor level, and averages the currents over four conversions (sign-off run above, extracted).

| Supply | Current (uA) | Power (uW) |
|---|---|---|
| vdda (comparator, bootswitches, DAC drivers, kit buffers) | 10.7 | 19.2 |
| vddd (control logic) | 9.7 | 17.5 |
| vrefp, delivered against vrefn | 12.6 | 10.1 |

A conversion takes 36.7 pJ from the supplies at 1.80 V, and 46.8 pJ with the reference's. With the ENOB of the transistor FFT at tt (9.97 bit at 1.5 Vppd, 0.56 dB below full scale), the Walden figure of merit P / (2^ENOB fs) is 36.6 fJ per conversion step on the supply power and 46.6 fJ with the reference. That FFT was run with the plates still parked on vrefp at c15 and the comparator and the arrays as schematics, and it was not repeated since. With the arrays drawn, vdda rose from 8.6 to 10.7 uA and vrefp from 8.9 to 12.6 uA, since the drivers now also charge the wiring of the bottom plates (1.1 pF on bit 9 alone, of which 0.58 pF reaches the top plate and 0.23 pF the substrate). The logic draws about as much as the analog part, because its flops are clocked on every edge of the 16 MHz clock.

## Comparator offset and noise

The comparator's offset comes from its mismatch bench, which searches the input that flips the decision on each mismatch sample, with the DAC's top plates as its load (extracted comparator). The tt row comes from a rerun of that bench on 64 samples outside CI (`signoff sim signoff/rhosa.toml comparator_offset --corner tt --samples 64`, commit 9f974f9). The other corners come from the sign-off's 8 fixed samples a corner (sign-off run above), and their mean and sigma were computed from that run's offsets. One LSB is 1.5625 mV.

| Corner | Samples | Mean (mV) | Mean (LSB) | Sigma (mV) | Sigma (LSB) | Worst (mV) | Worst (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 64 | -1.08 | -0.69 | 5.89 | 3.77 | -13.93 | -8.91 |
| ss_cold | 8 | -2.47 | -1.58 | 2.67 | 1.71 | -5.96 | -3.81 |
| ss_hot | 8 | -3.54 | -2.26 | 3.46 | 2.21 | -8.81 | -5.64 |
| ff_cold | 8 | -3.02 | -1.93 | 3.12 | 2.00 | -7.44 | -4.76 |
| ff_hot | 8 | -4.22 | -2.70 | 4.12 | 2.64 | -10.64 | -6.81 |

Eight samples fix a sigma only to about 27 %, so the rows of the other corners are not the spread of a part's offset. The sign-off's eight samples read a sigma of 3.24 mV at tt, where the 64 read 5.89 mV. Sample 3 is the worst of the eight at every corner, and sample 43 the worst of the 64. The drawn cell draws other numbers for each sample than the schematic did (design notes, "The comparator and the DAC arrays drawn"), and its 5.89 mV at tt is close to the 5.77 mV that the schematic read on its eight, so there is no sign that drawing the cell reduced the spread. At the other corners the schematic read 4.9 to 6.8 mV on its eight samples, and the drawn cell was not run on more there. With nominal devices the drawn comparator's offset is -0.06 mV at tt and -0.10 mV at ff_hot, within the search's 39 uV step (`signoff sim signoff/rhosa.toml comparator_offset --samples 0`), so the mean is the samples' own spread rather than a drawn asymmetry. The offset is common to every code and moves the whole transfer curve, and RHOSA has no offset calibration, so a part's DC codes carry it untrimmed.

The code rows (dc_codes, dc_codes_typical and model_agreement) convert their eight DC inputs on nominal devices, so they show nothing of the offset. The stretch row dc_codes_mismatch converts the same eight inputs in the real-number model on the sndr row's 8 mismatch samples a corner, with each sample's offset, bit weights and hold error, and the model's noise off. Its worst code error is 5 LSB at tt, 4 at ss_cold, 6 at ss_hot, 5 at ff_cold and 7 at ff_hot, against its 2 LSB, and 18 of the 40 runs are more than 2 LSB off (sign-off run above).

The noise is an estimate from .noise (extracted comparator), because ngspice has no periodic noise analysis and its devices are silent in transient. A free-running copy of the comparator gives the integration time T and the voltage of its integration nodes halfway through it. A second copy is held at that point with its clock high, so that the input pair carries its integration current, and the input-referred noise of the difference of the drain currents is integrated from 1 kHz to 1/(2T), the equivalent bandwidth of the integration window. It reads 0.197 mV rms at tt and 0.259 mV rms at ff_hot, the worst corner, against the project's limit of 0.5 mV. The model applies it from a seeded Gaussian generator at every decision, with the kT/C noise of the sampled plates beside it.

## Area

Every analog block is drawn, and its area is the bounding box that signoff measured in the built GDS (sign-off runs above). The logic's is the core area of the flow run, and the kit buffers of rhosa_analog are an estimate from the cells' footprints.

| Block | Count | Area each (um2) | Basis |
|---|---|---|---|
| rhosa_bootswitch | 2 | 873.6 | drawn (layout/rhosa_bootswitch.tcl) |
| rhosa_cmswitch | 1 | 229.9 | drawn, both sides in one cell (layout/rhosa_cmswitch.tcl) |
| rhosa_cdac | 2 | 22,454 | drawn (layout/rhosa_cdac.tcl and layout/cdac/drivers.tcl): the 32 x 32 array with its dummy ring and the driver row |
| rhosa_comparator | 1 | 1,159.7 | drawn (layout/rhosa_comparator.tcl) |
| rhosa_sar | 1 | 5,473 | core area of the flow run at 31 % utilisation (`make flow`, 1,695 um2 of cells) |
| kit buffers of rhosa_analog | | about 150 | estimate |

The drawn blocks take 48,045 um2, and the whole converter about 0.054 mm2 before the top-level wiring, 84 % of it in the two arrays. The array is twice the estimate made before it was drawn (11,000 um2). A MIM must keep 1.34 um from the metal3 of any other plate, which sets a 3.6 um column pitch and rows 3.8 to 5.05 um apart for 2 um units against the 2.84 um pitch of the estimate, and the dummy ring, the buses and the driver row come on top.

## Departures from the classic design

- **MIM unit capacitors.** The arrays use the kit's cap_mim_m3_1 rather than metal fringe capacitors. The kit gives the MIM capacitor's matching (0.47 %um) and its corner values, so the array's mismatch and its 7.7 to 11.5 pF range are known before layout, and the capacitor is linear. The smallest unit Magic's generator draws is 2 x 2 um, about 9 fF, which sets the array at 9.5 pF a side at tt. That is well above what kT/C needs, and it costs reference charge, but it keeps the MSB mismatch at about 0.07 LSB sigma.
- **No dummy charge-cancellation switches.** The input is sampled on the bottom plates, and the top plates are released first by a switch whose terminals sit at vcm for every input. The charge it injects is the same for every sample and both sides, so it shows as a common offset and no distortion, and dummy switches would only add load and mismatch.
- **The top-plate common-mode switch opens before the input switches.** trk_cm falls at the rising edge of c4 and trk_in half a cycle later, both from the logic's own registers, so the order holds at every corner without a delay chain.
- **Every boosted node inside the 1.8 V device ratings.** A classic bootstrap boosts the gate in one step. Here the gate rises to VDD first, which every plate survives, and the boost follows once the plates have reached the input. The plates keep the previous code until tracking starts, and nothing moves them while the top plates float. The largest voltage across any two terminals of a front-end device is 1.948 V on the stress bench at ff_cold, which runs the design review's cases, and 1.948 V on the convert bench, where the logic drives the sequence, against the 1.98 V limit (extracted). `make crossings` read at most 1.974 V at ss, 1.89 V and -40 C with high passives (commit 43cd88f, extracted). With an input pin held at a rail the limit is passed (Pins above).

## Power-up

The pin rule was checked outside CI by `make powerup` (commit b125f57, tt process at 1.71 V, the whole converter on transistors with the logic through d_cosim). The references, vcm and the inputs were applied 0.5 us before vdda and vddd began a 10 us ramp from 0 to 1.71 V, then reset was released and codes 12 and 1011 were converted. A second run ramped every pin together with vdda.

| Peak current (mA) | Pins before vdda | Pins with vdda |
|---|---|---|
| into vrefp, before the ramp | 47.3 | 0.007 |
| into vcm, before the ramp | 0.18 | 0.001 |
| into inn (1.29 V), before the ramp | 0.82 | 0.00005 |
| into vrefp, during the two conversions | 1.39 | 1.39 |
| codes after power-up | 12, 1011 | 12, 1011 |

With vdda held at 0 V the drivers' PMOS source junctions conduct from vrefp into the n-well. The simulation holds vdda with an ideal source and has no well resistance, so 47 mA is an upper bound rather than a board figure. The converter recovers once vdda is up, but the current must not be allowed: keep the references, vcm and the inputs within vdda + 0.3 V.

## Curves

Drawn by `make plots` (scripts/datasheet_data.tcl writes the data, scripts/plots.py draws it) from the model bench at tt, a ramp through the model and the record of `make fft`.

| Plot | What it shows |
|---|---|
| rhosa_model_spectrum.png | the model's spectrum at tt, mismatch sample 1, 1.5 Vppd at 511/1024 of fs, 1024 points: SNDR 60.36 dB, SFDR 78.56 dB, THD -78.33 dBc |
| rhosa_fft.png | the transistor FFT at tt beside the model with nominal parameters on the same input: 61.80 dB SNDR on transistors against 61.32 dB in the model (61.95 dB with the model's noise off) |
| rhosa_model_linearity.png | DNL and INL of the model at tt, mismatch sample 1, noise off, from a ramp of 32 points a code: worst DNL 0.047 LSB and INL 0.042 LSB, at the resolution of the ramp |
| rhosa_bootswitch_layout.png, rhosa_cmswitch_layout.png, rhosa_comparator_layout.png, rhosa_cdac_layout.png | the four drawn blocks, from `make layout-png` |
