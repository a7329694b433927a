// Reset, sequencing and code testbench of rhosa_sar for Icarus Verilog.

`timescale 1ns / 1ps

module sar_reset_tb;

  localparam real HALF   = 31.25;  // 16 MHz clock
  localparam real SETTLE = 1.0;    // sample this long after each edge

  // CATEGORIES
  localparam int RELEASE  = 0;
  localparam int OVERLAP  = 1;
  localparam int HOLD     = 2;
  localparam int SEQUENCE = 3;
  localparam int CODE     = 4;
  localparam int UNKNOWN  = 5;
  localparam int ASYNC    = 6;
  localparam int COUNT    = 7;

  function automatic string category_name(input int category);
    case (category)
      RELEASE:  return "release";
      OVERLAP:  return "overlap";
      HOLD:     return "hold";
      SEQUENCE: return "sequence";
      CODE:     return "code";
      UNKNOWN:  return "unknown";
      ASYNC:    return "async";
      default:  return "other";
    endcase
  endfunction

  int checks[COUNT];
  int errors[COUNT];

  task automatic check(input int category, input bit ok, input string message);
    checks[category]++;
    if (!ok) begin
      errors[category]++;
      if (errors[category] <= 20)
        $display("error %s at %0.2f ns: %s", category_name(category), $realtime, message);
    end
  endtask

  // DEVICE
  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic       trk_cm, trk_in, clk_cmp, dac_en, valid;
  logic [9:0] dac_p, dac_n, data;

  rhosa_sar dut (.*);

  always #(HALF) clk = ~clk;

  // COMPARATOR
  // In pattern mode cmp follows a fixed decision list, MSB first. In input mode
  // it compares the trial code with an input at a code centre, where top_p >
  // top_n exactly when the trial code is above the input's code.
  bit         input_mode;
  logic [9:0] pattern;
  int         target;
  int         pulse;

  always @(posedge trk_in) pulse = 0;

  always @(posedge clk_cmp) begin
    pulse++;
    #5;
    if (input_mode) cmp = dac_p > target;
    else            cmp = pattern[10 - pulse];
  end

  // SAMPLER
  // Every output is read once it has settled after each clock edge. cycle is
  // the testbench's own count from the first trk_in rise after a release.
  bit         in_reset;
  bit         synced;
  bit         finished;      // a whole conversion has run since the release
  int         cycle;
  realtime    release_time;
  bit         awaiting_c0;
  int         rises_since_release;
  int         falls_since_release;
  logic       previous_trk_in;
  logic       previous_dac_en;
  logic [9:0] expected;       // code of the conversion that has just ended
  bit         expected_set;
  logic [9:0] next_expected;  // code of the conversion under way

  logic [9:0] last_trial;     // plates in the high half of c15

  function automatic bit at_rest();
    return dac_en === 1'b1 && dac_p === 10'h000 && dac_n === 10'h3ff &&
           trk_cm === 1'b1 && trk_in === 1'b0 && clk_cmp === 1'b0;
  endfunction

  function automatic string outputs();
    return $sformatf("trk_cm=%b trk_in=%b clk_cmp=%b dac_en=%b dac_p=%b dac_n=%b data=%0d valid=%b",
                     trk_cm, trk_in, clk_cmp, dac_en, dac_p, dac_n, data, valid);
  endfunction

  task automatic sample(input bit rising);
    bit c0;

    check(UNKNOWN, ^{trk_cm, trk_in, clk_cmp, dac_en, dac_p, dac_n, data, valid} !== 1'bx, outputs());
    check(OVERLAP, !(trk_in === 1'b1 && dac_en === 1'b1), outputs());

    c0 = rising && trk_in === 1'b1 && previous_trk_in === 1'b0;

    if (in_reset || (awaiting_c0 && !c0)) begin
      check(HOLD, at_rest() && valid === 1'b0, {"reset: ", outputs()});
      if (awaiting_c0) begin
        if (rising) rises_since_release++;
        else        falls_since_release++;
      end
    end

    if (c0 && awaiting_c0) begin
      awaiting_c0 = 0;
      check(RELEASE, previous_dac_en === 1'b1 && dac_en === 1'b0,
            "dac_en does not fall at the first c0");
      check(RELEASE, rises_since_release >= 1 && falls_since_release >= 1,
            $sformatf("first c0 %0.2f ns after release with %0d rising and %0d falling edges before it",
                      $realtime - release_time, rises_since_release, falls_since_release));
      check(RELEASE, rises_since_release <= 3,
            $sformatf("first c0 comes %0d rising edges after release", rises_since_release));
      synced = 1;
      finished = 0;
      cycle = 0;
    end else if (synced && rising) begin
      cycle = (cycle + 1) % 16;
      check(SEQUENCE, (cycle == 0) == c0, $sformatf("trk_in rise in c%0d", cycle));
    end

    if (synced && !in_reset) begin
      // Cycle table
      if (rising) begin
        check(SEQUENCE, trk_cm === (cycle <= 3), $sformatf("c%0d high: %s", cycle, outputs()));
        check(SEQUENCE, trk_in === (cycle <= 4), $sformatf("c%0d high: %s", cycle, outputs()));
        check(SEQUENCE, clk_cmp === (cycle >= 6), $sformatf("c%0d high: %s", cycle, outputs()));
      end else begin
        check(SEQUENCE, trk_cm === (cycle <= 3 || cycle == 15), $sformatf("c%0d low: %s", cycle, outputs()));
        check(SEQUENCE, trk_in === (cycle <= 3), $sformatf("c%0d low: %s", cycle, outputs()));
        check(SEQUENCE, clk_cmp === 1'b0, $sformatf("c%0d low: %s", cycle, outputs()));
      end
      check(SEQUENCE, dac_en === (cycle >= 5), $sformatf("c%0d: %s", cycle, outputs()));
      check(SEQUENCE, valid === (cycle == 0 && finished), $sformatf("c%0d: %s", cycle, outputs()));
      if (rising && cycle == 5)
        check(SEQUENCE, dac_p === 10'b10_0000_0000, $sformatf("first trial: %s", outputs()));
      if (cycle >= 5)
        check(SEQUENCE, dac_n === ~dac_p, $sformatf("c%0d: %s", cycle, outputs()));

      // Last trial held after bit 0
      if (rising && cycle == 15)
        last_trial = dac_p;
      if ((!rising && cycle == 15) || (rising && cycle == 0 && finished))
        check(HOLD, dac_p === last_trial && dac_n === ~last_trial,
              $sformatf("c%0d %s, last trial %b: %s", cycle, rising ? "high" : "low", last_trial, outputs()));

      // Result of the conversion that has just ended
      if (rising && cycle == 0 && finished && expected_set)
        check(CODE, valid === 1'b1 && data === expected,
              $sformatf("data %0d, expected %0d", data, expected));
      if (!rising && cycle == 15) begin
        finished = 1;
        expected = next_expected;
        expected_set = 1;
      end
    end

    previous_trk_in = trk_in;
    previous_dac_en = dac_en;
  endtask

  always @(posedge clk) begin
    #(SETTLE);
    sample(1);
  end

  always @(negedge clk) begin
    #(SETTLE);
    sample(0);
  end

  // SCENARIO STEPS
  task automatic assert_reset();
    rst_n = 1'b0;
    in_reset = 1;
    synced = 0;
    awaiting_c0 = 0;
    expected_set = 0;
  endtask

  // Release at offset ns from a rising edge, negative for the low half before it
  task automatic release_reset(input real offset);
    @(posedge clk);
    if (offset < 0) #(2 * HALF + offset);
    else if (offset > 0) #(offset);
    rst_n = 1'b1;
    in_reset = 0;
    release_time = $realtime;
    awaiting_c0 = 1;
    rises_since_release = 0;
    falls_since_release = 0;
  endtask

  // Wait for the rising edge of cycle k, then offset ns after it (at least 2 ns)
  task automatic at_cycle(input int k, input real offset);
    do begin
      @(posedge clk);
      #(2 * SETTLE);
    end while (!(synced && cycle == k));
    if (offset > 2 * SETTLE) #(offset - 2 * SETTLE);
  endtask

  // Asynchronous assertion, checked before any clock edge
  task automatic async_reset(input int k, input real offset);
    bit clock_low;
    at_cycle(k, offset);
    clock_low = !clk;
    assert_reset();
    #(SETTLE);
    check(ASYNC, dac_en === 1'b1 && dac_p === 10'h000 && dac_n === 10'h3ff &&
                 trk_cm === 1'b1 && trk_in === 1'b0 && valid === 1'b0 &&
                 (!clock_low || clk_cmp === 1'b0),
          $sformatf("reset asserted in c%0d: %s", k, outputs()));
    repeat (3) @(posedge clk);
  endtask

  // The comparator setting and the expected code are given just after the c0
  // that starts each conversion; drain collects the result of the last one.
  task automatic convert_pattern(input logic [9:0] decisions);
    at_cycle(0, 3 * SETTLE);
    input_mode = 0;
    pattern = decisions;
    next_expected = ~decisions;
  endtask

  task automatic convert_input(input int value);
    at_cycle(0, 3 * SETTLE);
    input_mode = 1;
    target = value;
    next_expected = value;
  endtask

  task automatic drain();
    at_cycle(0, 3 * SETTLE);
    at_cycle(1, 0);
  endtask

  initial begin
    in_reset = 1;
    #0.1;
    assert_reset();
    repeat (3) @(posedge clk);

    // Low half, then three fixed decision lists
    release_reset(-15.0);
    convert_pattern(10'b01_1010_0101);
    convert_pattern(10'b00_0000_0000);
    convert_pattern(10'b11_1111_1111);
    convert_pattern(10'b10_0101_1010);
    drain();
    async_reset(2, 20.0);

    // High half
    release_reset(15.0);
    convert_input(12);
    convert_input(1011);
    convert_input(150);
    convert_input(873);
    drain();
    async_reset(8, 40.0);

    // Just before a rising edge
    release_reset(-0.5);
    convert_input(300);
    convert_input(723);
    convert_input(512);
    convert_input(511);
    drain();
    async_reset(10, 10.0);

    // Just after a rising edge
    release_reset(0.5);
    convert_input(0);
    convert_input(1023);
    convert_input(450);
    convert_input(573);
    drain();
    async_reset(15, 45.0);

    // On the rising edge
    release_reset(0.0);
    convert_input(1);
    convert_input(1022);
    drain();

    for (int category = 0; category < COUNT; category++)
      $display("category %s checks %0d errors %0d", category_name(category),
               checks[category], errors[category]);
    $display("done");
    $finish;
  end

  initial begin
    #1_000_000;
    $display("error timeout at %0.2f ns", $realtime);
    $finish;
  end

endmodule
