// Conversion sequencer and successive-approximation register of the RHOSA ADC.

`timescale 1ns / 1ps

module rhosa_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       trk_cm,
    output logic       trk_in,
    output logic       clk_cmp,
    output logic       dac_en,
    output logic [9:0] dac_p,
    output logic [9:0] dac_n,
    output logic [9:0] data,
    output logic       valid
);

  // RESET SYNCHRONISER
  // Two flops release the reset just after a rising edge, which starts c15,
  // so trk_cm is high for a whole low half before the first c0, in whichever
  // clock half rst_n was released.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // STATE
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic       started;  // a conversion has begun since reset
  logic       track;    // c0 to c3
  logic       late;     // low half of c3 and high half of c4
  logic       cm_lead;  // low half of c15 and high half of c0
  logic [9:0] code;     // trial code, decided bits 9 to 1
  logic       lsb;      // decided bit 0
  logic [9:0] trial;

  // RISING EDGE
  assign cycle_next = cycle + 4'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cycle   <= 4'd15;
      started <= 1'b0;
      track   <= 1'b0;
      dac_en  <= 1'b1;
      data    <= '0;
      valid   <= 1'b0;
    end else begin
      cycle  <= cycle_next;
      track  <= cycle_next < 4'd4;
      dac_en <= cycle_next > 4'd4;
      valid  <= started && cycle == 4'd15;
      if (cycle == 4'd15) begin
        started <= 1'b1;
        if (started) data <= {code[9:1], lsb};
      end
    end

  // FALLING EDGE
  // One-hot bit under trial, bit 9 in c6 down to bit 0 in c15, none before c6
  assign trial = 10'd1 << (4'd15 - cycle);

  // Bit 0 is decided into its own flop, so no plate moves after the last
  // trial. Reset drives code 0.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      late    <= 1'b0;
      cm_lead <= 1'b1;
      code    <= '0;
      lsb     <= 1'b0;
    end else begin
      late    <= cycle == 4'd3;
      cm_lead <= cycle == 4'd15;
      if (cycle == 4'd0)
        code <= 10'b10_0000_0000;
      else if (cycle >= 4'd6 && cycle <= 4'd14)
        code <= (code & ~(trial & {10{cmp}})) | (trial >> 1);
      if (cycle == 4'd15)
        lsb <= ~cmp;
    end

  // OUTPUTS
  // Each OR joins flops of opposite edges whose high times overlap, so only one
  // input moves at a time. The next trial code appears at c0's falling edge,
  // after dac_en has fallen, and is hidden from the array until c5.
  assign trk_cm = track | cm_lead;
  assign trk_in = track | late;
  assign dac_p  = code;
  assign dac_n  = ~code;

  // COMPARATOR CLOCK
  rhosa_clock_gate comparator_gate (
      .clk    (clk),
      .enable (cycle >= 4'd5 && cycle <= 4'd14),
      .gated  (clk_cmp)
  );

endmodule

module rhosa_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 latch (
      .CLK  (clk),
      .GATE (enable),
      .GCLK (gated)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;
`endif

endmodule
