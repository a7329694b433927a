// Self-checking testbench of rhosa_sar around the real-number model of the analog core.

`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real HALF   = 31.25;  // 16 MHz clock
  localparam real SETTLE = 1.0;    // early sample after each edge, late sample before the next
  localparam real SLACK  = 0.5;    // edge-time tolerance, a few gate delays of the netlist

  // CATEGORIES
  localparam int RAMP     = 0;
  localparam int SINE     = 1;
  localparam int SENSE    = 2;
  localparam int SEQUENCE = 3;
  localparam int VALID    = 4;
  localparam int RESET    = 5;
  localparam int RECOVERY = 6;
  localparam int UNKNOWN  = 7;
  localparam int COUNT    = 8;

  function automatic string category_name(input int category);
    case (category)
      RAMP:     return "ramp";
      SINE:     return "sine";
      SENSE:    return "sense";
      SEQUENCE: return "sequence";
      VALID:    return "valid";
      RESET:    return "reset";
      RECOVERY: return "recovery";
      UNKNOWN:  return "unknown";
      default:  return "other";
    endcase
  endfunction

  int checks[COUNT];
  int errors[COUNT];

  task automatic check(input int category, input bit ok, input string message);
    checks[category]++;
    if (!ok) begin
      errors[category]++;
      $display("error %s at %0.2f ns: %s", category_name(category), $realtime, message);
    end
  endtask

  // DEVICE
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

  always #(HALF) clk = ~clk;

  // IDEAL CODE
  // The references must match the model's parameter file, so the bench
  // passes both from the same place.
  real vrefp, vrefn, lsb;

  initial begin
    if (!$value$plusargs("vrefp=%f", vrefp) || !$value$plusargs("vrefn=%f", vrefn))
      $fatal(1, "sar_logic_tb: give +vrefp=V and +vrefn=V");
    lsb = 2.0 * (vrefp - vrefn) / 1024.0;
  end

  function automatic int ideal_code(input real difference);
    real position;
    position = $floor(difference / lsb) + 512.0;
    if (position < 0.0) return 0;
    if (position > 1023.0) return 1023;
    return $rtoi(position);
  endfunction

  function automatic real code_centre(input int code);
    return (code - 511.5) * lsb;
  endfunction

  // INPUT
  // A DC level a conversion, or a sine, set with blocking assignments at the
  // rising edge, ahead of the registers that lower trk_cm at that edge.
  localparam real PEAK      = 0.799;
  localparam real FREQUENCY = 511.0 / 1024.0 * 1.0e6;  // coherent over 1024 conversions at 1 MS/s
  localparam real PI        = 3.14159265358979;

  bit  sine_input;
  real level;
  int  kind;  // category whose codes the current conversion counts in

  always @(posedge clk) begin
    real difference, phase;
    if (sine_input) begin
      phase      = 2.0 * PI * FREQUENCY * $realtime * 1.0e-9;
      difference = PEAK * $sin(phase);
      slope      = PEAK * 2.0 * PI * FREQUENCY * $cos(phase) * 1.0e-6;
      curvature  = -difference * (2.0 * PI * FREQUENCY * 1.0e-6) ** 2;
    end else begin
      difference = level;
      slope      = 0.0;
      curvature  = 0.0;
    end
    vinp = 0.9 + difference / 2.0;
    vinn = 0.9 - difference / 2.0;
  end

  // STATE
  // cycle is the testbench's own count, started at the third rising edge
  // after each release and never taken from the logic's outputs.
  bit         armed;            // reset has been asserted once
  bit         in_reset;
  bit         hold_reset;       // outputs must keep their reset values
  bit         pulse_may_finish; // a clk_cmp pulse under way at assertion may end at the falling edge
  bit         first_c0;         // the rising edge just passed starts the first c0
  bit         synced;
  int         cycle;
  int         rises_since_release;
  realtime    release_time;
  bit         started;          // a c0 was seen since the release
  bit         sampled;          // the current conversion's input was sampled in c4
  real        sampled_input;
  int         sampled_kind;
  logic [9:0] decided;          // decisions so far, MSB first
  int         taken;
  bit         result_pending;
  real        result_input;
  int         result_kind;
  logic [9:0] result_code;
  bit         valid_expected;
  int         pulses;
  bit         hold_window;      // low half of c15 and high half of c0
  logic [9:0] last_trial;
  logic       previous_trk_in;

  bit         ramp_seen [0:1023];

  function automatic string outputs();
    return $sformatf("trk_cm=%b trk_in=%b clk_cmp=%b dac_en=%b dac_p=%b dac_n=%b data=%0d valid=%b",
                     trk_cm, trk_in, clk_cmp, dac_en, dac_p, dac_n, data, valid);
  endfunction

  function automatic bit held();
    return dac_p === last_trial && dac_n === ~last_trial;
  endfunction

  function automatic bit reset_values();
    return dac_p === 10'h000 && dac_n === 10'h3ff && dac_en === 1'b1 && trk_cm === 1'b1 &&
           trk_in === 1'b0 && valid === 1'b0 &&
           (clk_cmp === 1'b0 || (pulse_may_finish && clk_cmp === 1'b1));
  endfunction

  function automatic logic [9:0] trial();
    return taken < 10 ? decided | (10'b10_0000_0000 >> taken) : decided;
  endfunction

  // HALF-CYCLE CHECKS
  task automatic expect_outputs(input bit rising);
    string where;
    where = $sformatf("c%0d %s: %s", cycle, rising ? "high" : "low", outputs());

    if (rising) begin
      check(SEQUENCE, trk_cm === (cycle <= 3), {"trk_cm, ", where});
      check(SEQUENCE, trk_in === (cycle <= 4), {"trk_in, ", where});
      check(SEQUENCE, clk_cmp === (cycle >= 6), {"clk_cmp, ", where});
    end else begin
      check(SEQUENCE, trk_cm === (cycle <= 3 || cycle == 15), {"trk_cm, ", where});
      check(SEQUENCE, trk_in === (cycle <= 3), {"trk_in, ", where});
      check(SEQUENCE, clk_cmp === 1'b0, {"clk_cmp, ", where});
    end
    check(SEQUENCE, dac_en === (cycle >= 5), {"dac_en, ", where});
    check(SEQUENCE, !(trk_in === 1'b1 && dac_en === 1'b1), {"overlap, ", where});

    if ((cycle == 0 && rising) || (cycle == 15 && !rising))
      check(SEQUENCE, held(), $sformatf("last trial %b held, %s", last_trial, where));
    else if (cycle >= 5) begin
      check(SEQUENCE, dac_p === trial() && dac_n === ~trial(),
            $sformatf("trial %b, %s", trial(), where));
      last_trial = trial();
    end

    check(VALID, valid === (cycle == 0 && valid_expected), {"valid, ", where});
  endtask

  task automatic expect_known();
    if (armed)
      check(UNKNOWN, (^{trk_cm, trk_in, clk_cmp, dac_en, dac_p, dac_n, data, valid}) !== 1'bx, outputs());
  endtask

  // RESULTS
  task automatic judge_result();
    int ideal, tolerance, code;
    check(VALID, valid === 1'b1 && data === result_code,
          $sformatf("data %0d valid %b, decisions gave %0d", data, valid, result_code));
    if (result_kind < 0) return;
    if ((^data) === 1'bx) begin
      check(result_kind, 1'b0, $sformatf("%.6f V gives an unknown code", result_input));
      return;
    end
    code      = data;
    ideal     = ideal_code(result_input);
    tolerance = result_kind == SINE ? 1 : 0;
    if (result_kind == SENSE)
      check(SENSE, code == ideal,
            $sformatf("%.6f V gives %0d, expected %0d (the inverted sense gives %0d)",
                      result_input, code, ideal, 1023 - ideal));
    else
      check(result_kind, code >= ideal - tolerance && code <= ideal + tolerance,
            $sformatf("%.6f V gives %0d, expected %0d", result_input, code, ideal));
    if (result_kind == RAMP && code == ideal) ramp_seen[ideal] = 1;
  endtask

  // SAMPLER
  task automatic early(input bit rising);
    expect_known();
    if (!rising) pulse_may_finish = 0;

    if (hold_reset) begin
      check(RESET, reset_values(), {"reset values, ", outputs()});
      previous_trk_in = trk_in;
      return;
    end

    if (first_c0 && rising) begin
      first_c0 = 0;
      synced   = 1;
      cycle    = -1;
      check(RESET, previous_trk_in === 1'b0 && trk_in === 1'b1,
            $sformatf("no trk_in rise at the third rising edge, %0.2f ns after the release: %s",
                      $realtime - release_time, outputs()));
    end

    if (!synced) return;

    if (rising) begin
      cycle = (cycle + 1) % 16;
      if (cycle == 0) begin
        if (started)
          check(SEQUENCE, pulses == 10, $sformatf("%0d clk_cmp pulses in a conversion", pulses));
        pulses         = 0;
        started        = 1;
        decided        = '0;
        taken          = 0;
        sampled        = 0;
        valid_expected = result_pending;
        if (result_pending) judge_result();
        result_pending = 0;
      end else if (cycle == 1) begin
        valid_expected = 0;
      end
    end else if (cycle == 15 && started) begin
      if (sampled && taken == 10) begin
        result_pending = 1;
        result_input   = sampled_input;
        result_kind    = sampled_kind;
        result_code    = decided;
      end
      hold_window = 1;
    end

    expect_outputs(rising);
    previous_trk_in = trk_in;
  endtask

  task automatic late(input bit rising);
    expect_known();
    if (hold_reset)
      check(RESET, reset_values(), {"reset values, ", outputs()});
    else if (synced)
      expect_outputs(rising);
  endtask

  // The reset values hold up to the third rising edge after the release,
  // which starts the first c0, so the count is kept at the edge itself.
  always @(posedge clk)
    if (hold_reset && !in_reset) begin
      rises_since_release++;
      if (rises_since_release == 3) begin
        hold_reset = 0;
        first_c0   = 1;
      end
    end

  always @(posedge clk) begin
    #(SETTLE);
    early(1);
    #(HALF - 2 * SETTLE);
    late(1);
  end

  always @(negedge clk) begin
    #(SETTLE);
    early(0);
    #(HALF - 2 * SETTLE);
    late(0);
  end

  // DECISIONS
  // Taken at the falling edge, as the logic takes them
  always @(negedge clk)
    if (synced && started && cycle >= 6 && cycle <= 15) begin
      decided[9 - taken] = ~cmp;
      taken++;
    end

  // EDGE MONITORS
  realtime trk_cm_fall;
  realtime overlap_start;
  bit      overlapping;
  realtime valid_rise, previous_valid_rise;
  bit      valid_period_known;

  always @(negedge trk_cm)
    if (synced) begin
      trk_cm_fall = $realtime;
      if (started && cycle == 3) begin
        sampled       = 1;
        sampled_input = vinp - vinn;
        sampled_kind  = kind;
      end
    end

  always @(negedge trk_in)
    if (synced && !in_reset)
      check(SEQUENCE, $realtime - trk_cm_fall > HALF - SLACK && $realtime - trk_cm_fall < HALF + SLACK,
            $sformatf("trk_in falls %0.2f ns after trk_cm", $realtime - trk_cm_fall));

  always @(posedge clk_cmp) pulses++;

  // An overlap inside one time step is a simulation race, not a hazard, so
  // only an overlap that lasts is an error.
  always @(trk_in, dac_en)
    if (armed) begin
      if (trk_in === 1'b1 && dac_en === 1'b1) begin
        if (!overlapping) overlap_start = $realtime;
        overlapping = 1;
      end else if (overlapping) begin
        overlapping = 0;
        if (!in_reset)
          check(SEQUENCE, $realtime == overlap_start,
                $sformatf("trk_in and dac_en high together for %0.3f ns", $realtime - overlap_start));
      end
    end

  always @(negedge clk) hold_window = 0;

  always @(dac_p, dac_n)
    if (hold_window && !in_reset)
      check(SEQUENCE, held(), {"last trial left early, ", outputs()});

  always @(trk_cm, trk_in, clk_cmp, dac_en, dac_p, dac_n, valid)
    if (hold_reset)
      check(RESET, reset_values(), {"reset values, ", outputs()});

  always @(posedge valid)
    if (synced) begin
      valid_rise = $realtime;
      if (valid_period_known)
        check(VALID, valid_rise - previous_valid_rise > 32 * HALF - SLACK &&
                     valid_rise - previous_valid_rise < 32 * HALF + SLACK,
              $sformatf("valid %0.2f ns after the last one", valid_rise - previous_valid_rise));
      previous_valid_rise = valid_rise;
      valid_period_known  = 1;
    end

  always @(negedge valid)
    if (synced && !in_reset)
      check(VALID, $realtime - valid_rise > 2 * HALF - SLACK && $realtime - valid_rise < 2 * HALF + SLACK,
            $sformatf("valid high for %0.2f ns", $realtime - valid_rise));

  // Data may settle a gate delay after valid, never later
  always @(data)
    if (synced && valid === 1'b1 && $realtime > valid_rise + SLACK)
      check(VALID, 1'b0, $sformatf("data moves to %0d while valid is high", data));

  // SCENARIO STEPS
  task automatic assert_reset();
    pulse_may_finish   = clk === 1'b1 && clk_cmp === 1'b1;
    rst_n              = 1'b0;
    first_c0           = 0;
    armed              = 1;
    in_reset           = 1;
    synced             = 0;
    started            = 0;
    sampled            = 0;
    result_pending     = 0;
    valid_expected     = 0;
    valid_period_known = 0;
    hold_window        = 0;
    last_trial         = '0;  // reset drives code 0 up to the first c0
    #(SETTLE);
    hold_reset = 1;
    check(RESET, reset_values(), {"at assertion, ", outputs()});
  endtask

  // Release at offset ns from a rising edge, negative for the low half before it
  task automatic release_reset(input real offset);
    @(posedge clk);
    if (offset < 0) #(2 * HALF + offset);
    else if (offset > 0) #(offset);
    rst_n               = 1'b1;
    in_reset            = 0;
    release_time        = $realtime;
    rises_since_release = 0;
  endtask

  // Wait for the rising edge of cycle k, then offset ns after it (at least 2 SETTLE)
  task automatic at_cycle(input int k, input real offset);
    do begin
      @(posedge clk);
      #(2 * SETTLE);
    end while (!(synced && started && cycle == k));
    if (offset > 2 * SETTLE) #(offset - 2 * SETTLE);
  endtask

  // One conversion of a DC level, set in c0 and sampled in c4
  task automatic convert(input int category, input real difference);
    at_cycle(0, 3 * SETTLE);
    sine_input = 0;
    kind       = category;
    level      = difference;
  endtask

  task automatic drain();
    at_cycle(0, 3 * SETTLE);
    kind = -1;
    at_cycle(1, 0);
  endtask

  // MAIN SEQUENCE
  int recovery_code = 37;

  initial begin
    kind = -1;
    #0.1;
    assert_reset();
    repeat (3) @(posedge clk);
    release_reset(-15.0);

    // Ramp over every code centre, then each end beyond full scale. With ideal
    // parameters the model's own error at a code centre is zero, so every ramp
    // code must equal the ideal code.
    for (int code = 0; code < 1024; code++) convert(RAMP, code_centre(code));
    convert(RAMP, -0.85);
    convert(RAMP, 0.85);

    // Comparator sense through the model's charge equation (design review R6)
    convert(SENSE, code_centre(12));
    convert(SENSE, code_centre(1011));

    // Sine near Nyquist. The sampled value can sit on a threshold, so each
    // code may be 1 LSB from the ideal code of the sampled input.
    at_cycle(0, 3 * SETTLE);
    kind       = SINE;
    sine_input = 1;
    repeat (1024) at_cycle(0, 3 * SETTLE);
    sine_input = 0;
    kind       = -1;
    drain();

    for (int code = 0; code < 1024; code++)
      check(RAMP, ramp_seen[code], $sformatf("code %0d never converted from its centre", code));

    // Reset in the middle of every half cycle, released alternately in the
    // low and the high half of the clock, a quarter of the releases 0.5 ns
    // from a rising edge, then two conversions
    for (int point = 0; point < 32; point++) begin
      real offset;
      at_cycle(point / 2, (point % 2) * HALF + HALF / 2);
      assert_reset();
      repeat (2) @(posedge clk);
      case (point % 8)
        3:       offset = -0.5;
        7:       offset = 0.5;
        default: offset = point % 2 ? 15.0 : -15.0;
      endcase
      release_reset(offset);
      repeat (2) begin
        convert(RECOVERY, code_centre(recovery_code));
        recovery_code = (recovery_code * 7 + 101) % 1024;
      end
      convert(-1, 0.0);
    end
    drain();

    for (int category = 0; category < COUNT; category++)
      $display("category %s checks %0d errors %0d", category_name(category),
               checks[category], errors[category]);
    $display("done");
    $finish;
  end

  initial begin
    #4_000_000;
    $display("error timeout at %0.2f ns", $realtime);
    $finish;
  end

endmodule
