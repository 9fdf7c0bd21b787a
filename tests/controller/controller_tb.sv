// Controller testbench
`timescale 1ns / 1ps

module controller_tb;

  localparam real Period = 31.25;
  localparam int BitClocks = 32;

  localparam logic [1:0] LISTEN = 2'd0;
  localparam logic [1:0] SAMPLE = 2'd1;
  localparam logic [1:0] QUENCH = 2'd2;
  localparam logic [1:0] ERROR  = 2'd3;

  logic clk = 1'b0;
  logic rstn = 1'b0;
  logic sbb = 1'b0;
  logic det = 1'b0;
  logic tq = 1'b0;
  logic trim = 1'b0;
  logic en_bias, en_div, clr;
  logic [1:0] state;

  int failures = 0;
  int unknown_outputs = 0;
  logic detect_enabled = 1'b1;

  controller dut (.*);

  always #(Period / 2) clk = ~clk;

  // Oscillator, detector and timer stand-ins
  // DET rises four clocks after the tail turns on. The timer starts at
  // DET, holds TQ high for clocks 11 to 15 of its cycle and then rests
  // until CLR.
  int on_clocks = 0;
  int timer_clocks = -1;

  always @(posedge clk) begin
    if (en_bias && sbb) on_clocks <= on_clocks + 1;
    else on_clocks <= 0;
    det <= detect_enabled && en_bias && sbb && on_clocks >= 3;

    if (clr) timer_clocks <= -1;
    else if (timer_clocks < 0 && det) timer_clocks <= 0;
    else if (timer_clocks >= 0 && timer_clocks < 100) timer_clocks <= timer_clocks + 1;
    tq <= (timer_clocks >= 10 && timer_clocks < 15);
  end

  // Check outputs for unknowns
  always @(negedge clk) begin
    if ((^{en_bias, en_div, clr, state}) === 1'bx) begin
      unknown_outputs++;
      $display("%t unknown output: en_bias=%b en_div=%b clr=%b state=%b", $time, en_bias,
               en_div, clr, state);
    end
  end

  // Record state changes
  logic [1:0] trace[$];
  realtime trace_time[$];

  always @(state) begin
    trace.push_back(state);
    trace_time.push_back($realtime);
  end

  task automatic clear_trace();
    trace.delete();
    trace_time.delete();
  endtask

  task automatic send(input logic value);
    @(negedge clk);
    sbb = value;
    repeat (BitClocks - 1) @(negedge clk);
  endtask

  function automatic string state_name(input logic [1:0] value);
    case (value)
      LISTEN: return "LISTEN";
      SAMPLE: return "SAMPLE";
      QUENCH: return "QUENCH";
      ERROR: return "ERROR";
      default: return "X";
    endcase
  endfunction

  task automatic expect_trace(input string name, input string expected);
    string seen = "";
    foreach (trace[i]) seen = {seen, " ", state_name(trace[i])};
    if (seen != expected) begin
      failures++;
      $display("FAIL %s: states%s", name, seen);
    end else begin
      $display("pass %s: states%s", name, seen);
    end
  endtask

  task automatic check(input string name, input logic condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %t", name, $time);
    end else begin
      $display("pass %s", name);
    end
  endtask

  realtime bit_edge;

  initial begin
    // Reset with sBB low
    $display("reset with sBB low");
    repeat (3) @(negedge clk);
    check("reset enters ERROR", state == ERROR && !en_bias && !en_div && clr);
    rstn = 1'b1;
    send(1'b0);
    check("ERROR leaves for LISTEN on a low sBB", state == LISTEN && clr);

    // Detected one, quenched, then back to LISTEN at the bit boundary
    $display("ones detected and quenched");
    clear_trace();
    send(1'b1);
    bit_edge = $realtime + Period;
    send(1'b1);
    send(1'b0);
    expect_trace("two ones", " SAMPLE QUENCH LISTEN SAMPLE QUENCH LISTEN");
    check("LISTEN half a clock after the bit edge",
          trace_time[2] - bit_edge > 0.4 * Period && trace_time[2] - bit_edge < 0.6 * Period);

    // Missed detection
    $display("missed detection");
    detect_enabled = 1'b0;
    clear_trace();
    send(1'b1);
    bit_edge = $realtime - (BitClocks - 1) * Period;
    expect_trace("missed detection", " ERROR");
    check("ERROR 16 clocks after sBBr rises",
          trace_time[0] - bit_edge > 16.4 * Period && trace_time[0] - bit_edge < 16.6 * Period);
    detect_enabled = 1'b1;
    send(1'b0);
    check("back to LISTEN after a zero", state == LISTEN);

    // Reset released in mid-bit with sBB high
    $display("reset released in mid-bit");
    @(negedge clk);
    sbb = 1'b1;
    repeat (5) @(negedge clk);
    rstn = 1'b0;
    repeat (2) @(negedge clk);
    clear_trace();
    rstn = 1'b1;
    repeat (BitClocks - 8) @(negedge clk);
    send(1'b1);
    check("ERROR held while sBB stays high", trace.size() == 0 && state == ERROR && !en_bias);
    send(1'b0);
    send(1'b1);
    bit_edge = $realtime - (BitClocks - 1) * Period;
    send(1'b0);
    expect_trace("after reset", " LISTEN SAMPLE QUENCH LISTEN");
    check("boundary in phase after reset",
          trace_time[3] - bit_edge > 32.4 * Period && trace_time[3] - bit_edge < 32.6 * Period);

    // Trim holds LISTEN with everything enabled
    $display("trim");
    trim = 1'b1;
    send(1'b1);
    check("TRIM holds LISTEN", state == LISTEN && en_bias && en_div && clr);
    trim = 1'b0;
    send(1'b0);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
