// Conversion harness of the model: the rhosa_sar RTL around the real-number core.

`timescale 1ns / 1ps

module rhosa_model_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic       trk_cm, trk_in, clk_cmp, dac_en, valid;
  logic [9:0] dac_p, dac_n, data;
  real        vinp = 0.9, vinn = 0.9, slope = 0.0, curvature = 0.0;

  rhosa_sar sar (
      .clk(clk), .rst_n(rst_n), .cmp(cmp), .trk_cm(trk_cm), .trk_in(trk_in),
      .clk_cmp(clk_cmp), .dac_en(dac_en), .dac_p(dac_p), .dac_n(dac_n),
      .data(data), .valid(valid)
  );

  rhosa_core core (
      .vinp(vinp), .vinn(vinn), .slope(slope), .curvature(curvature), .trk_cm(trk_cm), .trk_in(trk_in),
      .clk_cmp(clk_cmp), .dac_en(dac_en), .dac_p(dac_p), .dac_n(dac_n), .cmp(cmp)
  );

  always #31.25 clk = ~clk;

  // INPUT
  // +sine=PEAK +frequency=HZ gives a differential sine of PEAK volts from
  // time zero; +dc=FILE gives one differential level a line, one a
  // conversion. Both are set with blocking assignments at the rising edge,
  // ahead of the registers that lower trk_cm at that same edge.
  real    peak, frequency;
  real    levels [$];
  integer samples = 0;
  logic   sine = 1'b0;            // else DC levels
  integer codes_file, points, written = 0;

  string  path;
  integer file;
  real    level;

  initial begin
    if ($value$plusargs("sine=%f", peak)) begin
      sine = 1'b1;
      if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "model: +sine needs +frequency");
    end else if ($value$plusargs("dc=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model: cannot read %s", path);
      while ($fscanf(file, "%f\n", level) == 1) levels.push_back(level);
      $fclose(file);
      if (levels.size() == 0) $fatal(1, "model: no levels in %s", path);
    end else begin
      $fatal(1, "model: give +sine=PEAK or +dc=FILE");
    end

    if (!$value$plusargs("codes=%s", path)) $fatal(1, "model: no +codes=FILE");
    if (!$value$plusargs("points=%d", points)) points = sine ? 1024 : levels.size();
    codes_file = $fopen(path, "w");
    if (codes_file == 0) $fatal(1, "model: cannot write %s", path);
    $fdisplay(codes_file, "* codes of the real-number model");
  end

  always @(negedge trk_cm) samples = samples + 1;

  always @(posedge clk) begin
    real difference, phase;
    if (sine) begin
      phase      = 2.0 * 3.14159265358979 * frequency * $realtime * 1.0e-9;
      difference = peak * $sin(phase);
      slope      = peak * 2.0 * 3.14159265358979 * frequency * $cos(phase) * 1.0e-6;
      curvature  = -difference * (2.0 * 3.14159265358979 * frequency * 1.0e-6) ** 2;
    end else begin
      difference = levels[samples < levels.size() ? samples : levels.size() - 1];
      slope      = 0.0;
      curvature  = 0.0;
    end
    vinp = 0.9 + difference / 2.0;
    vinn = 0.9 - difference / 2.0;
  end

  // CODES
  // One code a line for every valid strobe, read at the falling edge
  always @(negedge clk)
    if (valid) begin
      if ((^data) === 1'bx) $fatal(1, "model: unknown code at %t", $realtime);
      $fdisplay(codes_file, "%0d", data);
      written = written + 1;
      if (written == points) begin
        $fclose(codes_file);
        $display("model: %0d codes", written);
        $finish;
      end
    end

  // RESET
  initial begin
    rst_n = 1'b0;
    #(2 * 62.5 + 20.0) rst_n = 1'b1;
    #((points + 4) * 1000.0) $fatal(1, "model: %0d of %0d codes before the time limit", written, points);
  end

endmodule
