`timescale 1ns/1ps
// Pulse trains on the channel model for make sweeps, at one gain code. Each charge of the list gets
// a window of its own, which starts with the channel reset by 1 ns of EN_A low: 'count' pulses
// of that charge from 'first' on, 'period' apart, and OUT from 'start' to 'stop' written to
// PREFIX_K.txt, with times from the window's start.
// Plusargs: +code=N +charges=Q0,Q1,... (C) +count=N +first=T +period=T +start=T +stop=T +sample=T (s)
// +record=PREFIX, and the model's own (+ansvelo_params, +ansvelo_noise, +ansvelo_seed).
module sweep_pulses;
  import ansvelo_comp_map::comp_code;

  logic [4:0] gain = 5'd31;
  logic enable = 1'b0;
  real charges [$];
  integer count = 1;
  real first = 0.2e-6;
  real period = 1e-6;
  real start = 0.1e-6;
  real stop = 0.55e-6;
  real sample = 0.25e-9;
  string record = "sweep_pulses";
  real current, out;

  ansvelo_detector detector (.I(current));
  ansvelo_model channel (
    .EN_A(enable), .RST(1'b0), .CLAMP(1'b0), .G(gain), .C(comp_code(gain)), .I_IN(current), .OUT(out)
  );

  // comma-separated numbers
  task automatic read_charges(input string text);
    integer from;
    string item;
    from = 0;
    for (int i = 0; i <= text.len(); i++) begin
      if (i < text.len() && text.substr(i, i) != ",") continue;
      item = text.substr(from, i - 1);
      if (item.len() == 0) $fatal(1, "sweep_pulses: empty item in '%s'", text);
      charges.push_back(item.atoreal());
      from = i + 1;
    end
  endtask

  initial begin
    integer code, fd;
    string text;
    real origin;
    if ($value$plusargs("code=%d", code)) gain = code[4:0];
    if ($value$plusargs("charges=%s", text)) read_charges(text);
    else charges.push_back(0.2e-12);
    if ($value$plusargs("count=%d", count)) ;
    if ($value$plusargs("first=%f", first)) ;
    if ($value$plusargs("period=%f", period)) ;
    if ($value$plusargs("start=%f", start)) ;
    if ($value$plusargs("stop=%f", stop)) ;
    if ($value$plusargs("sample=%f", sample)) ;
    if ($value$plusargs("record=%s", record)) ;
    if (sample < 0.25e-9) $fatal(1, "sweep_pulses: the sample interval is below the model's 0.25 ns step");
    if (stop <= start || first < 1e-9) $fatal(1, "sweep_pulses: the record stops before it starts, or a pulse comes during the reset");

    foreach (charges[window]) begin
      // windows start on a whole nanosecond, so that each pulse meets the model's steps alike
      #($ceil($realtime + 0.5) - $realtime);
      origin = $realtime;
      enable = 1'b0;
      #1 enable = 1'b1;
      fd = $fopen($sformatf("%s_%0d.txt", record, window), "w");
      if (fd == 0) $fatal(1, "sweep_pulses: cannot write %s_%0d.txt", record, window);
      $fdisplay(fd, "time v(out)");
      fork
        for (int k = 0; k < count; k++) begin
          #(origin + (first + k * period) * 1e9 - $realtime);
          detector.pulse(charges[window]);
        end
        // samples fall 0.1 ns after the model's steps, so that none races an update
        begin
          #(origin + start * 1e9 + 0.1 - $realtime);
          while ($realtime - origin < stop * 1e9) begin
            $fdisplay(fd, "%.7e %.9e", ($realtime - origin) * 1e-9, out);
            #(sample * 1e9);
          end
        end
      join
      $fclose(fd);
    end
    $display("sweep_pulses: done");
    $finish;
  end
endmodule
