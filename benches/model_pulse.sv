`timescale 1ns/1ps
// The model bench's run of the channel model: a settled channel at one gain code with its
// compensation code, one detector pulse at 0.2 us, and OUT written as text from 0.1 us on.
// Plusargs: +code=N +charge=Q (C) +stop=T (s) +record=PATH, and the model's own.
module model_pulse;
  import ansvelo_comp_map::comp_code;

  logic [4:0] gain = 5'd16;
  real charge = 0.2e-12;
  real stop = 0.55e-6;
  string record = "model_pulse.txt";
  real current, out;
  integer code, fd;

  ansvelo_detector detector (.I(current));
  ansvelo_model channel (
    .EN_A(1'b1), .RST(1'b0), .CLAMP(1'b0), .G(gain), .C(comp_code(gain)), .I_IN(current), .OUT(out)
  );

  initial begin
    if ($value$plusargs("code=%d", code)) gain = code[4:0];
    if ($value$plusargs("charge=%f", charge)) ;
    if ($value$plusargs("stop=%f", stop)) ;
    if ($value$plusargs("record=%s", record)) ;
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "model_pulse: cannot write %s", record);
    $fdisplay(fd, "time v(out)");
    fork
      begin
        #200;
        detector.pulse(charge);
      end
      begin
        #100.1;
        while ($realtime < stop * 1e9) begin
          $fdisplay(fd, "%.4e %.9e", $realtime * 1e-9, out);
          #0.25;
        end
      end
    join
    $fclose(fd);
    $display("model_pulse: done");
    $finish;
  end
endmodule
