// Model testbench with direct drive
`timescale 1ns / 1ps

module drive_tb;

  logic sbb = 1'b0;
  logic en_bias = 1'b1;
  logic sustain = 1'b0;
  logic clr = 1'b1;
  logic det, tq;
  real amplitude, venv, vcap;

  oneqt_model model (.*);

  // Read a drive time, or never
  function automatic real time_of(input string name);
    real at_ns;
    if (!$value$plusargs({name, "=%f"}, at_ns)) return 1e30;
    return at_ns;
  endfunction

  initial begin
    string path;
    real stop_ns, step_ns;
    int file;

    if (!$value$plusargs("trace=%s", path)) $fatal(1, "drive: give +trace=FILE");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "drive: give +stop_ns=TIME");
    step_ns = 0.5;
    wait (model.parameters_ready);

    // Start the drives
    fork
      begin
        #(time_of("sbb_rise_ns") - $realtime) sbb = 1'b1;
      end
      begin
        #(time_of("clr_fall_ns") - $realtime) clr = 1'b0;
      end
      begin
        #(time_of("en_bias_fall_ns") - $realtime) en_bias = 1'b0;
      end
      begin
        #(time_of("sustain_rise_ns") - $realtime) sustain = 1'b1;
        #(time_of("sustain_fall_ns") - $realtime) sustain = 1'b0;
      end
    join_none

    // Write the trace between the model's steps, which fall 0.1 ns past each half nanosecond
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "drive: cannot write the trace %s", path);
    $fdisplay(file, "t_ns sbb en_bias sustain clr det tq amplitude_v venv_v");
    for (real t = 0.0; t <= stop_ns; t += step_ns) begin
      if (t > $realtime) #(t - $realtime);
      $fdisplay(file, "%.2f %b %b %b %b %b %b %.9e %.6f", t, sbb, en_bias, sustain, clr, det, tq, amplitude, venv);
    end
    $fclose(file);
    $display("drive: trace of %.0f ns written", stop_ns);
    $finish;
  end

endmodule
