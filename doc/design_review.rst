Design review
=============

The plan was reviewed twice before the first transistors were drawn. The first
round found R1 to R7, the second round the cases S1 to S4. The landed
converter was reviewed once more by reading its netlists, benches and logic,
which found L1 to L6, and the finished specification was reviewed with runs
of its own, which found P1 to P7. Each finding is listed with its failing
case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ff and 1.89 V a bit plate left at 0.5 V by the previous code sees a
       gate boosted to about 3 V while the input is 1.3 V, so Vgd reaches
       2.35 V.
     - blocker
     - Two-step turn-on in the bootswitch: the gate goes to VDD first and the
       boost follows after an internal delay of at least three plate time
       constants. The plates stay at the previous code until c0 (P1).
     - stress bench, previous codes 256, 511, 512 and 767 each followed by
       +FS, -FS and mid-scale, every corner.
   * - R2
     - Reset leaves the bottom plates floating near 0 V, so the first boost
       after power-up overstresses the bit switches.
     - major
     - In reset dac_en is high with code 0, so every plate is held at a
       reference; the first cycle after reset is c15.
     - stress bench, first sample at +FS and -FS after the supply ramp and
       reset; the logic bench checks the outputs' reset values at every
       assertion and counts unknown outputs after reset on the RTL and the
       synthesised netlist (rows logic_bench and logic_reset).
   * - R3
     - With trk_in inverted, or the boost dead, the track and stress benches
       still print a passing figure.
     - major
     - The track bench prints no figure unless the 2 us sample has the
       input's sign and 80 % of its size; the stress bench prints none unless
       every boosted gate rose 0.5 VDD above its input at every sampling
       instant. Turn-off is exercised with the input held at 0.5 V and 1.3 V.
     - planted fault inverted_trk, now an inverter between the and2b gate
       and each bootswitch in rhosa_analog, which must fail the tracking row
       at every corner and the own row device_stress_typical, the stress
       bench at tt.
   * - R4
     - References and vcm applied ahead of vdda forward-bias the driver and
       cmswitch PMOS wells.
     - major
     - Pin rule: references, vcm and inputs stay below vdda + 0.3 V. Every
       bench ramps them together with vdda from 0 V.
     - All benches ramp from 0 V. make powerup, outside CI, applies the
       references, vcm and inputs before a 10 us vdda ramp to 1.71 V: 47 mA
       from vrefp and 0.18 mA from vcm while vdda is at 0 V, against 7 uA at
       most with the pins ramped together (design notes, datasheet).
   * - R5
     - No CPU budget for CI.
     - major
     - Run times are budgeted and measured per bench and recorded in the
       README. Each planted fault reruns the shortest row that its slip
       moves, the two model faults one nominal model run at tt.
     - README table of bench budgets and times at every corner, and the
       whole CI time and run-minutes.
   * - R6
     - The comparator sense against the SAR rule was not stated, so every
       decision could be inverted.
     - major
     - cmp (outp) high clears the bit under trial, and outp is high when
       top_p > top_n.
     - convert bench, whose first code is 12; the logic bench converts codes
       12 and 1011 at their centres through the model's charge equation, which
       takes the comparison from the top-plate voltages and not from an
       assumed sense.
   * - R7
     - Budgets were sized at nominal capacitance and DAC settling was never
       measured.
     - minor
     - Budgets per corner. The convert bench prints the largest settling
       residue at a clk_cmp edge. It stays under 0.006 LSB at every corner,
       so the model settles the plates at once and has no settling term.
     - convert bench residue_lsb at every corner; the cdac block bench for
       the step that clears bit 9 and sets bit 8.
   * - S1
     - Reset asserted during boosted tracking raises dac_en while the gate is
       still near 3 V, so the drivers pull the plates away from the input.
     - major
     - Each bootswitch reports a gate-low flag, and the drivers of both sides
       are enabled only when dac_en is high and both flags are set. The same
       holds at reset assertion.
     - Own row stress_reset_assert: the stress bench over the window where
       reset is asserted in the third tracking cycle at +FS and at -FS,
       every corner. Met since the delay cell was rebuilt (design notes).
   * - S2
     - A full-scale input edge during boosted tracking adds the switch drop
       to the boost voltage.
     - major
     - The boost is budgeted with the drop of a full-scale edge included.
     - Own row stress_input_edge: the stress bench over the window of the
       rising and falling full-scale edges in the third tracking cycle,
       every corner. Met since the delay cell was rebuilt.
   * - S3
     - Reset released while clk is low lets c0 start with the drivers still
       enabled.
     - major
     - Reset release is synchronised to a rising clk edge, so a c15 falling
       edge always precedes the first c0.
     - Own rows reset_release_order and reset_overlap: the reset bench runs
       the Icarus reset testbench on the synthesised netlist, releasing reset
       in both clock halves and near a rising edge, and counts the first c0
       not preceded by c15's low half and the edges after which trk_in and
       dac_en are high together. The same testbench runs on the RTL and the
       netlist in make test.
   * - S4
     - With its gate at VDD a bit switch is a source follower and cannot
       bring a low plate up to a high input before the boost.
     - major
     - First fixed by parking every plate on VREFP after bit 0. The
       rebuilt delay cell of the bootswitch gives the follower 9 to 12 ns at
       ff before the boost, and the park was dropped (P1).
     - Own row stress_previous_code: the stress bench over the window of
       previous codes 256, 511, 512 and 767 followed by +FS, -FS and
       mid-scale, every corner, now starting from the previous code's plates
       as the logic leaves them. Met since the delay cell was rebuilt. See L1
       for the same case driven by the logic.
   * - L1
     - The front-end stimulus parks the plates itself, so deleting the park
       from the logic passes every analog row.
     - major
     - The convert bench, whose controls all come from the logic through
       d_cosim, now prints the device stress over its whole record, and the
       own row stress_logic_sequence holds it to 1.98 V at both fast
       corners. Its eight conversions alternate between the ends of the
       range, so every one starts from plates of the opposite code.
     - Own row stress_logic_sequence, now at every corner. The planted fault
       no_park was never caught, because with the rebuilt bootswitch the
       plates reach the input in the first step. It was retired when the
       park itself was dropped (P1), since the part it deleted no longer
       exists.
   * - L2
     - thd, track and stress ran at the default tolerance, coarser than the
       figures they judge.
     - major
     - thd and track stay at reltol 1e-3, where they move 0.28 dB and
       0.0005 LSB at most against 1e-5. stress runs at 1e-4, because at
       1e-3 it read 60 mV low at ff_cold.
     - make convergence, outside CI, at tt and ss_cold with reltol 1e-3,
       1e-4 and 1e-5, recorded in the design notes; the stress deck at
       1e-3, 1e-4 and 1e-5 at ff_cold.
   * - L3
     - No row tests the comparator on residues under half an LSB.
     - minor
     - The comparator bench is judged at every corner.
     - Own rows comparator_decision_time (10 ns at most for 0.2 mV) and
       comparator_sense (all ten decisions right), every corner.
   * - L4
     - The settling residue was measured against the DAC's own reference
       pins, so a drooping reference read as clean.
     - minor
     - The convert bench measures every plate against the reference sources.
     - convert bench residue_lsb, every corner.
   * - L5
     - The gate-level logic of the power bench had no junction areas.
     - minor
     - The gate-netlist converter writes a copy of each used kit cell with
       the project's estimated areas.
     - tests in make test on the converter; power bench at tt, logic
       current 8.4 to 10.6 uA.
   * - L6
     - The crossings of the ranges (ss at 1.89 V, ff at 1.71 V, passives
       against transistors) were never run.
     - major
     - make crossings runs stress, track and convert at four crossing
       corners, outside CI.
     - make crossings, results in the design notes, failures too.
   * - P1
     - The park at c15 moves every plate to VREFP on one edge while the top
       plates float. The top plate's kick carries the held plate of bit 3
       to 1.982 V at ss_cold and 1.987 V at the ff_cold crossing with high
       passives, and the park takes about 7.6 pC from VREFP a conversion.
     - major
     - The park is dropped. The plates keep the last trial code while
       trk_cm ties the top plates to vcm, and reset drives code 0. The
       front-end benches' stimulus follows the same sequence.
     - Own row stress_logic_sequence at every corner (convert bench, 1.948
       V at ff_cold and 1.802 V at ss_cold in the CI run of commit
       90ae16d); make crossings; the power bench at tt, 9.01 uA from
       VREFP against 15.96 uA with the park (design notes, "The park
       dropped"). The logic and reset benches check that the plates hold
       the last trial through c15's low half and c0's high half, and code 0
       in reset.
   * - P2
     - No bench took the inputs beyond full scale. With a pin at a rail the
       gate pull-down's cascode of the bootswitch saw 2.200 V at ff_cold.
     - major
     - A PMOS holds the cascode's lower node at vdd while the gate is
       boosted (1.633 V at the rails). The over_range bench converts each
       polarity with the logic's search, with the pins at 0.4 and 1.4 V and
       at the rails. The DAC drivers were put in step at c5, which took the
       rails case from 2.152 to 1.996 V in three recorded attempts. The
       rest is the common-mode switch with a top plate driven about 0.1 V
       beyond a rail, which the switch as drawn cannot stand.
     - Own rows stress_over_range (met, 1.942 V) and stress_rails (unmet,
       2.022 V at ff_hot on the drawn core, 1.996 V at ff_cold with the
       schematic arrays, on the pending list), both at the fast corners;
       the datasheet gives 0.4 to 1.4 V as the verified input range (design
       notes, "Cascode overstress with a pin at a rail" and "DAC drivers in
       step at c5").
   * - P3
     - The comparator's offset (sigma 5.77 mV, 3.7 LSB, at tt) moves a real
       part's DC codes by several LSB, while the code rows run on nominal
       devices and read 0 LSB.
     - major
     - The model bench converts the eight DC inputs of the code rows on every
       mismatch sample. The offset's sources were measured: the regeneration
       pair gives 4.00 mV of its sigma at tt, the input pair 3.25 mV and the
       loads nothing. An offset calibration is a later mode.
     - Stretch row dc_codes_mismatch, model bench on 8 mismatch samples at
       every corner: 4 to 7 LSB on the drawn core (6 to 8 LSB with the
       schematic comparator) against 2 LSB, on the pending list with its
       figure; the split in the design notes ("Where the comparator's offset
       comes from"); the datasheet states the offset in LSB.
   * - P4
     - Model against transistors was judged only on codes at their centres,
       where a model term wrong by about 1.5 LSB still gives the same codes.
     - major
     - The convert bench reads top_p - top_n 1 ns before the last comparator
       edge of each conversion from the transistors and from the model. The
       first runs read 0.466 LSB at ss_cold: the hold-error fit took a
       bandwidth error near Nyquist for a static gain and applied it at DC.
       The model's odd hold terms now ride on the input's second derivative,
       which vanishes at DC (design notes, "Model residue at ss_cold").
     - Own row model_residue, at most 0.25 LSB at every corner, convert
       bench; model_agreement stays as the specification defines it.
   * - P5
     - The sign-off took 112 min on eight cores and 650 run-minutes, and the
       landed main 62 min and 307 run-minutes on a faster machine, beside
       CI's 120 minutes.
     - major
     - Faults aimed at the shortest bench their slip moves, the model faults
       at one nominal model run, solver and start-up cuts (design notes,
       "Sign-off run time"), and the planted fault no_park retired with the
       park. Every bench has a budget in the README.
     - CI on a clean clone of commit 90ae16d: 16.6 min on eight cores and
       109.0 run-minutes, against 40 min and 320 run-minutes (README, run
       times).
   * - P6
     - The figures assume ideal references through 2 ohm, and the datasheet
       states no reference impedance, while the DAC draws peaks of 1.39 mA
       from VREFP.
     - minor
     - The datasheet states the impedance and decoupling that its figures
       assume, and what 50 and 200 ohm do.
     - make reference, outside CI: the convert bench at tt with each
       reference pin through 2, 50 and 200 ohm; codes exact at all three,
       settling residue 0.0052 LSB at worst (datasheet, References).
   * - P7
     - The offset table and row gave the sign-off's eight-sample sigma
       (3.24 mV at tt) as a part's spread.
     - minor
     - Datasheet and README give 64 samples at tt.
     - Offset bench at tt, 64 samples: sigma 5.89 mV, worst 13.93 mV.
