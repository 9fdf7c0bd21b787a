// Transmitter analog model
`timescale 1ns / 1ps

module oneqt_model (
    input  logic sbb,
    input  logic en_bias,
    input  logic sustain,
    input  logic clr,
    output logic det,
    output logic tq,
    output real  amplitude,
    output real  venv,
    output real  vcap
);

  // Integration step
  // The amplitude and the timer are solved in closed form and the envelope follows its level
  // as a ramp over each step, so the step sets mainly the resolution of the comparator and
  // Schmitt edges. 0.5 ns holds them within 0.4% of a 120 ns latency at half the run time of
  // 0.25 ns.
  localparam real StepNs = 0.5;

  // Steps fall 0.1 ns past a multiple of the step, which is never a 32 MHz clock edge, so DET
  // and TQ never change in the time slot in which the controller samples them.
  localparam real GridOffsetNs = 0.1;

  // Amplitude within this of its steady level counts as settled
  localparam real SettledV = 1e-5;

  // With the amplitude settled, the envelope and timer outputs are moved every RefreshNs until
  // the timer rests and the envelope is within RefreshV of its level
  localparam real RefreshNs = 1.0;
  localparam real RefreshV = 1e-5;

  localparam int ParameterCount = 21;

  string parameter_names[ParameterCount] = '{
      "tail_on_delay_ns",
      "tail_off_delay_ns",
      "growth_per_us",
      "decay_per_us",
      "amplitude_steady_v",
      "amplitude_sustain_v",
      "sustain_delay_ns",
      "noise_amplitude_v",
      "envelope_quiet_v",
      "envelope_gain_per_v",
      "envelope_knee_v",
      "envelope_rise_ns",
      "envelope_fall_ns",
      "comparator_rise_v",
      "comparator_fall_v",
      "comparator_delay_ns",
      "timer_charge_v_per_us",
      "timer_high_v",
      "timer_discharge_v_per_us",
      "timer_low_v",
      "carrier_mhz"
  };
  real parameter_values[ParameterCount];
  int  parameter_lines[ParameterCount];

  real tail_on_delay_ns, tail_off_delay_ns;
  real growth_per_us, decay_per_us, amplitude_steady_v, noise_amplitude_v;
  real amplitude_sustain_v, sustain_delay_ns;
  real envelope_quiet_v, envelope_gain_per_v, envelope_knee_v, envelope_rise_ns, envelope_fall_ns;
  real comparator_rise_v, comparator_fall_v, comparator_delay_ns;
  real timer_charge_v_per_us, timer_high_v, timer_discharge_v_per_us, timer_low_v;
  real carrier_mhz;

  logic parameters_ready = 1'b0;

  // Parameter file

  // Icarus reads "\r" as a plain r, so white space is compared by code
  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Split a line into at most three fields, ignoring a '#' comment
  task automatic split_fields(input string line, output int count, output string first, output string second);
    int start = -1;
    byte character;
    string field;
    count = 0;
    first = "";
    second = "";
    for (int i = 0; i <= line.len(); i++) begin
      character = (i < line.len()) ? line[i] : " ";
      if (character == "#") character = " ";
      if (!is_space(character) && start < 0) start = i;
      if ((is_space(character) || i == line.len()) && start >= 0) begin
        field = line.substr(start, i - 1);
        if (count == 0) first = field;
        else if (count == 1) second = field;
        count++;
        start = -1;
      end
      if (i < line.len() && line[i] == "#") break;
    end
  endtask

  // Accept only a plain decimal number with an optional exponent
  function automatic bit is_number(input string text);
    int i = 0;
    int mantissa_digits = 0;
    int exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      mantissa_digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        mantissa_digits++;
      end
    end
    if (mantissa_digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic int parameter_index(input string name);
    for (int i = 0; i < ParameterCount; i++) if (parameter_names[i] == name) return i;
    return -1;
  endfunction

  function automatic real parameter_value(input string name);
    return parameter_values[parameter_index(name)];
  endfunction

  // Delays and the Schmitt trigger's low level may be zero, envelope and comparator levels
  // have any sign, and everything else must be positive
  function automatic int sign_rule(input string name);
    if (name == "tail_on_delay_ns" || name == "tail_off_delay_ns" || name == "sustain_delay_ns"
        || name == "comparator_delay_ns" || name == "timer_low_v")
      return 1;
    if (name == "envelope_quiet_v" || name == "comparator_rise_v" || name == "comparator_fall_v")
      return 2;
    return 0;
  endfunction

  task automatic read_parameters();
    string path, line, name, text, missing;
    int file, fields, index;
    int line_number = 0;
    real value;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no parameter file, give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file %s", path);
    foreach (parameter_lines[i]) parameter_lines[i] = 0;

    // Read one name and value a line
    while ($fgets(line, file) != 0) begin
      line_number++;
      split_fields(line, fields, name, text);
      if (fields == 0) continue;
      if (fields != 2) $fatal(1, "model: %s line %0d: expected a name and a value", path, line_number);
      index = parameter_index(name);
      if (index < 0) $fatal(1, "model: %s line %0d: unknown parameter %s", path, line_number, name);
      if (parameter_lines[index] != 0)
        $fatal(1, "model: %s line %0d: %s is already given on line %0d", path, line_number, name,
               parameter_lines[index]);
      if (!is_number(text)) $fatal(1, "model: %s line %0d: %s has no number (%s)", path, line_number, name, text);
      value = text.atoreal();
      if (value != value || value - value != 0.0)
        $fatal(1, "model: %s line %0d: %s is not finite (%s)", path, line_number, name, text);
      parameter_values[index] = value;
      parameter_lines[index]  = line_number;
    end
    $fclose(file);

    // Require every name
    missing = "";
    foreach (parameter_names[i]) if (parameter_lines[i] == 0) missing = {missing, " ", parameter_names[i]};
    if (missing != "") $fatal(1, "model: %s lacks%s", path, missing);

    // Check signs and orders
    foreach (parameter_names[i]) begin
      if (sign_rule(parameter_names[i]) == 0 && parameter_values[i] <= 0.0)
        $fatal(1, "model: %s: %s must be positive", path, parameter_names[i]);
      if (sign_rule(parameter_names[i]) == 1 && parameter_values[i] < 0.0)
        $fatal(1, "model: %s: %s must not be negative", path, parameter_names[i]);
    end

    tail_on_delay_ns         = parameter_value("tail_on_delay_ns");
    tail_off_delay_ns        = parameter_value("tail_off_delay_ns");
    growth_per_us            = parameter_value("growth_per_us");
    decay_per_us             = parameter_value("decay_per_us");
    amplitude_steady_v       = parameter_value("amplitude_steady_v");
    amplitude_sustain_v      = parameter_value("amplitude_sustain_v");
    sustain_delay_ns         = parameter_value("sustain_delay_ns");
    noise_amplitude_v        = parameter_value("noise_amplitude_v");
    envelope_quiet_v         = parameter_value("envelope_quiet_v");
    envelope_gain_per_v      = parameter_value("envelope_gain_per_v");
    envelope_knee_v          = parameter_value("envelope_knee_v");
    envelope_rise_ns         = parameter_value("envelope_rise_ns");
    envelope_fall_ns         = parameter_value("envelope_fall_ns");
    comparator_rise_v        = parameter_value("comparator_rise_v");
    comparator_fall_v        = parameter_value("comparator_fall_v");
    comparator_delay_ns      = parameter_value("comparator_delay_ns");
    timer_charge_v_per_us    = parameter_value("timer_charge_v_per_us");
    timer_high_v             = parameter_value("timer_high_v");
    timer_discharge_v_per_us = parameter_value("timer_discharge_v_per_us");
    timer_low_v              = parameter_value("timer_low_v");
    carrier_mhz              = parameter_value("carrier_mhz");

    if (comparator_fall_v >= comparator_rise_v)
      $fatal(1, "model: %s: comparator_fall_v must be below comparator_rise_v", path);
    if (timer_low_v >= timer_high_v) $fatal(1, "model: %s: timer_low_v must be below timer_high_v", path);
    if (noise_amplitude_v >= amplitude_sustain_v)
      $fatal(1, "model: %s: noise_amplitude_v must be below amplitude_sustain_v", path);
    if (amplitude_sustain_v > amplitude_steady_v)
      $fatal(1, "model: %s: amplitude_sustain_v must not be above amplitude_steady_v", path);
  endtask

  // Changes of the tail, the sustain select and CLR, which wake the integration
  int changes = 0;

  // Tail switch
  // TQ cuts the tail through the same gate ramp as EN_BIAS and sBB, so it takes the same delay.
  // A request shorter than its delay never reaches the tail.
  logic tail_request;
  logic tail = 1'b0;

  assign tail_request = sbb & en_bias & ~tq;

  always begin
    wait (parameters_ready);
    wait (tail_request !== tail && (tail_request === 1'b1 || tail_request === 1'b0));
    fork
      #(tail_request ? tail_on_delay_ns : tail_off_delay_ns) begin
        tail = tail_request;
        changes++;
      end
      @(tail_request);
    join_any
    disable fork;
  end

  // Sustain select
  // The bias block ramps between the start and the sustain current, which the model takes as a
  // step of the steady amplitude after the fitted delay, in both directions.
  logic sustained = 1'b0;

  always begin
    wait (parameters_ready);
    wait (sustain !== sustained && (sustain === 1'b1 || sustain === 1'b0));
    fork
      #(sustain_delay_ns) begin
        sustained = sustain;
        changes++;
      end
      @(sustain);
    join_any
    disable fork;
  end

  // Timer latches
  // CLR clears the latches, DET low readies the timer and a DET rise then starts it, so it
  // arms only on a DET edge seen after CLR.
  logic ready = 1'b0;
  logic run = 1'b0;
  logic half = 1'b0;
  logic schmitt = 1'b0;

  function automatic void update_latches();
    if (clr) begin
      ready = 1'b0;
      run = 1'b0;
      half = 1'b0;
      schmitt = 1'b0;
      vcap = 0.0;
    end else if (!det) begin
      ready = 1'b1;
    end else if (ready) begin
      run = 1'b1;
    end
  endfunction

  always @(clr) begin
    update_latches();
    changes++;
  end

  assign tq = half & schmitt;

  // Envelope detector's static level
  function automatic real venv_static(input real level);
    return envelope_quiet_v + envelope_gain_per_v * level * level / (1.0 + level / envelope_knee_v);
  endfunction

  // Advance every mechanism to now
  // The interval runs with the tail state and the steady level that held through it. The
  // amplitude follows its law exactly (logistic with the tail on, da/dt = growth a (1 - a/level),
  // where the level is the start or the sustain amplitude, so an amplitude above the sustain level
  // falls to it at the small-signal rate). The envelope follows its static level taken as a ramp
  // over the interval, and the timer is linear. The comparator switches at the crossing, found
  // exactly when the amplitude stayed at rest and by interpolation otherwise, and DET follows
  // after the delay, so a decision that returns within the delay never reaches DET. Everything is
  // inline because a function call costs Icarus as much as the arithmetic.
  logic tail_used = 1'b0;
  real steady_level;
  logic decision = 1'b0;
  real decision_ns = 0.0;
  real last_ns;
  real growth_step, decay_step, rise_step, fall_step, target;

  function automatic void advance(input real now_ns);
    real interval_ns, start_amplitude, start_venv;
    real target_start, tau, factor, lag, threshold, excess_us;
    bit odd_interval;

    interval_ns = now_ns - last_ns;
    last_ns = now_ns;
    if (interval_ns <= 0.0) begin
      tail_used = tail;
      steady_level = sustained ? amplitude_sustain_v : amplitude_steady_v;
      return;
    end
    odd_interval = interval_ns > StepNs + 1e-6 || interval_ns < StepNs - 1e-6;
    start_amplitude = amplitude;
    start_venv = venv;

    // Amplitude
    if (tail_used) begin
      factor = odd_interval ? $exp(-1e-3 * growth_per_us * interval_ns) : growth_step;
      amplitude = steady_level / (1.0 + (steady_level / amplitude - 1.0) * factor);
      if (amplitude - steady_level < SettledV && steady_level - amplitude < SettledV) amplitude = steady_level;
    end else begin
      amplitude = amplitude * (odd_interval ? $exp(-1e-3 * decay_per_us * interval_ns) : decay_step);
      if (amplitude < noise_amplitude_v) amplitude = noise_amplitude_v;
    end
    tail_used = tail;
    steady_level = sustained ? amplitude_sustain_v : amplitude_steady_v;

    // Envelope
    target_start = target;
    if (amplitude != start_amplitude)
      target = envelope_quiet_v + envelope_gain_per_v * amplitude * amplitude / (1.0 + amplitude / envelope_knee_v);
    if (venv < target_start) begin
      tau = envelope_rise_ns;
      factor = odd_interval ? $exp(-interval_ns / tau) : rise_step;
    end else begin
      tau = envelope_fall_ns;
      factor = odd_interval ? $exp(-interval_ns / tau) : fall_step;
    end
    lag = (target - target_start) / interval_ns * tau;
    venv = target - lag + (venv - target_start + lag) * factor;

    // Timer capacitor
    // A charge that passes the high level within the interval spends the rest of it discharging.
    if (run && !half) begin
      vcap = vcap + timer_charge_v_per_us * interval_ns * 1e-3;
      if (vcap >= timer_high_v) begin
        excess_us = (vcap - timer_high_v) / timer_charge_v_per_us;
        half = 1'b1;
        schmitt = 1'b1;
        vcap = timer_high_v - timer_discharge_v_per_us * excess_us;
      end
    end else if (half && schmitt) begin
      vcap = vcap - timer_discharge_v_per_us * interval_ns * 1e-3;
    end
    if (schmitt && vcap <= timer_low_v) schmitt = 1'b0;
    if (!(run && !half) && !(half && schmitt)) vcap = 0.0;

    // Comparator
    if (!decision && venv > comparator_rise_v || decision && venv < comparator_fall_v) begin
      decision = !decision;
      threshold = decision ? comparator_rise_v : comparator_fall_v;
      if (amplitude == start_amplitude)
        decision_ns = now_ns - interval_ns + tau * $ln((start_venv - target) / (threshold - target));
      else
        decision_ns = now_ns - interval_ns * (venv - threshold) / (venv - start_venv);
    end
    if (det !== decision && now_ns >= decision_ns + comparator_delay_ns - 1e-6) begin
      det = decision;
      update_latches();
    end
  endfunction

  // Next event of a settled state: a comparator crossing, a DET change or a timer threshold
  function automatic real next_event_ns(input real now_ns);
    real next = 1e30;
    real level, tau;
    level = decision ? comparator_fall_v : comparator_rise_v;
    tau = (venv < target) ? envelope_rise_ns : envelope_fall_ns;
    if ((venv - level) * (target - level) < 0.0)
      next = $min(next, now_ns + tau * $ln((venv - target) / (level - target)));
    if (det !== decision) next = $min(next, decision_ns + comparator_delay_ns);
    if (run && !half) next = $min(next, now_ns + 1e3 * (timer_high_v - vcap) / timer_charge_v_per_us);
    if (half && schmitt) next = $min(next, now_ns + 1e3 * (vcap - timer_low_v) / timer_discharge_v_per_us);
    return next;
  endfunction

  function automatic real grid_at_or_after(input real time_ns);
    return GridOffsetNs + StepNs * $ceil((time_ns - GridOffsetNs) / StepNs - 1e-6);
  endfunction

  // Integration loop
  // A settled amplitude (the floor with the tail off, the start or sustain level with it on)
  // leaves only an exponential envelope and a linear timer, whose next event is known. Until then
  // the loop only moves those two outputs along the step grid, and once they rest it sleeps until
  // the event or a change of the tail, the sustain select or CLR.
  int seen_changes;
  real wake_ns, deviation, factor, vcap_step, rise_refresh, fall_refresh;
  bit on_grid;

  initial begin
    read_parameters();
    growth_step = $exp(-1e-3 * growth_per_us * StepNs);
    decay_step = $exp(-1e-3 * decay_per_us * StepNs);
    rise_step = $exp(-StepNs / envelope_rise_ns);
    fall_step = $exp(-StepNs / envelope_fall_ns);
    rise_refresh = $exp(-RefreshNs / envelope_rise_ns);
    fall_refresh = $exp(-RefreshNs / envelope_fall_ns);
    amplitude = noise_amplitude_v;
    steady_level = amplitude_steady_v;
    target = venv_static(amplitude);
    venv = target;
    vcap = 0.0;
    decision = venv > comparator_rise_v;
    det = decision;
    parameters_ready = 1'b1;

    #(GridOffsetNs);
    last_ns = $realtime;
    on_grid = 1'b1;
    forever begin
      if (!(tail ? amplitude == steady_level : amplitude == noise_amplitude_v)) begin
        // Step the moving amplitude
        if (!on_grid) #(grid_at_or_after($realtime + 0.5 * StepNs) - $realtime);
        else #(StepNs);
        on_grid = 1'b1;

      end else begin
        deviation = venv - target;
        vcap_step = (run && !half) ? 1e-3 * RefreshNs * timer_charge_v_per_us
            : (half && schmitt) ? -1e-3 * RefreshNs * timer_discharge_v_per_us : 0.0;

        if (vcap_step == 0.0 && deviation < RefreshV && deviation > -RefreshV) begin
          // Sleep at rest
          wake_ns = grid_at_or_after(next_event_ns($realtime));
          if (wake_ns <= $realtime) wake_ns = grid_at_or_after($realtime + 0.5 * StepNs);
          seen_changes = changes;
          fork
            #(wake_ns - $realtime);
            wait (changes != seen_changes);
          join_any
          disable fork;
          on_grid = $realtime > wake_ns - 1e-6;

        end else if (!on_grid) begin
          // Return to the grid
          #(grid_at_or_after($realtime + 0.5 * StepNs) - $realtime);
          on_grid = 1'b1;

        end else begin
          // Move the envelope and the timer up to the next event
          wake_ns = grid_at_or_after(next_event_ns($realtime));
          factor = (deviation < 0.0) ? rise_refresh : fall_refresh;
          seen_changes = changes;
          while (wake_ns - $realtime > RefreshNs + 1e-6
                 && (vcap_step != 0.0 || deviation > RefreshV || deviation < -RefreshV)) begin
            #(RefreshNs);
            if (changes != seen_changes) break;
            deviation = deviation * factor;
            venv = target + deviation;
            vcap = vcap + vcap_step;
            last_ns = $realtime;
          end
          if (changes == seen_changes && wake_ns - $realtime <= RefreshNs + 1e-6) #(wake_ns - $realtime);
        end
      end

      advance($realtime);
    end
  end

endmodule
