// Self-checking testbench of cf_seq waking the filter model
`timescale 1ns / 1ps

module cf_seq_model_tb;

  `include "cf_seq_dut.svh"

  localparam realtime WAKE_LIMIT = 1500.0;
  localparam realtime WAKE_LIMIT_BW = 2500.0;
  localparam real SETTLED = 0.01;
  localparam realtime SETTLE_WINDOW = 2000.0;
  localparam real VCM = 0.45;
  localparam real VIN = 0.3;
  localparam real VIN_STEP = -0.2;
  localparam real SINE_PEAK = 0.1;
  localparam real SINE_HZ = 1e6;
  localparam real TWIN_LIMIT = 1e-9;
  localparam realtime RUN_LIMIT = 2e6;

  // Filter and its twin
  // The twin sees the same source, enable and cmrst but keeps the code and
  // the mode that were on the pins when the wake-up began. Both step on the
  // same grid, so they agree to the last bit unless the filter's code or mode
  // moves.
  real        vinp;
  real        vinn;
  real        outp;
  real        outn;
  real        twin_outp;
  real        twin_outn;
  logic [2:0] held_code;
  logic [1:0] held_mode;

  cf_filter_rnm filter (
      .vinp(vinp),
      .vinn(vinn),
      .enable(enable),
      .cmrst(cmrst),
      .code(code),
      .bw(bw_held),
      .order(order_held),
      .voutp(outp),
      .voutn(outn)
  );

  cf_filter_rnm twin (
      .vinp(vinp),
      .vinn(vinn),
      .enable(enable),
      .cmrst(cmrst),
      .code(held_code),
      .bw(held_mode[1]),
      .order(held_mode[0]),
      .voutp(twin_outp),
      .voutn(twin_outn)
  );

  // DC gain from the source, through the source resistance
  function automatic real dc_gain(input logic [1:0] mode);
    if (mode[1])
      return filter.R2_BW_OHM / (filter.RSOURCE_OHM + filter.R1A_BW_OHM + filter.R1B_BW_OHM);
    return filter.R2_OHM / (filter.RSOURCE_OHM + filter.R1A_OHM + filter.R1B_OHM);
  endfunction

  // The 1 MHz modes settle half as fast
  function automatic realtime wake_limit(input logic [1:0] mode);
    return mode[1] ? WAKE_LIMIT_BW : WAKE_LIMIT;
  endfunction

  function automatic realtime settle_window(input logic [1:0] mode);
    return mode[1] ? 2 * SETTLE_WINDOW : SETTLE_WINDOW;
  endfunction

  `include "cf_seq_monitors.svh"

  // Source
  // The source moves half a model step off the model's grid, so no model
  // step races a source update.
  real source_dc = 0.0;
  real source_peak = 0.0;
  real source_hz = SINE_HZ;

  initial begin
    real value;
    vinp = VCM;
    vinn = VCM;
    #(filter.STEP_NS / 2);
    forever begin
      value = source_dc + source_peak * $sin(2.0 * 3.14159265358979 * source_hz * $realtime * 1e-9);
      vinp  = VCM + value / 2;
      vinn  = VCM - value / 2;
      #(filter.STEP_NS);
    end
  end

  // Run limit
  initial begin
    #(RUN_LIMIT);
    $display("run limit of %0.0f ns reached", RUN_LIMIT);
    $fatal(1);
  end

  // Output transitions since the last mark
  int enable_rises, enable_falls, cmrst_rises, cmrst_falls, ready_rises, ready_falls;
  realtime enable_rise_at, cmrst_fall_at, ready_rise_at;

  // Output range from the last rise of ready
  bit tracking;
  real dm_high, dm_low, cm_high, cm_low;

  // Largest difference from the twin since the last mark
  real twin_error;

  task automatic mark();
    {enable_rises, enable_falls, cmrst_rises, cmrst_falls, ready_rises, ready_falls} = '0;
    enable_rise_at = 0;
    cmrst_fall_at = 0;
    ready_rise_at = 0;
    tracking = 1'b0;
    twin_error = 0.0;
  endtask

  always @(enable)
    if (enable === 1'b1) begin
      enable_rises++;
      enable_rise_at = $realtime;
    end else if (enable === 1'b0) enable_falls++;

  always @(cmrst)
    if (cmrst === 1'b0) begin
      cmrst_falls++;
      cmrst_fall_at = $realtime;
    end else if (cmrst === 1'b1) cmrst_rises++;

  always @(ready)
    if (ready === 1'b1) begin
      ready_rises++;
      ready_rise_at = $realtime;
      tracking = 1'b1;
      dm_high = outp - outn;
      dm_low = dm_high;
      cm_high = (outp + outn) / 2;
      cm_low = cm_high;
    end else if (ready === 1'b0) ready_falls++;

  // Running bounds
  // A NaN from the model sticks in a bound, so that every check on it fails.
  function automatic real upper(input real bound, input real value);
    return (bound == bound && !(value <= bound)) ? value : bound;
  endfunction

  function automatic real lower(input real bound, input real value);
    return (bound == bound && !(value >= bound)) ? value : bound;
  endfunction

  always @(outp or outn)
    if (tracking) begin
      dm_high = upper(dm_high, outp - outn);
      dm_low  = lower(dm_low, outp - outn);
      cm_high = upper(cm_high, (outp + outn) / 2);
      cm_low  = lower(cm_low, (outp + outn) / 2);
    end

  always @(outp or outn or twin_outp or twin_outn) begin
    twin_error = upper(twin_error, abs(outp - twin_outp));
    twin_error = upper(twin_error, abs(outn - twin_outn));
  end

  function automatic real abs(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real larger(input real a, input real b);
    return a > b ? a : b;
  endfunction

  function automatic bit near(input realtime a, input realtime b);
    return (a - b < SLACK) && (b - a < SLACK);
  endfunction

  // Sleep with a new input, trim code and mode, then raise en at a phase after
  // a rising clk edge
  task automatic begin_wake(input realtime phase, input logic [2:0] trim_value,
                            input logic [1:0] mode, input real dc, input real peak,
                            output realtime start);
    en = 1'b0;
    source_dc = dc;
    source_peak = peak;
    trim = trim_value;
    {bw, order} = mode;
    held_code = trim_value;
    held_mode = mode;
    repeat (4) @(posedge clk);
    #(phase);
    mark();
    en = 1'b1;
    start = $realtime;
  endtask

  // Sequence timing from start, where en rose or an en pulse ended
  // The first active edge is the first falling clk edge at or after start,
  // and the synchroniser may take it or the next one. ready must come at the
  // held mode's own count.
  task automatic check_sequence(input realtime start, input string label);
    realtime first_edge;
    bit on_time;
    int ready_at = ready_cycle(held_mode);
    first_edge = $ceil(start / PERIOD) * PERIOD;
    on_time = near(enable_rise_at, first_edge + (ENABLE_CYCLE - 1) * PERIOD)
        || near(enable_rise_at, first_edge + ENABLE_CYCLE * PERIOD);
    check(enable_rises == 1 && enable_falls == 0, $sformatf("%s: enable rose %0d and fell %0d times",
                                                            label, enable_rises, enable_falls));
    check(on_time, $sformatf("%s: enable rose %0.3f ns after start", label, enable_rise_at - start));
    check(cmrst_falls == 1 && cmrst_rises == 0 && near(
          cmrst_fall_at - enable_rise_at, (RELEASE_CYCLE - ENABLE_CYCLE) * PERIOD),
          $sformatf("%s: cmrst fell %0d times, %0.3f ns after enable", label, cmrst_falls,
                    cmrst_fall_at - enable_rise_at));
    check(ready_rises == 1 && ready_falls == 0 && near(
          ready_rise_at - enable_rise_at, (ready_at - ENABLE_CYCLE) * PERIOD),
          $sformatf("%s: ready rose %0d times, %0.3f ns after enable, %0d cycles expected", label,
                    ready_rises, ready_rise_at - enable_rise_at, ready_at - ENABLE_CYCLE));
    check(ready_rises > 0 && ready_rise_at - start <= wake_limit(held_mode),
          $sformatf("%s: ready rose %0d times, the last %0.3f ns after start", label, ready_rises,
                    ready_rise_at - start));
  endtask

  // Output from the rise of ready to the end of the settling window
  // Every value from ready on must lie within SETTLED of the final value,
  // differential and common mode alike, and the final differential value
  // must be the DC gain times the source.
  task automatic check_settling(input real dc, input string label);
    real dm_final, cm_final, dm_error, cm_error;
    real gain = dc_gain(held_mode);
    #(settle_window(held_mode));
    dm_final = outp - outn;
    cm_final = (outp + outn) / 2;
    check(ready === 1'b1 && ready_falls == 0, $sformatf(
          "%s: ready %b and fell %0d times in the settling window", label, ready, ready_falls));
    check(abs(dm_final - gain * dc) <= SETTLED * abs(gain * dc), $sformatf(
          "%s: final output %0.6f V, %0.6f V expected", label, dm_final, gain * dc));
    if (!tracking) begin
      check(1'b0, $sformatf("%s: no rise of ready to measure from", label));
      return;
    end
    dm_error = larger(dm_high - dm_final, dm_final - dm_low) / abs(dm_final);
    cm_error = larger(cm_high - cm_final, cm_final - cm_low) / abs(cm_final);
    check(dm_error <= SETTLED, $sformatf("%s: differential output %0.3f%% off its final value after ready",
                                         label, 100 * dm_error));
    check(cm_error <= SETTLED, $sformatf("%s: common-mode output %0.3f%% off its final value after ready",
                                         label, 100 * cm_error));
  endtask

  task automatic check_held(input string label);
    check(code === held_code && {bw_held, order_held} === held_mode && twin_error <= TWIN_LIMIT,
          $sformatf("%s: code %b mode %b with %b %b sampled, outputs %0.3g V from the twin", label,
                    code, {bw_held, order_held}, held_code, held_mode, twin_error));
  endtask

  // en rising at eight phases of clk in every mode, with the trim and mode
  // pins moving before the bias is released
  task automatic phase_test();
    realtime start;
    for (int mode = 0; mode < 4; mode++)
    for (int phase = 0; phase < 8; phase++) begin
      string label = $sformatf("%s, phase %0d/8", mode_name(2'(mode)), phase);
      begin_wake(phase * PERIOD / 8, 3'(phase + 3 * mode), 2'(mode), VIN, 0.0, start);
      repeat (ENABLE_CYCLE + 2) @(posedge clk);
      trim = ~held_code;
      {bw, order} = ~held_mode;
      repeat (ready_cycle(held_mode) + 4) @(posedge clk);
      check_sequence(start, label);
      check_settling(VIN, label);
      check_held(label);
    end
  endtask

  // en low pulses at points of the sequence, each followed by a full restart
  task automatic pulse_test();
    realtime widths[5] = '{0.2, 0.5, 1.0, 2.0, 3.0};
    int cycles[8] = '{1, 2, 8, 14, 30, 54, 80, 100};
    realtime start, stop, first_edge;
    for (int w = 0; w < 5; w++)
    for (int c = 0; c < 8; c++)
    for (int straddle = 0; straddle < 2; straddle++) begin
      logic [1:0] mode = 2'(w + c);
      string label = $sformatf("%s, pulse %0.1f ns at cycle %0d", mode_name(mode), widths[w],
                               cycles[c]);
      if (straddle) label = {label, " on its edge"};
      begin_wake(3.0, 3'(w + c), mode, (straddle ? -VIN : VIN), 0.0, start);
      first_edge = $ceil(start / PERIOD) * PERIOD;
      if (straddle) #(first_edge + (cycles[c] - 1) * PERIOD - widths[w] / 2 - $realtime);
      else #(first_edge + (cycles[c] - 0.5) * PERIOD - $realtime);

      en = 1'b0;
      #(widths[w] / 2);
      check(enable === 1'b0 && ready === 1'b0, $sformatf("%s: enable %b ready %b in the pulse",
                                                       label, enable, ready));
      #(widths[w] / 2);
      mark();
      en = 1'b1;
      stop = $realtime;
      repeat (ready_cycle(mode) + 4) @(posedge clk);
      check_sequence(stop, label);
      check_settling(straddle ? -VIN : VIN, label);
      check_held(label);
    end
  endtask

  // en low for whole cycles in the middle of the count, with new trim and
  // mode pins while it is low, which the restart must take
  task automatic restart_test();
    realtime lows[3] = '{40.0, 100.0, 600.0};
    int cycles[7] = '{5, 14, 15, 30, 53, 71, 95};
    realtime start, stop;
    for (int l = 0; l < 3; l++)
    for (int c = 0; c < 7; c++) begin
      logic [1:0] mode = 2'(l + c);
      logic [1:0] next_mode = 2'(l + 2 * c + 1);
      string label = $sformatf("%s, en low %0.0f ns at cycle %0d, then %s", mode_name(mode),
                               lows[l], cycles[c], mode_name(next_mode));
      begin_wake(7.0, 3'(l + 2 * c), mode, VIN, 0.0, start);
      #($ceil(start / PERIOD) * PERIOD + (cycles[c] - 0.5) * PERIOD - $realtime);

      mark();
      en = 1'b0;
      trim = 3'(c + 5);
      {bw, order} = next_mode;
      held_code = trim;
      held_mode = next_mode;
      #(lows[l]);
      check(ready_rises == 0 && ready === 1'b0 && enable === 1'b0 && cmrst === 1'b1,
            $sformatf("%s: ready rose %0d times, outputs %b %b %b with en low", label, ready_rises,
                      enable, cmrst, ready));
      mark();
      en = 1'b1;
      stop = $realtime;
      repeat (ready_cycle(next_mode) + 4) @(posedge clk);
      check_sequence(stop, label);
      check_settling(VIN, label);
      check_held(label);
    end
  endtask

  // Every change of mode between two full wake-ups, each mode pin moved while
  // asleep
  task automatic mode_test();
    logic [1:0] modes[13] = '{SECOND, THIRD, SECOND_BW, THIRD_BW, SECOND, SECOND_BW, THIRD, THIRD_BW,
                              SECOND_BW, SECOND, THIRD_BW, THIRD, SECOND};
    realtime start;
    for (int step = 0; step < 13; step++) begin
      string label = step == 0 ? $sformatf("%s first", mode_name(modes[step]))
          : $sformatf("%s after %s", mode_name(modes[step]), mode_name(modes[step - 1]));
      real dc = step % 2 ? -VIN : VIN;
      begin_wake(13.0, 3'(7 - step), modes[step], dc, 0.0, start);
      repeat (ready_cycle(modes[step]) + 4) @(posedge clk);
      check_sequence(start, label);
      check_settling(dc, label);
      check_held(label);
    end
  endtask

  // Trim and mode pins moving while awake, with a tone at half the cutoff so
  // that any change of code or mode would show in the output
  task automatic pins_test();
    realtime start;
    real swing;
    for (int mode = 0; mode < 4; mode++) begin
      string label = $sformatf("%s, pins moving with code %0d", mode_name(2'(mode)), 7 * (mode % 2));
      source_hz = mode[1] ? SINE_HZ / 2 : SINE_HZ;
      begin_wake(11.0, 3'(7 * (mode % 2)), 2'(mode), 0.0, SINE_PEAK, start);
      repeat (ready_cycle(held_mode) + 4) @(posedge clk);
      check_sequence(start, label);

      mark();
      swing = 0.0;
      for (int move = 0; move < 64; move++) begin
        trim = 3'(move * 5 + 1);
        {bw, order} = 2'(move * 3 + 1);
        #(PERIOD * 1.37);
        swing = upper(swing, abs(outp - outn));
      end
      check(ready === 1'b1 && ready_falls == 0 && enable_falls == 0 && cmrst_rises == 0,
            $sformatf("%s: ready %b, ready fell %0d, enable fell %0d, cmrst rose %0d times", label,
                      ready, ready_falls, enable_falls, cmrst_rises));
      check(swing > SINE_PEAK / 2, $sformatf("%s: output swing %0.4f V", label, swing));
      check_held(label);
    end
  endtask

  // Source step while awake
  task automatic step_test();
    realtime start;
    for (int mode = 0; mode < 4; mode++) begin
      string label = $sformatf("%s, source step while awake", mode_name(2'(mode)));
      begin_wake(17.0, 3'b011, 2'(mode), VIN, 0.0, start);
      repeat (ready_cycle(held_mode) + 4) @(posedge clk);
      check_sequence(start, label);
      check_settling(VIN, label);

      mark();
      source_dc = VIN_STEP;
      #(settle_window(held_mode));
      check(ready === 1'b1 && ready_falls == 0 && enable_falls == 0 && cmrst_rises == 0,
            $sformatf("%s: ready %b, ready fell %0d, enable fell %0d, cmrst rose %0d times", label,
                      ready, ready_falls, enable_falls, cmrst_rises));
      check(abs(outp - outn - dc_gain(held_mode) * VIN_STEP)
            <= SETTLED * abs(dc_gain(held_mode) * VIN_STEP), $sformatf(
            "%s: output %0.6f V, %0.6f V expected", label, outp - outn,
            dc_gain(held_mode) * VIN_STEP));
      check_held(label);
    end
  endtask

  initial begin
    en = 1'b0;
    trim = 3'b000;
    {bw, order} = SECOND;
    held_code = 3'b000;
    held_mode = SECOND;
    mark();
    repeat (4) @(posedge clk);
    check(!unknown({enable, cmrst, ready, code, bw_held, order_held}), $sformatf(
          "outputs %b %b %b %b %b %b after reset", enable, cmrst, ready, code, bw_held, order_held));
    armed = 1'b1;
    phase_test();
    pulse_test();
    restart_test();
    mode_test();
    pins_test();
    step_test();
    check(unsafe_states == 0, $sformatf("%0d states with ready and no bias", unsafe_states));
    check(unknowns == 0, $sformatf("%0d unknown outputs", unknowns));
    $display("%0d checks, %0d failed", passed + failed, failed);
    $finish;
  end

endmodule
