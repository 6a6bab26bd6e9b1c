// Self-checking testbench of cf_seq, for the RTL and the synthesised netlist
`timescale 1ns / 1ps

module cf_seq_tb;

  localparam realtime PERIOD = 25.0;
  localparam int ENABLE_CYCLE = 2;
  localparam int RELEASE_CYCLE = 14;
  localparam int READY_CYCLE = 54;
  localparam realtime SLACK = 0.001;

  logic       clk;
  logic       en;
  logic [2:0] trim;
  wire        enable;
  wire        cmrst;
  wire        ready;
  wire  [2:0] code;

  cf_seq dut (
      .clk(clk),
      .en(en),
      .trim(trim),
      .enable(enable),
      .cmrst(cmrst),
      .ready(ready),
      .code(code)
  );

  // Clock, falling edges at multiples of PERIOD
  initial begin
    clk = 1'b0;
    forever begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  end

  // Results
  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string message);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0.3f ns: %s", $realtime, message);
    end
  endtask

  // Output transitions since the last mark
  int enable_rises, enable_falls, cmrst_rises, cmrst_falls, ready_rises, ready_falls, unknowns;
  realtime enable_rise_at, cmrst_fall_at, ready_rise_at;

  task automatic mark();
    {enable_rises, enable_falls, cmrst_rises, cmrst_falls, ready_rises, ready_falls} = '0;
    enable_rise_at = 0;
    cmrst_fall_at = 0;
    ready_rise_at = 0;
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
    end else if (ready === 1'b0) ready_falls++;

  // Ready with the bias off or the op-amp in reset
  // Zero-delay gates can leave such a state for a delta cycle, so only a
  // state that lasts 2 ps is counted.
  wire unsafe = ready && !(enable && !cmrst);
  int unsafe_states = 0;

  always @(posedge unsafe) begin
    #(2 * SLACK);
    if (unsafe) begin
      unsafe_states++;
      $display("FAIL at %0.3f ns: ready high with enable %b, cmrst %b", $realtime, enable, cmrst);
    end
  end

  bit armed = 1'b0;
  always @(enable or cmrst or ready or code)
    if (armed && unknown({enable, cmrst, ready, code})) begin
      unknowns++;
      $display("FAIL at %0.3f ns: unknown output %b %b %b %b", $realtime, enable, cmrst, ready, code);
    end

  // Icarus 13 gives $isunknown of a mixed concatenation as 1, so the
  // reduction XOR stands in for it.
  function automatic bit unknown(input logic [7:0] value);
    return (^value) === 1'bx;
  endfunction

  function automatic bit near(input realtime a, input realtime b);
    return (a - b < SLACK) && (b - a < SLACK);
  endfunction

  // Wake-up from start, where en rose or an en pulse ended
  // The first active edge is the first falling clk edge at or after start,
  // and the synchroniser may take it or the next one.
  task automatic check_wake(input realtime start, input string label);
    realtime first_edge;
    bit on_time;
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
          ready_rise_at - enable_rise_at, (READY_CYCLE - ENABLE_CYCLE) * PERIOD),
          $sformatf("%s: ready rose %0d times, %0.3f ns after enable", label, ready_rises,
                    ready_rise_at - enable_rise_at));
    check(ready_rise_at - start <= (READY_CYCLE + 1) * PERIOD,
          $sformatf("%s: ready %0.3f ns after start", label, ready_rise_at - start));
  endtask

  task automatic check_awake(input logic [2:0] sampled, input string label);
    check(enable === 1'b1 && cmrst === 1'b0 && ready === 1'b1 && code === sampled, $sformatf(
          "%s: outputs %b %b %b %b, code %b expected", label, enable, cmrst, ready, code, sampled));
  endtask

  task automatic sleep(input int cycles);
    en = 1'b0;
    repeat (cycles) @(posedge clk);
  endtask

  // Rise en at a phase after a rising clk edge
  task automatic wake(input realtime phase, output realtime start);
    @(posedge clk);
    #(phase);
    mark();
    en = 1'b1;
    start = $realtime;
  endtask

  task automatic reset_test();
    trim = 3'b101;
    #1 en = 1'b0;
    repeat (2) @(posedge clk);
    #(PERIOD / 2);
    check(!unknown(enable), "reset: enable unknown");
    check(!unknown(cmrst), "reset: cmrst unknown");
    check(!unknown(ready), "reset: ready unknown");
    check(!unknown(code), "reset: code unknown");
    check(enable === 1'b0 && ready === 1'b0 && cmrst === 1'b1 && code === trim, $sformatf(
          "reset: outputs %b %b %b %b", enable, cmrst, ready, code));
    armed = 1'b1;
  endtask

  task automatic phase_test();
    realtime start;
    for (int phase = 0; phase < 8; phase++) begin
      string label = $sformatf("phase %0d/8", phase);
      sleep(4);
      trim = 3'(phase);
      wake(phase * PERIOD / 8, start);

      // Pins that move after wake-up must not reach the code
      repeat (ENABLE_CYCLE + 2) @(posedge clk);
      trim = ~3'(phase);
      repeat (READY_CYCLE + 20) @(posedge clk);
      check_wake(start, label);
      check_awake(3'(phase), label);

      // Sleep at once
      #(PERIOD / 8);
      en = 1'b0;
      #(SLACK);
      check(enable === 1'b0 && ready === 1'b0, $sformatf("%s: enable %b ready %b just after en fell",
                                                       label, enable, ready));
      #(1);
      check(cmrst === 1'b1 && code === trim, $sformatf("%s: cmrst %b code %b 1 ns after en fell",
                                                      label, cmrst, code));
    end
  endtask

  // en low pulses at points of the sequence
  // The zero-delay cell models reset on any pulse, so each pulse here ends in
  // a full restart. A pulse that resets nothing would leave the outputs as
  // they were, which is accepted too.
  task automatic pulse_test();
    realtime widths[5] = '{0.2, 0.5, 1.0, 2.0, 3.0};
    int cycles[7] = '{1, 2, 8, 14, 30, 54, 80};
    realtime start, stop, first_edge;
    for (int w = 0; w < 5; w++)
    for (int c = 0; c < 7; c++)
    for (int straddle = 0; straddle < 2; straddle++) begin
      string label = $sformatf("pulse %0.1f ns at cycle %0d%s", widths[w], cycles[c],
                               straddle ? " on its edge" : "");
      sleep(4);
      trim = 3'(w + c);
      wake(3.0, start);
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
      repeat (READY_CYCLE + 6) @(posedge clk);

      if (enable_rises == 1 && near(enable_rise_at, stop) && enable_falls == 0 && cmrst_rises == 0
          && ready_falls == 0)
        check(1'b1, label);
      else check_wake(stop, label);
      check_awake(3'(w + c), label);
    end
  endtask

`ifndef GATE_LEVEL
  // Every state of the synchroniser, count and output flops with en high
  // This stands in for a partial reset and for power-up with en high. Within
  // one active edge the state must be on the sequence, and the sequence must
  // end with ready and a stopped clock.
  int gclk_edges;
  always @(posedge dut.gclk) gclk_edges++;

  function automatic bit on_sequence();
    return dut.released === (dut.count >= RELEASE_CYCLE - ENABLE_CYCLE)
        && dut.settled === (dut.count >= READY_CYCLE - ENABLE_CYCLE)
        && dut.count <= READY_CYCLE - ENABLE_CYCLE;
  endfunction

  task automatic state_test();
    localparam int STATES = 1 << (ENABLE_CYCLE + $bits(dut.count) + 2);
    int bad_entry = 0;
    int bad_end = 0;
    sleep(4);
    trim = 3'b011;
    en = 1'b1;
    repeat (READY_CYCLE + 4) @(posedge clk);
    for (int state = 0; state < STATES; state++) begin
      @(posedge clk);
      #(PERIOD / 4);
      {dut.settled, dut.released, dut.count, dut.wake} = state;
      @(negedge clk);
      #(SLACK);
      if (!on_sequence()) bad_entry++;
      repeat (READY_CYCLE + 4) @(posedge clk);
      gclk_edges = 0;
      repeat (3) @(posedge clk);
      if (!(enable === 1'b1 && cmrst === 1'b0 && ready === 1'b1 && gclk_edges == 0 && &dut.wake
            && dut.count == READY_CYCLE - ENABLE_CYCLE && on_sequence())) begin
        bad_end++;
        $display("state %0d ends with %b %b %b, %0d clock edges", state, enable, cmrst, ready,
                 gclk_edges);
      end
    end
    check(bad_entry == 0, $sformatf("states: %0d of %0d off the sequence after one edge",
                                    bad_entry, STATES));
    check(bad_end == 0, $sformatf("states: %0d of %0d did not end ready", bad_end, STATES));
  endtask
`endif

  initial begin
    en = 1'bx;
    trim = 3'bx;
    mark();
    reset_test();
    phase_test();
    pulse_test();
`ifndef GATE_LEVEL
    state_test();
`endif
    check(unsafe_states == 0, $sformatf("%0d states with ready and no bias", unsafe_states));
    check(unknowns == 0, $sformatf("%0d unknown outputs", unknowns));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
