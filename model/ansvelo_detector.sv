`timescale 1ns/1ps
// Detector current of the transistor benches (benches/detector.spice): a 2 ns linear rise and a
// 5 ns exponential fall, drawn as the same piecewise-linear wave, whose corners are 0.5 ns apart.
module ansvelo_detector (output real I);

  localparam real RISE_NS = 2.0;
  localparam real FALL_NS = 5.0;
  localparam real CORNER_NS = 0.5;
  localparam integer TAIL_CORNERS = 130;
  localparam real UPDATE_NS = 0.05;
  localparam integer PULSES = 8;

  real start_ns [0:PULSES-1];
  real peak [0:PULSES-1];
  integer next = 0;
  real shape_charge;
  real quiet_ns = 0.0;
  event started;

  // charge of the wave for a peak of 1 A, corner to corner as ngspice integrates it
  function automatic real wave_charge();
    real charge;
    charge = 0.5 * RISE_NS;
    for (int k = 1; k <= TAIL_CORNERS; k++)
      charge += 0.5 * CORNER_NS * ($exp(-(k - 1) * CORNER_NS / FALL_NS) + $exp(-k * CORNER_NS / FALL_NS));
    charge += 0.5 * CORNER_NS * $exp(-TAIL_CORNERS * CORNER_NS / FALL_NS);
    return charge * 1e-9;
  endfunction

  // the wave for a peak of 1 A, t ns after its start
  function automatic real wave(input real t);
    real corner;
    integer k;
    if (t < 0.0) return 0.0;
    if (t < RISE_NS) return t / RISE_NS;
    corner = (t - RISE_NS) / CORNER_NS;
    k = $rtoi(corner);
    if (k < TAIL_CORNERS)
      return $exp(-k * CORNER_NS / FALL_NS)
        + (corner - k) * ($exp(-(k + 1) * CORNER_NS / FALL_NS) - $exp(-k * CORNER_NS / FALL_NS));
    if (k == TAIL_CORNERS) return (1.0 - (corner - k)) * $exp(-k * CORNER_NS / FALL_NS);
    return 0.0;
  endfunction

  // A pulse of charge q (C) from now. Up to PULSES can overlap, and a later one takes the oldest slot.
  task pulse(input real q);
    start_ns[next] = $realtime;
    peak[next] = q / shape_charge;
    next = (next + 1) % PULSES;
    quiet_ns = $realtime + RISE_NS + (TAIL_CORNERS + 1) * CORNER_NS;
    -> started;
  endtask

  initial begin
    shape_charge = wave_charge();
    for (int k = 0; k < PULSES; k++) begin
      start_ns[k] = -1.0e9;
      peak[k] = 0.0;
    end
    I = 0.0;
    forever begin
      real sum;
      if ($realtime > quiet_ns) begin
        I = 0.0;
        @(started);
      end
      sum = 0.0;
      for (int k = 0; k < PULSES; k++) sum += peak[k] * wave($realtime - start_ns[k]);
      I = sum;
      #(UPDATE_NS);
    end
  end

endmodule
