`timescale 1ns/1ps
// Real-number model of the Ansvelo analog core. The detector current charges Cf, which the triode
// discharges; VINT follows through the integrator loop's pair of poles. The VGA takes VINT to its
// gain code's closed-loop gain through the settling of its compensated divider and its loop's pair of
// poles, and OUT stands on its baseline between the levels that the VGA reaches. The state equations
// are integrated by the trapezoidal rule on a fixed 0.25 ns step. The parameters come from the model
// bench's block simulations at one corner (+ansvelo_params=PATH); the built-in ones are typical.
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

  // Typical values from the model bench at tt (signoff sim signoff/ansvelo.toml model --corner tt),
  // with vga_amp as its extracted layout and the other cells as schematics.
  real cf = 1.9744e-12;                  // integrator feedback capacitance, F: the charge gain is 1/Cf
  real decay_tau = 9.84078e-07;          // Rf Cf of the triode feedback, s
  real reset_tau = 9.4986e-08;           // Cf's time constant with RST high, s
  real int_a1 = 4.89851e-09;             // integrator loop: denominator 1 + a1 s + a2 s^2, s
  real int_a2 = 6.59917e-18;             // s^2
  real out_baseline = 0.250167;          // OUT at rest, V
  real rail_low = 0.000679213;           // lowest and highest OUT that the VGA reaches, V
  real rail_high = 1.79423;
  real noise_rms_code0 = 0.000281516;    // output noise at codes 0 and 31, 10 kHz to 50 MHz, V rms
  real noise_rms_code31 = 0.000849857;
  real noise_corner = 1.04887e+07;       // corner of the first-order noise spectrum, Hz

  // by gain code
  // closed-loop gain, its divider settled (VBASE_VGA's buffer in place)
  real vga_gain [0:31] = '{
    2.03953, 2.17296, 2.30709, 2.44049, 2.57523, 2.7086, 2.84269, 2.97603,
    3.11131, 3.24464, 3.37867, 3.51196, 3.6466, 3.77987, 3.91385, 4.0471,
    4.18324, 4.31646, 4.45039, 4.58359, 4.71812, 4.85129, 4.98516, 5.11831,
    5.25338, 5.38649, 5.52032, 5.65341, 5.78784, 5.92091, 6.05468, 6.18772
  };
  // gain of the divider's capacitors, before its resistors settle
  real vga_gain_fast [0:31] = '{
    1.93051, 2.0539, 2.1803, 2.29942, 2.44782, 2.56921, 2.70026, 2.80837,
    2.96409, 3.07783, 3.22401, 3.33219, 3.48112, 3.60525, 3.73898, 3.83232,
    4.01516, 4.12429, 4.25618, 4.38102, 4.53451, 4.64218, 4.77582, 4.87136,
    5.02857, 5.16134, 5.29518, 5.40214, 5.55392, 5.66124, 5.8175, 5.92335
  };
  // settling time constant of the divider, s
  real vga_settle [0:31] = '{
    2.55476e-08, 3.26268e-08, 2.84692e-08, 3.38865e-08, 2.82501e-08, 3.39784e-08, 3.11107e-08, 3.37447e-08,
    2.77493e-08, 3.1464e-08, 3.15018e-08, 3.39978e-08, 2.9904e-08, 3.50638e-08, 3.31003e-08, 3.28509e-08,
    3.10098e-08, 3.36126e-08, 3.16555e-08, 3.63497e-08, 3.36124e-08, 3.57209e-08, 3.41773e-08, 3.36962e-08,
    3.01049e-08, 3.55169e-08, 3.41171e-08, 3.57569e-08, 3.3459e-08, 3.51917e-08, 3.69895e-08, 3.8277e-08
  };
  // VGA loop: denominator 1 + a1 s + a2 s^2, s
  real vga_a1 [0:31] = '{
    6.38749e-09, 6.19042e-09, 5.82054e-09, 5.43231e-09, 5.74332e-09, 6.09276e-09, 5.45436e-09, 5.69191e-09,
    5.95408e-09, 5.19735e-09, 5.46942e-09, 5.6682e-09, 5.888e-09, 6.15049e-09, 6.36245e-09, 5.21123e-09,
    5.45086e-09, 5.6127e-09, 5.77812e-09, 5.9956e-09, 6.18e-09, 6.33665e-09, 6.50542e-09, 5.02894e-09,
    5.15829e-09, 5.34705e-09, 5.47465e-09, 5.59319e-09, 5.72827e-09, 5.84698e-09, 6.03568e-09, 6.15155e-09
  };
  // s^2
  real vga_a2 [0:31] = '{
    3.16176e-19, 4.61753e-19, 9.58484e-19, 1.20321e-18, 1.47089e-18, 1.31046e-18, 1.69414e-18, 1.6878e-18,
    1.97541e-18, 2.27203e-18, 2.32762e-18, 2.33555e-18, 2.55543e-18, 2.44039e-18, 2.58689e-18, 2.89555e-18,
    3.02393e-18, 3.03153e-18, 3.17818e-18, 3.08567e-18, 3.2603e-18, 3.27475e-18, 3.40753e-18, 3.84576e-18,
    4.05528e-18, 3.96709e-18, 4.0973e-18, 4.13227e-18, 4.30011e-18, 4.33163e-18, 4.34573e-18, 4.38501e-18
  };

  localparam integer SCALARS = 11;
  localparam integer PARAMS = SCALARS + 5 * 32;

  integer code = 0;
  integer comp = 0;
  bit noise_on = 1;
  integer seed = 1;

  // state: Cf's voltage u, VINT's excursion v, the divider's slow part w, OUT's excursion y
  real u = 0.0, v = 0.0, v_rate = 0.0, w = 0.0, y = 0.0, y_rate = 0.0, noise = 0.0;
  real current = 0.0;

  // Parameter names, in the order that the bench writes them.
  function automatic string param_name(input integer index);
    string names [0:SCALARS-1] = '{"cf", "decay_tau", "reset_tau", "int_a1", "int_a2",
      "out_baseline", "rail_low", "rail_high", "noise_rms_code0", "noise_rms_code31", "noise_corner"};
    string tables [0:4] = '{"vga_gain", "vga_gain_fast", "vga_settle", "vga_a1", "vga_a2"};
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
      11: vga_gain[entry] = value;
      12: vga_gain_fast[entry] = value;
      13: vga_settle[entry] = value;
      14: vga_a1[entry] = value;
      15: vga_a2[entry] = value;
    endcase
  endtask

  // Lines 'name value' and '#' comments; every parameter exactly once.
  task automatic read_params(input string path);
    integer fd, count, index, row;
    string line, name, first;
    real value;
    bit seen [0:PARAMS-1];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ansvelo_model: cannot open %s", path);
    for (int k = 0; k < PARAMS; k++) seen[k] = 0;
    row = 0;
    while ($fgets(line, fd)) begin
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

  // One step of tau x' = x_in - x by the trapezoidal rule, with the input at both ends of the step.
  task automatic lag_step(inout real x, input real in_start, input real in_end, input real tau);
    real k;
    k = H / (2.0 * tau);
    x = (x * (1.0 - k) + k * (in_start + in_end)) / (1.0 + k);
  endtask

  // One step of a2 x'' + a1 x' + x = x_in by the trapezoidal rule; a2 = 0 is a single pole.
  task automatic pair_step(inout real x, inout real rate, input real in_start, input real in_end,
                           input real a1, input real a2);
    real k, rate_end;
    k = H * a1 / 2.0 + H * H / 4.0;
    rate_end = (rate * (a2 - k) + H / 2.0 * (in_start + in_end - 2.0 * x)) / (a2 + k);
    x = x + H / 2.0 * (rate + rate_end);
    rate = rate_end;
  endtask

  task automatic power_down();
    u = 0.0;
    v = 0.0;
    v_rate = 0.0;
    w = 0.0;
    y = 0.0;
    y_rate = 0.0;
    noise = 0.0;
    OUT = 0.0;
  endtask

  task automatic step();
    real current_start, u_start, v_start, vga_start, vga_end, tau, stretch, sigma, hold;
    current_start = current;
    current = I_IN;
    if (EN_A !== 1'b1) begin
      power_down();
      return;
    end
    if (!$isunknown(G)) code = G;
    if (!$isunknown(C)) comp = C;

    // Cf charged by the detector with 1/Cf, discharged by the triode (Rf Cf) or the reset switch
    tau = (RST === 1'b1) ? reset_tau : decay_tau;
    u_start = u;
    lag_step(u, current_start * tau / cf, current * tau / cf, tau);

    // VINT behind the integrator loop's pair of poles
    v_start = v;
    pair_step(v, v_rate, u_start, u, int_a1, int_a2);

    // The divider's gain: vga_gain_fast at once, vga_gain after its settling time constant
    vga_start = vga_gain_fast[code] * v_start + (vga_gain[code] - vga_gain_fast[code]) * w;
    lag_step(w, v_start, v, vga_settle[code]);
    vga_end = vga_gain_fast[code] * v + (vga_gain[code] - vga_gain_fast[code]) * w;

    // The VGA loop's poles, measured with comp_code(G); another C scales the Miller capacitance,
    // and with it both coefficients of the denominator
    stretch = (CC_FIXED + CC_UNIT * comp) / (CC_FIXED + CC_UNIT * comp_code(code[4:0]));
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
