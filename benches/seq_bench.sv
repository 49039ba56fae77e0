// Self-checking bench of the sequencer around the channel model and the detector.
`timescale 1ns/1ps

module seq_bench;

  localparam realtime HALF_PERIOD = 12.5;   // 40 MHz
  localparam int WAKE_CLOCKS = 88;
  localparam int READY_CLOCKS = 8;
  localparam int GAIN_CLAMP_CLOCKS = 16;

  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       en = 1'b0;
  logic [4:0] gain = 5'd31;

  logic       en_a, rst, clamp, ready;
  logic [4:0] g;
  logic [2:0] c;
  real        i_det, out;

  ansvelo_seq dut (
    .CLK(clk), .EN(en), .GAIN(gain),
    .EN_A(en_a), .RST(rst), .CLAMP(clamp), .G(g), .C(c), .READY(ready)
  );

  ansvelo_model model (
    .EN_A(en_a), .RST(rst), .CLAMP(clamp), .G(g), .C(c), .I_IN(i_det), .OUT(out)
  );

  ansvelo_detector detector (.I(i_det));

  // Clock; a stop takes effect once the clock is low
  initial forever begin
    #HALF_PERIOD;
    if (clk_run || clk) clk = ~clk;
  end

  int edges = 0;
  always @(posedge clk) edges++;

  // Reporting
  function automatic string choose(input bit first, input string when_first, input string otherwise);
    if (first) return when_first;
    return otherwise;
  endfunction

  int checks = 0, failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) $display("check %s pass", name);
    else begin
      failures++;
      $display("check %s FAIL %s", name, choose(detail == "", "with no detail", detail));
    end
  endtask

  // Compensation map, read from its table and not from the generated package
  int comp_map [32];
  string map_error = "";

  task automatic read_comp_map;
    string path, header;
    int fd, gain_code, comp_code, rows, status;
    if (!$value$plusargs("comp_map=%s", path)) path = "design/comp_map.tsv";
    for (int k = 0; k < 32; k++) comp_map[k] = -1;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      map_error = {"cannot open ", path};
      return;
    end
    status = $fgets(header, fd);
    rows = 0;
    while ($fscanf(fd, "%d %d\n", gain_code, comp_code) == 2) begin
      rows++;
      if (gain_code < 0 || gain_code > 31 || comp_code < 0 || comp_code > 7)
        map_error = $sformatf("row %0d out of range: %0d %0d", rows, gain_code, comp_code);
      else if (comp_map[gain_code] != -1)
        map_error = $sformatf("gain code %0d listed twice", gain_code);
      else
        comp_map[gain_code] = comp_code;
    end
    $fclose(fd);
    if (map_error == "" && rows != 32) map_error = $sformatf("%0d rows in %s, 32 expected", rows, path);
  endtask

  // Events since EN last rose, by clock edge and time
  int      en_rise_edge = -1, release_edge = -1;
  int      rst_fall_edge = -1, clamp_fall_edge = -1, ready_rise_edge = -1;
  int      rst_falls = 0, clamp_falls = 0;
  realtime en_rise_time = 0.0, rst_fall_time = 0.0, clamp_fall_time = 0.0, ready_rise_time = 0.0;

  always @(posedge en) begin
    en_rise_edge = edges;
    en_rise_time = $realtime;
    release_edge = -1;
    rst_fall_edge = -1;
    clamp_fall_edge = -1;
    ready_rise_edge = -1;
    rst_falls = 0;
    clamp_falls = 0;
  end

  always @(posedge dut.run_n) release_edge = edges;

  always @(negedge rst) begin
    rst_fall_edge = edges;
    rst_fall_time = $realtime;
    rst_falls++;
  end

  always @(negedge clamp) begin
    clamp_fall_edge = edges;
    clamp_fall_time = $realtime;
    clamp_falls++;
  end

  always @(posedge ready) begin
    ready_rise_edge = edges;
    ready_rise_time = $realtime;
  end

  // Events of a gain change
  int      clamp_rise_edge = -1, ready_fall_edge = -1, rst_rises = 0;
  realtime g_change_time = 0.0, c_change_time = 0.0;

  always @(posedge clamp) clamp_rise_edge = edges;
  always @(negedge ready) ready_fall_edge = edges;
  always @(posedge rst) rst_rises++;
  always @(g) g_change_time = $realtime;
  always @(c) c_change_time = $realtime;

  // C that the sequencer must set: gain code 0's under CLAMP, where the VGA is a follower, and
  // G's when the clamp is open
  function automatic int expected_comp(input logic clamp_now, input logic [4:0] gain_now);
    return comp_map[clamp_now === 1'b0 ? gain_now : 5'd0];
  endfunction

  // Whole-run watches: READY against RST and CLAMP, EN_A against EN, C against G and CLAMP
  int    ready_clashes = 0, en_a_misses = 0, code_misses = 0;
  string ready_clash_at = "", en_a_miss_at = "", code_miss_at = "";

  always @(posedge clk) begin
    #1;
    if (ready !== 1'b0 && (ready !== 1'b1 || rst !== 1'b0 || clamp !== 1'b0)) begin
      if (ready_clashes == 0)
        ready_clash_at = $sformatf("at %0.1f ns READY %b RST %b CLAMP %b", $realtime, ready, rst, clamp);
      ready_clashes++;
    end
    if (en_a !== en) begin
      if (en_a_misses == 0) en_a_miss_at = $sformatf("at %0.1f ns", $realtime);
      en_a_misses++;
    end
    if (map_error == "" && ^g !== 1'bx && c !== expected_comp(clamp, g)) begin
      if (code_misses == 0) code_miss_at = $sformatf("at %0.1f ns G %0d CLAMP %b C %0d", $realtime, g, clamp, c);
      code_misses++;
    end
  end

  always @(en) begin
    #0.001;
    if (en_a !== en) begin
      if (en_a_misses == 0) en_a_miss_at = $sformatf("at %0.3f ns, just after EN moved", $realtime);
      en_a_misses++;
    end
  end

  // Stimulus helpers

  // EN moves the given time after a rising clock edge, never on one
  task automatic set_en_after_edge(input logic level, input realtime delay);
    @(posedge clk);
    #delay;
    en = level;
  endtask

  task automatic set_gain(input logic [4:0] code);
    @(negedge clk);
    gain = code;
  endtask

  task automatic wait_ready(input int max_clocks);
    #1;
    for (int k = 0; k < max_clocks && ready !== 1'b1; k++) begin
      @(posedge clk);
      #1;
    end
  endtask

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Largest excursion of OUT from its level at the call, over a span
  task automatic out_excursion(input realtime span, output real base, output real peak);
    base = out;
    peak = 0.0;
    repeat ($rtoi(span / 0.5)) begin
      #0.5;
      if (out - base > peak) peak = out - base;
      if (base - out > peak) peak = base - out;
    end
  endtask

  // The wake-up after EN rose: synchroniser, count, release and READY
  task automatic check_wake(input string tag, input bit timed);
    int sync_clocks, count_clocks, ready_clocks;
    realtime release_after;
    wait_ready(WAKE_CLOCKS + 40);
    sync_clocks = release_edge - en_rise_edge;
    count_clocks = rst_fall_edge - release_edge;
    ready_clocks = ready_rise_edge - rst_fall_edge;
    release_after = rst_fall_time - en_rise_time;

    check({tag, "_sync"}, release_edge >= 0 && (sync_clocks == 2 || sync_clocks == 3),
          choose(release_edge < 0, "the synchroniser did not release the state",
          $sformatf("the synchroniser released the state %0d clocks after EN rose, 2 or 3 expected",
                      sync_clocks)));
    check({tag, "_count"}, release_edge >= 0 && rst_fall_edge >= 0 && count_clocks == WAKE_CLOCKS,
          choose(release_edge < 0 || rst_fall_edge < 0, "no release of the state or no fall of RST",
          $sformatf("RST fell %0d clocks after the synchroniser released the state, %0d expected",
                      count_clocks, WAKE_CLOCKS)));
    check({tag, "_together"}, rst_falls == 1 && clamp_falls == 1 && rst_fall_edge == clamp_fall_edge
                              && rst_fall_time == clamp_fall_time,
          $sformatf("RST fell %0d times, at clock %0d; CLAMP fell %0d times, at clock %0d",
                    rst_falls, rst_fall_edge, clamp_falls, clamp_fall_edge));
    if (timed)
      check({tag, "_release_time"}, rst_fall_edge >= 0 && release_after >= 2200.0 && release_after <= 2300.0,
            choose(rst_fall_edge < 0, "RST did not fall",
            $sformatf("RST and CLAMP fell %0.1f ns after EN rose, 2200 to 2300 ns expected", release_after)));
    check({tag, "_ready"}, rst_fall_edge >= 0 && ready_rise_edge >= 0 && ready_clocks == READY_CLOCKS,
          choose(rst_fall_edge < 0 || ready_rise_edge < 0, "RST did not fall or READY did not rise",
          $sformatf("READY rose %0d clocks after RST and CLAMP fell, %0d expected", ready_clocks,
                      READY_CLOCKS)));
  endtask

  // A gain change while enabled: one edge for G, CLAMP and C (gain code 0's), 16 clamp clocks, C to
  // the table's code for G on the edge where the clamp opens, READY 8 clocks later
  task automatic check_gain_change(input string tag, input logic [4:0] code);
    int change_edge, rst_rises_before;
    realtime change_time;
    rst_rises_before = rst_rises;
    set_gain(code);
    @(posedge clk);
    change_time = $realtime;
    #1;
    change_edge = edges;
    check({tag, "_one_edge"}, g === code && c === comp_map[0] && g_change_time == change_time
                              && c_change_time == change_time && clamp === 1'b1
                              && clamp_rise_edge == change_edge,
          $sformatf("G %0d C %0d (code 0's %0d) CLAMP %b on the edge at %0.1f ns; G moved at %0.1f ns, C at %0.1f ns",
                    g, c, comp_map[0], clamp, change_time, g_change_time, c_change_time));
    check({tag, "_ready_low"}, ready === 1'b0 && ready_fall_edge == change_edge,
          $sformatf("READY %b on the edge of the change, last fell at clock %0d, the change was clock %0d",
                    ready, ready_fall_edge, change_edge));
    wait_ready(GAIN_CLAMP_CLOCKS + READY_CLOCKS + 10);
    check({tag, "_clamp_16"}, clamp_fall_edge - change_edge == GAIN_CLAMP_CLOCKS,
          $sformatf("CLAMP high for %0d clocks, %0d expected", clamp_fall_edge - change_edge,
                    GAIN_CLAMP_CLOCKS));
    check({tag, "_c_at_open"}, c === comp_map[code] && c_change_time == clamp_fall_time,
          $sformatf("C %0d (table %0d), last moved at %0.1f ns, the clamp opened at %0.1f ns", c,
                    comp_map[code], c_change_time, clamp_fall_time));
    check({tag, "_ready_8"}, ready === 1'b1 && ready_rise_edge - clamp_fall_edge == READY_CLOCKS,
          $sformatf("READY %b, rose %0d clocks after the clamp opened, %0d expected", ready,
                    ready_rise_edge - clamp_fall_edge, READY_CLOCKS));
    check({tag, "_rst_low"}, rst === 1'b0 && rst_rises == rst_rises_before,
          $sformatf("RST %b, rose %0d times during the change", rst, rst_rises - rst_rises_before));
  endtask

  // Run
  initial begin
    real base, peak, amplitude;
    int edges_before, misses;
    string detail;

    read_comp_map();

    // Power-down with the clock running
    wait_clocks(10);
    check("rest_before_enable", en_a === 1'b0 && rst === 1'b1 && clamp === 1'b1 && ready === 1'b0,
          $sformatf("EN_A %b RST %b CLAMP %b READY %b with EN low", en_a, rst, clamp, ready));

    // Wake-up, with a pulse during the count that the reset and clamp must swallow
    set_en_after_edge(1'b1, 7.0);
    #1800;
    detector.pulse(0.2e-12);
    out_excursion(300.0, base, peak);
    check("pulse_in_reset", peak < 0.03,
          $sformatf("OUT moved %0.4f V during the count for 0.2 pC", peak));
    check_wake("wake", 1'b1);

    // 0.2 pC at code 31 once ready
    #500;
    detector.pulse(0.2e-12);
    out_excursion(300.0, base, amplitude);
    check("pulse_code31", g === 5'd31 && amplitude > 0.48 && amplitude < 0.72,
          $sformatf("%0.4f V above the baseline of %0.4f V at code %0d for 0.2 pC, 0.48 to 0.72 V expected",
                    amplitude, base, g));
    #2000;

    // Gain changes while enabled, the second with a pulse held off by the clamp
    check_gain_change("gain_change", 5'd20);
    #500;
    set_gain(5'd31);
    @(posedge clk);
    #50;
    detector.pulse(0.2e-12);
    out_excursion(300.0, base, peak);
    check("pulse_clamped", clamp === 1'b1 && peak < 0.03,
          $sformatf("OUT moved %0.4f V for 0.2 pC with CLAMP %b", peak, clamp));
    wait_ready(GAIN_CLAMP_CLOCKS + READY_CLOCKS + 10);

    // G and C at every gain code once the clamp has opened, C against the table
    check("comp_map_read", map_error == "", map_error);
    misses = 0;
    detail = "";
    for (int code = 0; code < 32; code++) begin
      set_gain(code[4:0]);
      @(posedge clk);
      wait_ready(GAIN_CLAMP_CLOCKS + READY_CLOCKS + 10);
      if (g !== code[4:0] || c !== comp_map[code] || ready !== 1'b1) begin
        if (misses < 4) detail = {detail, $sformatf(" code %0d: G %0d C %0d READY %b, table %0d;", code, g,
                                                    c, ready, comp_map[code])};
        misses++;
      end
    end
    check("comp_map_all_codes", map_error == "" && misses == 0,
          $sformatf("%0d of 32 codes wrong:%s", misses, detail));
    set_gain(5'd31);
    wait_ready(GAIN_CLAMP_CLOCKS + READY_CLOCKS + 10);
    check("ready_after_code_sweep", ready === 1'b1 && g === 5'd31 && c === comp_map[31],
          $sformatf("READY %b G %0d C %0d", ready, g, c));

    // EN glitch shorter than a clock period after READY: the whole sequence restarts
    #300;
    set_en_after_edge(1'b0, 7.0);
    edges_before = edges;
    #1;
    check("glitch_powers_down", en_a === 1'b0 && rst === 1'b1 && clamp === 1'b1 && ready === 1'b0,
          $sformatf("1 ns into the glitch: EN_A %b RST %b CLAMP %b READY %b", en_a, rst, clamp, ready));
    #9;
    en = 1'b1;
    check("glitch_between_edges", edges == edges_before,
          $sformatf("%0d clock edges inside the 10 ns glitch", edges - edges_before));
    check_wake("glitch_restart", 1'b1);

    // EN drop of 30 ns across one clock edge, 40 clocks into the count
    #500;
    set_en_after_edge(1'b0, 7.0);
    #300;
    set_en_after_edge(1'b1, 20.0);
    wait_clocks(40);
    check("mid_count_still_held", rst === 1'b1 && clamp === 1'b1 && ready === 1'b0,
          $sformatf("40 clocks into the count: RST %b CLAMP %b READY %b", rst, clamp, ready));
    set_en_after_edge(1'b0, 10.0);
    #1;
    check("mid_count_drop_holds", rst === 1'b1 && clamp === 1'b1 && ready === 1'b0 && en_a === 1'b0,
          $sformatf("in the drop: EN_A %b RST %b CLAMP %b READY %b", en_a, rst, clamp, ready));
    #29;
    en = 1'b1;
    check_wake("mid_count_restart", 1'b1);

    // Power-down with the clock stopped: EN_A, RST, CLAMP and READY move with no clock edge
    #500;
    clk_run = 1'b0;
    #100;
    edges_before = edges;
    en = 1'b0;
    #0.1;
    check("stopped_clock_powerdown", en_a === 1'b0 && rst === 1'b1 && clamp === 1'b1 && ready === 1'b0
                                     && edges == edges_before && clk === 1'b0,
          $sformatf("0.1 ns after EN fell, clock stopped: EN_A %b RST %b CLAMP %b READY %b, %0d edges",
                    en_a, rst, clamp, ready, edges - edges_before));
    #500;
    check("powerdown_out_low", out < 0.01 && out > -0.01,
          $sformatf("OUT %0.4f V 0.5 us into power-down", out));

    // EN back with the clock still stopped: nothing is released without the synchroniser
    en = 1'b1;
    #1000;
    check("no_release_without_clock", en_a === 1'b1 && rst === 1'b1 && clamp === 1'b1 && ready === 1'b0
                                      && edges == edges_before,
          $sformatf("1 us after EN rose, clock stopped: EN_A %b RST %b CLAMP %b READY %b", en_a, rst,
                    clamp, ready));
    clk_run = 1'b1;
    check_wake("clock_restart", 1'b0);

    // Whole-run watches
    #500;
    check("ready_never_with_rst_or_clamp", ready_clashes == 0,
          $sformatf("%0d clock edges, first %s", ready_clashes, ready_clash_at));
    check("en_a_follows_en", en_a_misses == 0,
          $sformatf("%0d misses, first %s", en_a_misses, en_a_miss_at));
    check("c_follows_g", map_error == "" && code_misses == 0,
          $sformatf("%0d clock edges with C off the table (gain code 0's under CLAMP), first %s%s", code_misses, code_miss_at, map_error));

    $display("checks %0d failures %0d", checks, failures);
    $finish(0);
  end

endmodule
