// Vector-port wrapper of rhosa_sar for the d_cosim model in the SPICE testbenches.

`timescale 1ns / 1ps

// The ngspice shim reads a port bit by bit through an int shift, which is wrong
// above bit 31, so the 35 outputs leave in two vectors. Verilator lists ports
// by storage width before declaration order; the build checks the order that
// benches/logic.inc expects (result, then drive).
module rhosa_sar_cosim (
    input  logic [2:0]  pins,    // clk, rst_n, cmp
    output logic [10:0] result,  // valid, data[9:0]
    output logic [23:0] drive    // trk_cm, trk_in, clk_cmp, dac_en, dac_p[9:0], dac_n[9:0]
);

  rhosa_sar core (
      .clk     (pins[2]),
      .rst_n   (pins[1]),
      .cmp     (pins[0]),
      .trk_cm  (drive[23]),
      .trk_in  (drive[22]),
      .clk_cmp (drive[21]),
      .dac_en  (drive[20]),
      .dac_p   (drive[19:10]),
      .dac_n   (drive[9:0]),
      .data    (result[9:0]),
      .valid   (result[10])
  );

endmodule
