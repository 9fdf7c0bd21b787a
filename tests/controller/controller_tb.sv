// Controller testbench with the analog model
`timescale 1ns / 1ps

// PRBS-15 generator, checked on its own by prbs_tb.sv
package prbs15;

  // x^15 + x^14 + 1 from the all-ones seed, sending the bit shifted out
  localparam logic [14:0] Seed = 15'h7fff;

  function automatic logic [14:0] next_state(input logic [14:0] state);
    return {state[13:0], state[14] ^ state[13]};
  endfunction

  function automatic logic bit_of(input logic [14:0] state);
    return state[14];
  endfunction

endpackage

module controller_tb;

  import prbs15::*;

  localparam real Period = 31.25;
  localparam int BitClocks = 32;
  localparam int ListenClocks = 16;
  localparam int StartClocks = 16;

  localparam real StartEdgeNs = 50.0;
  localparam real StartLimitNs = 1000.0;
  localparam int TraceStopNs = 600;
  localparam int LeadBits = 2;
  localparam int TrailBits = 2;
  localparam int PrintedMismatches = 20;

  localparam logic [1:0] LISTEN = 2'd0;
  localparam logic [1:0] SAMPLE = 2'd1;
  localparam logic [1:0] QUENCH = 2'd2;
  localparam logic [1:0] ERROR  = 2'd3;

  logic clk = 1'b0;
  logic rstn = 1'b0;
  logic sbb = 1'b0;
  logic trim = 1'b0;
  logic det, tq;
  logic en_bias, en_div, clr, sustain;
  logic [1:0] state;

  controller dut (.*);

  always #(Period / 2) clk = ~clk;

  // Model and its inputs
  // The start mode drives the model without the controller, and a held tank keeps the
  // model's sBB low so that the oscillator never starts. SUSTAIN comes from the controller
  // in every mode. The start mode holds the controller in reset, so SUSTAIN is low from the
  // first clock, well ahead of the sBB edge, and the model starts at the start current.
  logic drive_model = 1'b0;
  logic forced_en_bias = 1'b0;
  logic forced_clr = 1'b1;
  logic tank_held = 1'b0;
  logic model_sbb, model_en_bias, model_clr, tail_request;
  real amplitude, venv, vcap;

  assign model_sbb     = sbb & ~tank_held;
  assign model_en_bias = drive_model ? forced_en_bias : en_bias;
  assign model_clr     = drive_model ? forced_clr : clr;
  assign tail_request  = model_sbb & model_en_bias & ~tq;

  oneqt_model model (
      .sbb(model_sbb),
      .en_bias(model_en_bias),
      .sustain(sustain),
      .clr(model_clr),
      .det,
      .tq,
      .amplitude,
      .venv,
      .vcap
  );

  function automatic string state_name(input logic [1:0] value);
    case (value)
      LISTEN: return "LISTEN";
      SAMPLE: return "SAMPLE";
      QUENCH: return "QUENCH";
      ERROR: return "ERROR";
      default: return "X";
    endcase
  endfunction

  // Reference controller
  // Every register below is a copy kept from the state table, and each clock evaluates the
  // table from the values held before that clock.
  logic       ref_sbbr, ref_sbbr_last;
  logic       ref_det_meta, ref_dets, ref_dets_last;
  logic       ref_tq_meta, ref_tqs;
  int         ref_phase;
  logic       ref_rise_seen;
  int         ref_listen_clocks;
  int         ref_start_clocks;
  logic [1:0] ref_state;
  logic       ref_en_bias, ref_en_div, ref_clr, ref_sustain;

  always @(posedge clk or negedge rstn) begin : reference
    logic [1:0] next;
    logic boundary, detected, timeout;

    if (!rstn) begin
      // sBBr and its last value reset high, so a release in mid-bit with sBB high shows no rise
      ref_sbbr          = 1'b1;
      ref_sbbr_last     = 1'b1;
      ref_det_meta      = 1'b0;
      ref_dets          = 1'b0;
      ref_dets_last     = 1'b0;
      ref_tq_meta       = 1'b0;
      ref_tqs           = 1'b0;
      ref_phase         = 0;
      ref_rise_seen     = 1'b0;
      ref_listen_clocks = 0;
      ref_start_clocks  = 0;
      ref_state         = ERROR;
      ref_en_bias       = 1'b0;
      ref_en_div        = 1'b0;
      ref_clr           = 1'b1;
      ref_sustain       = 1'b0;
    end else begin
      // Bit boundary and detection edge
      boundary = ref_phase == BitClocks - 1;
      detected = ref_dets && !ref_dets_last;

      // LISTEN timeout
      // The count restarts when it expires and is held at zero under TRIM.
      if (!trim && ref_state == LISTEN && ref_sbbr && !detected) ref_listen_clocks++;
      else ref_listen_clocks = 0;
      timeout = ref_listen_clocks == ListenClocks;
      if (timeout) ref_listen_clocks = 0;

      // Next state from the table
      next = ref_state;
      if (trim) next = LISTEN;
      else
        case (ref_state)
          LISTEN:
            if (ref_sbbr && detected) next = SAMPLE;
            else if (ref_sbbr && timeout) next = ERROR;
          SAMPLE:
            if (ref_tqs) next = QUENCH;
            else if (!ref_sbbr || boundary) next = ERROR;
          QUENCH:
            if (!ref_tqs && (boundary || !ref_sbbr)) next = LISTEN;
            else if (ref_tqs && boundary && ref_sbbr) next = ERROR;
          default:
            if (!ref_sbbr || (boundary && ref_rise_seen)) next = LISTEN;
        endcase

      // Outputs of the next state, with sBBr and TQs as this clock loads them
      if (trim) {ref_en_bias, ref_en_div, ref_clr} = 3'b111;
      else
        case (next)
          LISTEN: {ref_en_bias, ref_en_div, ref_clr} = {2'b10, ~sbb};
          SAMPLE: {ref_en_bias, ref_en_div, ref_clr} = 3'b110;
          QUENCH: {ref_en_bias, ref_en_div, ref_clr} = {2'b00, ~ref_tq_meta};
          default: {ref_en_bias, ref_en_div, ref_clr} = 3'b001;
        endcase

      // Start under TRIM
      // The count holds the clocks in a row that saw TRIM and sBBr high, this one included.
      // SUSTAIN needs the full count and sBBr still high after this clock.
      if (trim && ref_sbbr) ref_start_clocks = (ref_start_clocks < StartClocks) ? ref_start_clocks + 1 : StartClocks;
      else ref_start_clocks = 0;
      if (trim) ref_sustain = sbb && ref_start_clocks == StartClocks;
      else ref_sustain = next == SAMPLE;
      ref_state = next;

      // Phase counter, restarted by a rise of sBBr
      if (ref_sbbr && !ref_sbbr_last) begin
        ref_phase = 1;
        ref_rise_seen = 1'b1;
      end else begin
        ref_phase = (ref_phase + 1) % BitClocks;
      end

      // Register sBB and synchronize DET and TQ
      ref_sbbr_last = ref_sbbr;
      ref_sbbr      = sbb;
      ref_dets_last = ref_dets;
      ref_dets      = ref_det_meta;
      ref_det_meta  = det;
      ref_tqs       = ref_tq_meta;
      ref_tq_meta   = tq;
    end
  end

  // Compare with the controller and look for unknowns
  logic checking = 1'b0;
  int mismatches = 0;
  int unknown_outputs = 0;

  always @(negedge clk) begin
    if (checking && {state, en_bias, en_div, clr, sustain}
        !== {ref_state, ref_en_bias, ref_en_div, ref_clr, ref_sustain}) begin
      mismatches++;
      if (mismatches <= PrintedMismatches)
        $display("check: at %.2f ns the controller gives %s, en_bias %b, en_div %b, clr %b, sustain %b and the table %s, %b, %b, %b, %b",
                 $realtime, state_name(state), en_bias, en_div, clr, sustain, state_name(ref_state), ref_en_bias,
                 ref_en_div, ref_clr, ref_sustain);
      if (mismatches == PrintedMismatches) $display("check: further mismatches are counted, not printed");
    end
    if ((^{en_bias, en_div, clr, sustain, state}) === 1'bx) begin
      unknown_outputs++;
      $display("unknown output at %.2f ns: en_bias %b, en_div %b, clr %b, sustain %b, state %b", $realtime,
               en_bias, en_div, clr, sustain, state);
    end
  end

  // Record state changes and ERROR entries
  logic [1:0] trace[$];
  realtime trace_time[$];
  logic [1:0] last_state = ERROR;
  int error_entries = 0;

  always @(state) begin
    trace.push_back(state);
    trace_time.push_back($realtime);
    if (rstn && state == ERROR && last_state != ERROR) error_entries++;
    last_state = state;
  end

  // Record SUSTAIN edges
  realtime sustain_rises[$];
  realtime sustain_falls[$];

  always @(sustain) begin
    if (sustain === 1'b1) sustain_rises.push_back($realtime);
    else if (sustain === 1'b0) sustain_falls.push_back($realtime);
  end

  task automatic clear_trace();
    trace.delete();
    trace_time.delete();
    sustain_rises.delete();
    sustain_falls.delete();
  endtask

  // Raise sBB and wait for SAMPLE, at most to two clocks before the bit ends
  task automatic raise_until_sample(output int waited);
    @(negedge clk);
    sbb = 1'b1;
    waited = 1;
    while (state != SAMPLE && waited < BitClocks - 2) begin
      @(negedge clk);
      waited++;
    end
  endtask

  task automatic send(input logic value);
    @(negedge clk);
    sbb = value;
    repeat (BitClocks - 1) @(negedge clk);
  endtask

  task automatic reset_controller();
    rstn = 1'b0;
    sbb = 1'b0;
    repeat (3) @(negedge clk);
    rstn = 1'b1;
  endtask

  // Start mode

  real det_rise_ns = -1.0;

  always @(posedge det) if (drive_model && sbb && det_rise_ns < 0.0) det_rise_ns = $realtime;

  task automatic write_trace(input string path);
    int file;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "start: cannot write the trace %s", path);
    $fdisplay(file, "t_ns sbb det amplitude_v venv_v vcap_v");
    for (int t = 0; t <= TraceStopNs; t++) begin
      if (t > $realtime) #(t - $realtime);
      $fdisplay(file, "%0d %b %b %.6e %.6f %.6f", t, model_sbb, det, amplitude, venv, vcap);
    end
    $fclose(file);
  endtask

  task automatic run_start();
    string trace_path;
    drive_model = 1'b1;
    forced_en_bias = 1'b1;
    forced_clr = 1'b1;
    wait (model.parameters_ready);
    if ($value$plusargs("trace=%s", trace_path))
      fork
        write_trace(trace_path);
      join_none

    // Clear the timer, then raise sBB
    #10 forced_clr = 1'b0;
    #(StartEdgeNs - $realtime);
    if (det !== 1'b0) $fatal(1, "start: DET is not low before the sBB edge");
    sbb = 1'b1;

    #(StartLimitNs);
    if (det_rise_ns < 0.0) $fatal(1, "start: DET did not rise within %.0f ns of the sBB edge", StartLimitNs);
    $display("latency_ns = %.2f", det_rise_ns - StartEdgeNs);
  endtask

  // Record mode

  int record_bits;
  int bit_index = -LeadBits - 1;
  logic bit_value = 1'b0;
  logic recording = 1'b0;
  real needed_ns;

  // Time of a one with the clock running and the tank at half its sustain amplitude
  // TQ stops the clock in the macro before the controller drops en_div.
  logic above_half, sending;
  real good_ns = 0.0;
  real good_since_ns = 0.0;
  logic div_seen = 1'b0;

  assign above_half = amplitude >= 0.5 * model.amplitude_sustain_v;
  assign sending = en_div & ~tq & above_half;

  always @(sending) begin
    if (sending) good_since_ns = $realtime;
    else good_ns += $realtime - good_since_ns;
  end

  always @(posedge en_div) div_seen = 1'b1;

  // Tail-on time, each stretch counted to the bit in which it started
  int stretch_bit = -1;
  real stretch_start_ns = 0.0;
  real tail_total_ns = 0.0;

  always @(tail_request) begin
    if (tail_request === 1'b1) begin
      stretch_bit = bit_index;
      stretch_start_ns = $realtime;
    end else if (stretch_bit >= 0) begin
      if (stretch_bit < record_bits) tail_total_ns += $realtime - stretch_start_ns;
      stretch_bit = -1;
    end
  end

  // Timer cycles that end with the Schmitt trigger rather than CLR
  real cycle_start_ns = 0.0;
  real quench_start_ns = 0.0;
  logic cycle_open = 1'b0;
  real share_total = 0.0;
  int cycles = 0;

  always @(posedge model.run) begin
    cycle_start_ns = $realtime;
    cycle_open = recording;
  end

  always @(posedge tq) quench_start_ns = $realtime;

  always @(negedge tq) begin
    if (cycle_open && !model_clr) begin
      share_total += ($realtime - quench_start_ns) / ($realtime - cycle_start_ns);
      cycles++;
    end
    cycle_open = 1'b0;
  end

  int lost_bits = 0;
  int ones = 0;

  // Judge the bit that ends now
  task automatic close_bit();
    if (sending) good_ns += $realtime - good_since_ns;
    if (bit_index >= 0 && bit_index < record_bits) begin
      if (bit_value && good_ns < needed_ns) lost_bits++;
      if (!bit_value && div_seen) lost_bits++;
    end
  endtask

  task automatic open_bit(input int index, input logic value);
    bit_index = index;
    bit_value = value;
    good_ns = 0.0;
    good_since_ns = $realtime;
    div_seen = en_div;
  endtask

  task automatic run_record();
    logic [14:0] prbs_state;
    logic value;

    record_bits = 10000;
    if ($test$plusargs("bits=")) begin
      void'($value$plusargs("bits=%d", record_bits));
      if (record_bits <= 0) $fatal(1, "record: +bits must be a positive count");
    end
    wait (model.parameters_ready);
    needed_ns = 50.0 / model.carrier_mhz * 1e3;

    checking = 1'b1;
    reset_controller();
    recording = 1'b1;

    // Send the pattern between leading and trailing zeros
    prbs_state = Seed;
    for (int index = -LeadBits; index < record_bits + TrailBits; index++) begin
      value = 1'b0;
      if (index >= 0 && index < record_bits) begin
        value = bit_of(prbs_state);
        prbs_state = next_state(prbs_state);
        ones += value;
      end
      @(negedge clk);
      close_bit();
      open_bit(index, value);
      sbb = value;
      if (index > 0 && index % 1000 == 0) $display("record: %0d of %0d bits sent", index, record_bits);
      repeat (BitClocks - 1) @(negedge clk);
    end
    @(negedge clk);
    close_bit();
    if (stretch_bit >= 0 && stretch_bit < record_bits) tail_total_ns += $realtime - stretch_start_ns;

    $display("bits = %0d", record_bits);
    $display("ones = %0d", ones);
    $display("error_entries = %0d", error_entries);
    $display("lost_bits = %0d", lost_bits);
    if (ones > 0) $display("tail_on_ns = %.2f", tail_total_ns / ones);
    if (cycles > 0) $display("quench_share = %.4f", share_total / cycles);
    $display("check_failures = %0d", mismatches);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (ones == 0) $fatal(1, "record: the pattern holds no one, so no tail-on time is given");
    if (cycles == 0) $fatal(1, "record: no timer cycle ended with its Schmitt trigger, so no quench share is given");
  endtask

  // Directed mode

  int failures = 0;

  task automatic expect_trace(input string name, input string expected);
    string seen = "";
    foreach (trace[i]) seen = {seen, " ", state_name(trace[i])};
    if (seen != expected) begin
      failures++;
      $display("FAIL %s: states%s, expected%s", name, seen, expected);
    end else begin
      $display("pass %s: states%s", name, seen);
    end
  endtask

  task automatic check(input string name, input logic condition);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s at %.2f ns", name, $realtime);
    end else begin
      $display("pass %s", name);
    end
  endtask

  function automatic logic between(input realtime interval, input real low, input real high);
    return interval > low * Period && interval < high * Period;
  endfunction

  task automatic run_directed();
    realtime bit_edge, cut, released, entered, gap;
    int waited;

    checking = 1'b1;
    wait (model.parameters_ready);

    // Reset with sBB low
    $display("reset with sBB low");
    repeat (3) @(negedge clk);
    check("reset enters ERROR", state == ERROR && !en_bias && !en_div && clr && !sustain);
    rstn = 1'b1;
    send(1'b0);
    check("ERROR leaves for LISTEN on a low sBB", state == LISTEN && clr);

    // Detected ones, quenched, then back to LISTEN at the bit boundary
    $display("ones detected and quenched");
    clear_trace();
    send(1'b1);
    bit_edge = $realtime + Period;
    send(1'b1);
    send(1'b0);
    expect_trace("two ones", " SAMPLE QUENCH LISTEN SAMPLE QUENCH LISTEN");
    check("LISTEN half a clock after the bit edge", trace.size() > 2 && between(trace_time[2] - bit_edge, 0.4, 0.6));
    check("SUSTAIN rises on entry to SAMPLE in two ones", trace.size() > 4 && sustain_rises.size() == 2
          && sustain_rises[0] == trace_time[0] && sustain_rises[1] == trace_time[3]);
    check("SUSTAIN falls on entry to QUENCH in two ones", trace.size() > 4 && sustain_falls.size() == 2
          && sustain_falls[0] == trace_time[1] && sustain_falls[1] == trace_time[4]);

    // Missed detection, with the model's sBB held low
    $display("missed detection");
    tank_held = 1'b1;
    clear_trace();
    send(1'b1);
    bit_edge = $realtime - (BitClocks - 1) * Period;
    expect_trace("missed detection", " ERROR");
    check("ERROR 16 clocks after sBBr rises", trace.size() > 0 && between(trace_time[0] - bit_edge, 16.4, 16.6));
    check("SUSTAIN low through a missed detection", sustain_rises.size() == 0 && !sustain);
    tank_held = 1'b0;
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
    check("ERROR held while sBB stays high", trace.size() == 0 && state == ERROR && !en_bias && !sustain);
    send(1'b0);
    send(1'b1);
    bit_edge = $realtime - (BitClocks - 1) * Period;
    send(1'b0);
    expect_trace("after reset", " LISTEN SAMPLE QUENCH LISTEN");
    check("boundary in phase after reset", trace.size() > 3 && between(trace_time[3] - bit_edge, 32.4, 32.6));
    check("SUSTAIN follows SAMPLE after reset", trace.size() > 2 && sustain_rises.size() == 1
          && sustain_falls.size() == 1 && sustain_rises[0] == trace_time[1] && sustain_falls[0] == trace_time[2]);

    // One cut short while in SAMPLE
    $display("sBB falls in SAMPLE");
    clear_trace();
    raise_until_sample(waited);
    @(negedge clk);
    sbb = 1'b0;
    cut = $realtime;
    repeat (BitClocks - 1 - waited) @(negedge clk);
    send(1'b0);
    expect_trace("one cut short", " SAMPLE ERROR LISTEN");
    check("ERROR one clock after sBBr falls", trace.size() > 1 && between(trace_time[1] - cut, 1.4, 1.6));
    check("LISTEN once ERROR sees sBBr low", trace.size() > 2 && between(trace_time[2] - cut, 2.4, 2.6));
    check("SUSTAIN falls on entry to ERROR", trace.size() > 1 && sustain_rises.size() == 1
          && sustain_falls.size() == 1 && sustain_rises[0] == trace_time[0] && sustain_falls[0] == trace_time[1]);

    // Trim holds LISTEN with everything enabled
    $display("trim");
    clear_trace();
    trim = 1'b1;
    send(1'b1);
    bit_edge = $realtime - (BitClocks - 1) * Period;
    check("TRIM holds LISTEN", state == LISTEN && en_bias && en_div && clr);
    check("SUSTAIN 16 clocks after sBBr rises under TRIM", sustain_rises.size() == 1
          && between(sustain_rises[0] - bit_edge, 16.4, 16.6));
    check("SUSTAIN held past 16 clocks under TRIM", sustain && sustain_falls.size() == 0);
    trim = 1'b0;
    released = $realtime;
    send(1'b0);
    send(1'b0);
    check("LISTEN after TRIM", state == LISTEN && clr);
    check("SUSTAIN falls as TRIM is released", sustain_falls.size() == 1
          && between(sustain_falls[0] - released, 0.4, 0.6) && !sustain);

    // TRIM released inside a long one with no detection
    // The one outlasts the 16-clock count, so a count that ran under TRIM would expire early.
    $display("trim released in a one");
    tank_held = 1'b1;
    trim = 1'b1;
    @(negedge clk);
    sbb = 1'b1;
    repeat (40) @(negedge clk);
    check("SUSTAIN high in a long one under TRIM", sustain);
    clear_trace();
    trim = 1'b0;
    released = $realtime;
    repeat (20) @(negedge clk);
    expect_trace("trim released in a one", " ERROR");
    check("ERROR 16 clocks after TRIM falls", trace.size() > 0 && between(trace_time[0] - released, 15.4, 15.6));
    check("SUSTAIN falls as TRIM is released in a one", sustain_rises.size() == 0 && sustain_falls.size() == 1
          && between(sustain_falls[0] - released, 0.4, 0.6));
    tank_held = 1'b0;
    sbb = 1'b0;
    send(1'b0);
    send(1'b0);
    check("LISTEN after the released one", state == LISTEN);

    // Ones under TRIM at and below the start count
    // A one of 16 clocks ends on the clock that would raise SUSTAIN, and a one of 17 holds it
    // for a single clock.
    $display("short ones under TRIM");
    trim = 1'b1;
    send(1'b0);
    clear_trace();
    @(negedge clk);
    sbb = 1'b1;
    repeat (10) @(negedge clk);
    sbb = 1'b0;
    repeat (BitClocks - 11) @(negedge clk);
    check("SUSTAIN low in a one of 10 clocks under TRIM", sustain_rises.size() == 0 && !sustain);
    @(negedge clk);
    sbb = 1'b1;
    repeat (StartClocks) @(negedge clk);
    sbb = 1'b0;
    repeat (BitClocks - StartClocks - 1) @(negedge clk);
    check("SUSTAIN low in a one of 16 clocks under TRIM", sustain_rises.size() == 0 && !sustain);
    @(negedge clk);
    sbb = 1'b1;
    bit_edge = $realtime;
    repeat (StartClocks + 1) @(negedge clk);
    sbb = 1'b0;
    repeat (BitClocks - StartClocks - 2) @(negedge clk);
    check("SUSTAIN for one clock in a one of 17 clocks under TRIM", sustain_rises.size() == 1
          && sustain_falls.size() == 1 && between(sustain_rises[0] - bit_edge, 16.4, 16.6)
          && between(sustain_falls[0] - sustain_rises[0], 0.9, 1.1));

    // sBB low for one clock under TRIM
    // The start count restarts from the new rise of sBBr.
    $display("one clock low under TRIM");
    @(negedge clk);
    sbb = 1'b1;
    repeat (24) @(negedge clk);
    clear_trace();
    sbb = 1'b0;
    gap = $realtime;
    @(negedge clk);
    sbb = 1'b1;
    repeat (24) @(negedge clk);
    check("SUSTAIN falls as sBBr falls under TRIM", sustain_falls.size() == 1
          && between(sustain_falls[0] - gap, 0.4, 0.6));
    check("SUSTAIN 16 clocks after sBBr rises again", sustain_rises.size() == 1
          && between(sustain_rises[0] - gap, 17.4, 17.6) && sustain);
    sbb = 1'b0;
    trim = 1'b0;
    send(1'b0);
    send(1'b0);
    check("LISTEN after the ones under TRIM", state == LISTEN && !sustain);

    // TRIM raised in SAMPLE
    // The count starts on the first clock that sees TRIM, so SUSTAIN returns on the 16th.
    $display("trim raised in a one");
    clear_trace();
    raise_until_sample(waited);
    check("SUSTAIN high in SAMPLE", state == SAMPLE && sustain);
    trim = 1'b1;
    entered = $realtime;
    repeat (20) @(negedge clk);
    check("SUSTAIN falls as TRIM is raised in SAMPLE", sustain_falls.size() == 1
          && between(sustain_falls[0] - entered, 0.4, 0.6));
    check("SUSTAIN on the 16th clock of TRIM raised in a one", sustain_rises.size() == 2
          && between(sustain_rises[1] - entered, 15.4, 15.6) && sustain);
    sbb = 1'b0;
    @(negedge clk);
    trim = 1'b0;
    send(1'b0);
    send(1'b0);
    check("LISTEN after TRIM raised in a one", state == LISTEN && !sustain);

    // Reset in a one under TRIM
    // Reset drops SUSTAIN at once, and the count starts again on the first clock after release.
    $display("reset in a one under TRIM");
    trim = 1'b1;
    @(negedge clk);
    sbb = 1'b1;
    repeat (20) @(negedge clk);
    check("SUSTAIN high before reset under TRIM", sustain);
    clear_trace();
    rstn = 1'b0;
    #1;
    check("reset drops SUSTAIN at once", !sustain && state == ERROR);
    repeat (2) @(negedge clk);
    rstn = 1'b1;
    released = $realtime;
    repeat (20) @(negedge clk);
    check("SUSTAIN on the 16th clock after reset under TRIM", sustain_rises.size() == 1
          && between(sustain_rises[0] - released, 15.4, 15.6) && sustain && state == LISTEN);
    sbb = 1'b0;
    @(negedge clk);
    trim = 1'b0;
    send(1'b0);
    send(1'b0);
    check("LISTEN after reset under TRIM", state == LISTEN && !sustain);

    $display("failures = %0d", failures + mismatches);
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  // Mode
  initial begin
    string mode;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "testbench: give +mode=start, record or directed");
    if (mode == "start") run_start();
    else if (mode == "record") run_record();
    else if (mode == "directed") run_directed();
    else $fatal(1, "testbench: unknown mode %s", mode);
    $finish;
  end

endmodule
