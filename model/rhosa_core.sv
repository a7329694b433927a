// Real-number model of the RHOSA analog core: front end, both DAC arrays and the comparator.

`timescale 1ns / 1ps

module rhosa_core (
    input  real        vinp,      // V, read at the falling edge of trk_cm
    input  real        vinn,
    input  real        slope,     // d(vinp - vinn)/dt, V/us
    input  real        curvature, // d2(vinp - vinn)/dt2, V/us^2
    input  logic       trk_cm,
    input  logic       trk_in,
    input  logic       clk_cmp,
    input  logic       dac_en,
    input  logic [9:0] dac_p,
    input  logic [9:0] dac_n,
    output logic       cmp
);

  // PARAMETERS
  // Read from the file given as +core=FILE, one "name value" a line. Every
  // name must be present, so a block run that printed nothing stops the model.
  real    vrefp, vrefn, vcm;
  real    weight_p [0:10];        // bits 0 to 9 and the dummy, in units of 1/1024 of the array
  real    weight_n [0:10];
  real    hold [0:6];             // hold error terms 1, x'', s, x^2, xs, x^2 x'', x^2 s (V, V/us, V/us^2)
  real    offset;                 // comparator trip point in top_p - top_n, V
  real    noise;                  // comparator input-referred noise, V rms, an estimate from .noise
  real    sampling_noise;         // kT/C of one top plate, V rms
  integer seed;

  string        path;
  logic [127:0] name;             // read as packed characters, since Icarus compares no string read by $fscanf
  integer       file, count, found, index;
  real          value;

  initial begin

    found = 0;
    if (!$value$plusargs("core=%s", path)) $fatal(1, "rhosa_core: no +core=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rhosa_core: cannot read %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) $fatal(1, "rhosa_core: unreadable line in %s", path);
      found = found + 1;
      case (name)
        "vrefp":          vrefp = value;
        "vrefn":          vrefn = value;
        "vcm":            vcm = value;
        "offset":         offset = value;
        "noise":          noise = value;
        "sampling_noise": sampling_noise = value;
        "seed":           seed = $rtoi(value);
        "weight_pd":      weight_p[10] = value;
        "weight_nd":      weight_n[10] = value;
        default: begin
          index = name[7:0] - "0";
          if (name >> 8 == "weight_p" && index >= 0 && index <= 9)
            weight_p[index] = value;
          else if (name >> 8 == "weight_n" && index >= 0 && index <= 9)
            weight_n[index] = value;
          else if (name >> 8 == "hold_" && index >= 0 && index <= 6)
            hold[index] = value;
          else
            $fatal(1, "rhosa_core: unknown parameter %0s", name);
        end
      endcase
    end
    $fclose(file);
    if (found != 36) $fatal(1, "rhosa_core: %0d parameters in %s, 36 expected", found, path);
  end

  // SAMPLING
  // The top plates float at the falling edge of trk_cm, which fixes the
  // charge; the bottom plates hold the input with the front end's error.
  real held_p, held_n;            // sampled bottom-plate voltages
  real kick_p, kick_n;            // sampled kT/C on the top plates

  function automatic real gauss();
    return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  // The odd terms go with the input's second derivative, not with x, so a
  // DC input is held with no gain or cubic error, as on the transistors
  // (design notes, "The real-number model").
  function automatic real hold_error(real x, real s, real curve);
    return hold[0] + hold[1] * curve + hold[2] * s + hold[3] * x * x + hold[4] * x * s
           + hold[5] * x * x * curve + hold[6] * x * x * s;
  endfunction

  always @(negedge trk_cm) begin
    real difference, common;
    difference = vinp - vinn;
    common     = (vinp + vinn) / 2.0;
    difference = difference + hold_error(difference, slope, curvature);
    held_p     = common + difference / 2.0;
    held_n     = common - difference / 2.0;
    kick_p     = sampling_noise * gauss();
    kick_n     = sampling_noise * gauss();
  end

  // CHARGE REDISTRIBUTION
  // Each top plate moves from vcm by the weighted sum of its bottom plates'
  // steps from the held input. Undriven plates stay at the held input.
  function automatic real plate(logic bit_value, real held);
    if (!dac_en) return held;
    return bit_value ? vrefp : vrefn;
  endfunction

  function automatic real top_p();
    real sum;
    sum = weight_p[10] * (plate(1'b0, held_p) - held_p);
    for (int bit_index = 0; bit_index < 10; bit_index++)
      sum += weight_p[bit_index] * (plate(dac_p[bit_index], held_p) - held_p);
    return vcm + kick_p + sum / 1024.0;
  endfunction

  function automatic real top_n();
    real sum;
    sum = weight_n[10] * (plate(1'b1, held_n) - held_n);
    for (int bit_index = 0; bit_index < 10; bit_index++)
      sum += weight_n[bit_index] * (plate(dac_n[bit_index], held_n) - held_n);
    return vcm + kick_n + sum / 1024.0;
  endfunction

  // COMPARATOR
  // outp is high when top_p - top_n exceeds the offset, and the SR latch
  // holds it through the comparator's reset half cycle. The decision time
  // is fixed near the comparator bench's, since the codes do not depend on
  // it while it stays within the half cycle.
  localparam real DECISION = 4.0;  // ns

  initial cmp = 1'b0;

  // +tops=FILE writes top_p - top_n at every comparator edge, one a line
  integer tops_file = 0;
  string  tops_path;

  initial
    if ($value$plusargs("tops=%s", tops_path)) begin
      tops_file = $fopen(tops_path, "w");
      if (tops_file == 0) $fatal(1, "rhosa_core: cannot write %s", tops_path);
    end

  always @(posedge clk_cmp) begin
    real input_difference;
    if ((^{trk_cm, trk_in, dac_en, dac_p, dac_n}) === 1'bx) begin
      cmp <= #(DECISION) 1'bx;
    end else begin
      if (tops_file != 0) begin
        $fdisplay(tops_file, "%.9e", top_p() - top_n());
        $fflush(tops_file);
      end
      input_difference = top_p() - top_n() - offset + noise * gauss();
      cmp <= #(DECISION) input_difference > 0.0;
    end
  end

endmodule
