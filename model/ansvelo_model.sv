`timescale 1ns/1ps
// Real-number model of the Ansvelo analog core, integrated by the trapezoidal rule on a fixed 0.25 ns
// step. The detector current charges Cf, the triode discharges it with the current of its DC sweep,
// and VINT follows through the integrator loop's poles within its swing; past that swing the summing
// node takes the rest of the charge. The VGA brings VINT to the closed-loop gain of its code through
// the settling of its divider and its loop's poles, within the levels that OUT can reach. The
// parameters come from the model bench's block simulations at one corner (+ansvelo_params=PATH),
// and the built-in ones are typical.
module ansvelo_model (
  input  logic       EN_A,   // analog enable; low: OUT held low, integrator and VGA reset
  input  logic       RST,    // integrator reset: VINT returns to its baseline
  input  logic       CLAMP,  // output clamp: OUT held at its baseline
  input  logic [4:0] G,      // gain code
  input  logic [2:0] C,      // compensation code (sets the poles with G)
  input  real        I_IN,   // detector current in A, drawn out of the summing node as the
                             // transistor benches' detector draws it (positive q gives a positive pulse at OUT)
  output real        OUT     // output voltage, V
);
  import ansvelo_comp_map::comp_code;

  localparam real STEP_NS = 0.25;
  localparam real H = STEP_NS * 1e-9;
  localparam real TWO_PI = 6.283185307179586;

  // Miller capacitance of the VGA op-amp: fixed branch, and the unit that C switches in
  localparam real CC_FIXED = 1.1e-12;
  localparam real CC_UNIT = 0.4e-12;

  // the detector's source capacitance at the summing node, which takes the charge that Cf cannot
  // once VINT stops at the end of its swing
  localparam real SOURCE_CAP = 10e-12;

  // voltages across Cf at which the triode's current is tabulated; 0 V is entry TRIODE_REST
  localparam real TRIODE_FIRST = -0.24;
  localparam real TRIODE_STEP = 0.06;
  localparam integer TRIODE_REST = 4;

  // Typical values from the model bench at tt (signoff sim signoff/ansvelo.toml model --corner tt),
  // with vga_amp as its extracted layout and the other cells as schematics.
  real cf = 1.9744e-12;                  // integrator feedback capacitance, F: the charge gain is 1/Cf
  real decay_tau = 9.84096e-07;          // Rf Cf of the triode feedback, s
  real reset_tau = 9.49862e-08;          // Cf's time constant with RST high, s
  real int_a1 = 4.8985e-09;              // integrator loop: denominator 1 + a1 s + a2 s^2, s
  real int_a2 = 6.59917e-18;             // s^2
  real out_baseline = 0.250167;          // OUT at rest, V
  real rail_low = 0.000577813;           // lowest and highest OUT that the VGA reaches, V
  real rail_high = 1.79423;
  real noise_rms_code0 = 0.000281516;    // output noise at codes 0 and 31, 10 kHz to 50 MHz, V rms
  real noise_rms_code31 = 0.000849857;
  real noise_corner = 1.04887e+07;       // corner of the first-order noise spectrum, Hz
  real int_swing_low = -0.243095;        // VINT's excursions from VBASE_INT at the ends of its swing, V
  real int_swing_high = 1.54934;

  // by gain code
  // closed-loop gain, its divider settled (VBASE_VGA's buffer in place)
  real vga_gain [0:31] = '{
    2.03954, 2.17297, 2.3071, 2.4405, 2.57524, 2.70861, 2.84269, 2.97603,
    3.11131, 3.24463, 3.37865, 3.51194, 3.64657, 3.77984, 3.91381, 4.04705,
    4.18319, 4.3164, 4.45032, 4.58351, 4.71803, 4.85119, 4.98506, 5.11819,
    5.25325, 5.38636, 5.52017, 5.65325, 5.78767, 5.92072, 6.05448, 6.18751
  };
  // gain of the divider's capacitors, before its resistors settle
  real vga_gain_fast [0:31] = '{
    1.93057, 2.05393, 2.18034, 2.29943, 2.44784, 2.56922, 2.70027, 2.80836,
    2.96407, 3.0778, 3.22397, 3.33214, 3.48104, 3.60516, 3.73886, 3.83222,
    4.015, 4.12414, 4.25598, 4.38083, 4.53424, 4.64191, 4.77548, 4.87111,
    5.02819, 5.16102, 5.2948, 5.40176, 5.55343, 5.66077, 5.81697, 5.92282
  };
  // settling time constant of the divider, s
  real vga_settle [0:31] = '{
    2.55599e-08, 3.26361e-08, 2.84767e-08, 3.38917e-08, 2.82549e-08, 3.39808e-08, 3.1111e-08, 3.37428e-08,
    2.77443e-08, 3.14577e-08, 3.14915e-08, 3.39859e-08, 2.98866e-08, 3.50429e-08, 3.30746e-08, 3.28302e-08,
    3.09755e-08, 3.35787e-08, 3.16162e-08, 3.63061e-08, 3.35559e-08, 3.56667e-08, 3.41159e-08, 3.36488e-08,
    3.0044e-08, 3.54502e-08, 3.40432e-08, 3.56861e-08, 3.33732e-08, 3.51099e-08, 3.68879e-08, 3.81805e-08
  };
  // VGA loop: denominator 1 + a1 s + a2 s^2, s
  real vga_a1 [0:31] = '{
    6.38782e-09, 6.19058e-09, 5.82069e-09, 5.43238e-09, 5.7434e-09, 6.0928e-09, 5.45436e-09, 5.69188e-09,
    5.95399e-09, 5.19728e-09, 5.46929e-09, 5.66806e-09, 5.88776e-09, 6.15023e-09, 6.3621e-09, 5.211e-09,
    5.45048e-09, 5.61234e-09, 5.77766e-09, 5.99513e-09, 6.17937e-09, 6.33604e-09, 6.50467e-09, 5.02851e-09,
    5.15766e-09, 5.34648e-09, 5.47397e-09, 5.59253e-09, 5.72742e-09, 5.84618e-09, 6.03474e-09, 6.15063e-09
  };
  // s^2
  real vga_a2 [0:31] = '{
    3.14781e-19, 4.6086e-19, 9.57832e-19, 1.2028e-18, 1.47052e-18, 1.31025e-18, 1.69411e-18, 1.68794e-18,
    1.97578e-18, 2.27239e-18, 2.32828e-18, 2.33634e-18, 2.55656e-18, 2.44193e-18, 2.58879e-18, 2.8967e-18,
    3.02586e-18, 3.03349e-18, 3.1805e-18, 3.08863e-18, 3.26388e-18, 3.27835e-18, 3.41162e-18, 3.84806e-18,
    4.05815e-18, 3.9705e-18, 4.1011e-18, 4.13605e-18, 4.3045e-18, 4.33595e-18, 4.35162e-18, 4.39091e-18
  };

  // triode current with TRIODE_FIRST + k TRIODE_STEP across Cf, A
  real triode_current [0:31] = '{
    -5.72229e-07, -4.12452e-07, -2.63677e-07, -1.26116e-07, 0, 1.14381e-07, 2.16885e-07, 3.07503e-07,
    3.8625e-07, 4.53164e-07, 5.08317e-07, 5.51827e-07, 5.83915e-07, 6.05092e-07, 6.16764e-07, 6.21919e-07,
    6.23967e-07, 6.24865e-07, 6.25339e-07, 6.25637e-07, 6.25852e-07, 6.26022e-07, 6.26168e-07, 6.26297e-07,
    6.26417e-07, 6.26529e-07, 6.26636e-07, 6.2674e-07, 6.26841e-07, 6.2694e-07, 6.27038e-07, 6.27134e-07
  };

  localparam integer SCALARS = 13;
  localparam integer PARAMS = SCALARS + 6 * 32;

  logic [4:0] code = 5'd0;
  logic [2:0] comp = 3'd0;
  bit noise_on = 1;
  integer seed = 1;

  // state: the charge on Cf and the summing node, VINT's excursion v towards int_target, the
  // divider's slow part w, OUT's excursion y
  real charge = 0.0, int_target = 0.0, v = 0.0, v_rate = 0.0, w = 0.0, y = 0.0, y_rate = 0.0, noise = 0.0;
  real current = 0.0;

  // Parameter names, in the order that the bench writes them.
  function automatic string param_name(input integer index);
    string names [0:SCALARS-1] = '{"cf", "decay_tau", "reset_tau", "int_a1", "int_a2",
      "out_baseline", "rail_low", "rail_high", "noise_rms_code0", "noise_rms_code31", "noise_corner",
      "int_swing_low", "int_swing_high"};
    string tables [0:5] = '{"vga_gain", "vga_gain_fast", "vga_settle", "vga_a1", "vga_a2", "triode_current"};
    if (index < SCALARS) return names[index];
    return $sformatf("%s_%0d", tables[(index - SCALARS) / 32], (index - SCALARS) % 32);
  endfunction

  task automatic store(input integer index, input real value);
    integer entry;
    entry = (index - SCALARS) % 32;
    case (index < SCALARS ? index : SCALARS + (index - SCALARS) / 32)
      0: cf = value;
      1: decay_tau = value;
      2: reset_tau = value;
      3: int_a1 = value;
      4: int_a2 = value;
      5: out_baseline = value;
      6: rail_low = value;
      7: rail_high = value;
      8: noise_rms_code0 = value;
      9: noise_rms_code31 = value;
      10: noise_corner = value;
      11: int_swing_low = value;
      12: int_swing_high = value;
      13: vga_gain[entry] = value;
      14: vga_gain_fast[entry] = value;
      15: vga_settle[entry] = value;
      16: vga_a1[entry] = value;
      17: vga_a2[entry] = value;
      18: triode_current[entry] = value;
    endcase
  endtask

  // Lines 'name value' and '#' comments, with every parameter exactly once.
  task automatic read_params(input string path);
    integer fd, count, index, row;
    string line, name, first;
    real value;
    bit seen [0:PARAMS-1];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ansvelo_model: cannot open %s", path);
    for (int k = 0; k < PARAMS; k++) seen[k] = 0;
    row = 0;
    while ($fgets(line, fd) != 0) begin
      row++;
      if ($sscanf(line, "%s", first) < 1 || first.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "ansvelo_model: %s line %0d is not 'name value'", path, row);
      index = -1;
      for (int k = 0; k < PARAMS; k++) if (param_name(k) == name) index = k;
      if (index < 0) $fatal(1, "ansvelo_model: %s line %0d: unknown parameter %s", path, row, name);
      if (seen[index]) $fatal(1, "ansvelo_model: %s line %0d: %s given twice", path, row, name);
      seen[index] = 1;
      store(index, value);
    end
    $fclose(fd);
    for (int k = 0; k < PARAMS; k++)
      if (!seen[k]) $fatal(1, "ansvelo_model: %s has no value for %s", path, param_name(k));
  endtask

  function automatic real clip(input real x, input real low, input real high);
    return (x > high) ? high : (x < low) ? low : x;
  endfunction

  // One step of tau x' = x_in - x by the trapezoidal rule, with the input at both ends of the step.
  task automatic lag_step(inout real x, input real in_start, input real in_end, input real tau);
    real k;
    k = H / (2.0 * tau);
    x = (x * (1.0 - k) + k * (in_start + in_end)) / (1.0 + k);
  endtask

  // One step of a2 x'' + a1 x' + x = x_in by the trapezoidal rule (a2 = 0 is a single pole).
  task automatic pair_step(inout real x, inout real rate, input real in_start, input real in_end,
                           input real a1, input real a2);
    real k, rate_end;
    k = H * a1 / 2.0 + H * H / 4.0;
    rate_end = (rate * (a2 - k) + H / 2.0 * (in_start + in_end - 2.0 * x)) / (a2 + k);
    x = x + H / 2.0 * (rate + rate_end);
    rate = rate_end;
  endtask

  // Cf's voltage for a charge. Past VINT's swing the summing node moves too, and the source's
  // capacitance in series with Cf takes the rest.
  function automatic real cf_voltage(input real q);
    if (q > cf * int_swing_high) return int_swing_high + (q - cf * int_swing_high) / (cf + SOURCE_CAP);
    if (q < cf * int_swing_low) return int_swing_low + (q - cf * int_swing_low) / (cf + SOURCE_CAP);
    return q / cf;
  endfunction

  // The triode's current with x across Cf: the DC sweep's, interpolated and carried on straight past
  // its ends, scaled so that its conductance at rest is the AC fit's Cf/decay_tau.
  function automatic real triode(input real x);
    real position, rest, swept;
    integer k;
    position = (x - TRIODE_FIRST) / TRIODE_STEP;
    k = $rtoi($floor(position));
    if (k < 0) k = 0;
    if (k > 30) k = 30;
    swept = triode_current[k] + (position - k) * (triode_current[k + 1] - triode_current[k]);
    rest = (triode_current[TRIODE_REST + 1] - triode_current[TRIODE_REST - 1]) / (2.0 * TRIODE_STEP);
    return (swept - triode_current[TRIODE_REST]) * cf / (decay_tau * rest);
  endfunction

  task automatic power_down();
    charge = 0.0;
    int_target = 0.0;
    v = 0.0;
    v_rate = 0.0;
    w = 0.0;
    y = 0.0;
    y_rate = 0.0;
    noise = 0.0;
    OUT = 0.0;
  endtask

  task automatic step();
    real current_start, int_start, v_start, vga_start, vga_end, stretch, sigma, hold;
    current_start = current;
    current = I_IN;
    if (EN_A !== 1'b1) begin
      power_down();
      return;
    end
    if (!$isunknown(G)) code = G;
    if (!$isunknown(C)) comp = C;

    // Cf charged by the detector, discharged by the reset switch with its time constant, or else by
    // the triode. The triode's current is taken at the start of the step: the step is 4000 times
    // shorter than the decay, so the forward step errs by about 1e-4 of it.
    if (RST === 1'b1)
      lag_step(charge, current_start * reset_tau, current * reset_tau, reset_tau);
    else
      charge = charge + H * ((current_start + current) / 2.0 - triode(cf_voltage(charge)));

    // VINT behind the integrator loop's pair of poles, within its swing
    int_start = int_target;
    int_target = clip(charge / cf, int_swing_low, int_swing_high);
    v_start = v;
    pair_step(v, v_rate, int_start, int_target, int_a1, int_a2);
    if (v > int_swing_high || v < int_swing_low) begin
      v = clip(v, int_swing_low, int_swing_high);
      v_rate = 0.0;
    end

    // The divider's gain: vga_gain_fast at once, vga_gain after its settling time constant
    vga_start = vga_gain_fast[code] * v_start + (vga_gain[code] - vga_gain_fast[code]) * w;
    lag_step(w, v_start, v, vga_settle[code]);
    vga_end = vga_gain_fast[code] * v + (vga_gain[code] - vga_gain_fast[code]) * w;

    // The VGA loop's poles were measured with comp_code(G). Another C scales the Miller capacitance,
    // and with it both coefficients of the denominator.
    stretch = (CC_FIXED + CC_UNIT * comp) / (CC_FIXED + CC_UNIT * comp_code(code));
    pair_step(y, y_rate, vga_start, vga_end, vga_a1[code] * stretch, vga_a2[code] * stretch);

    // OUT reaches no further than the VGA does
    if (y > rail_high - out_baseline) begin
      y = rail_high - out_baseline;
      y_rate = 0.0;
    end else if (y < rail_low - out_baseline) begin
      y = rail_low - out_baseline;
      y_rate = 0.0;
    end

    // the clamp holds OUT on its baseline
    if (CLAMP === 1'b1) begin
      y = 0.0;
      y_rate = 0.0;
      noise = 0.0;
    end else if (noise_on) begin
      // first-order noise of the rms of .noise at this gain, and its corner
      sigma = noise_rms_code0 + (noise_rms_code31 - noise_rms_code0)
        * (vga_gain[code] - vga_gain[0]) / (vga_gain[31] - vga_gain[0]);
      hold = $exp(-TWO_PI * noise_corner * H);
      noise = hold * noise + $sqrt(1.0 - hold * hold) * sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    end

    OUT = out_baseline + y + noise;
    if (OUT > rail_high) OUT = rail_high;
    if (OUT < rail_low) OUT = rail_low;
  endtask

  initial begin
    string path;
    integer setting;
    if ($value$plusargs("ansvelo_seed=%d", setting)) seed = setting;
    if ($value$plusargs("ansvelo_noise=%d", setting)) noise_on = (setting != 0);
    if ($value$plusargs("ansvelo_params=%s", path)) read_params(path);
    power_down();
    forever begin
      #(STEP_NS);
      step();
    end
  end

endmodule
