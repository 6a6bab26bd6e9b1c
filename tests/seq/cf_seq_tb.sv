// Every state of cf_seq's flops with en high, in every mode, on the RTL
`timescale 1ns / 1ps

module cf_seq_tb;

  `include "cf_seq_dut.svh"
  `include "cf_seq_monitors.svh"

  task automatic sleep(input int cycles);
    en = 1'b0;
    repeat (cycles) @(posedge clk);
  endtask

  // Every state of the synchroniser, count and output flops with en high
  // This stands in for a partial reset and for power-up with en high. Within
  // one active edge the state must be on the sequence of the held mode, and
  // the sequence must end with ready and a stopped clock. A state with awake
  // low opens the mode latches, so the pins stay at the mode.
  int gclk_edges;
  always @(posedge dut.gclk) gclk_edges++;

  function automatic bit on_sequence(input logic [1:0] mode);
    int last = ready_cycle(mode) - ENABLE_CYCLE;
    return dut.released === (dut.count >= RELEASE_CYCLE - ENABLE_CYCLE)
        && dut.settled === (dut.count >= last) && dut.count <= last;
  endfunction

  task automatic state_test(input logic [1:0] mode);
    localparam int STATES = 1 << (ENABLE_CYCLE + $bits(dut.count) + 2);
    int bad_entry = 0;
    int bad_end = 0;
    int last = ready_cycle(mode);
    sleep(4);
    trim = 3'b011;
    {bw, order} = mode;
    en = 1'b1;
    repeat (last + 4) @(posedge clk);
    for (int state = 0; state < STATES; state++) begin
      @(posedge clk);
      #(PERIOD / 4);
      {dut.settled, dut.released, dut.count, dut.wake} = state;
      @(negedge clk);
      #(SLACK);
      if (!on_sequence(mode)) bad_entry++;
      repeat (last + 4) @(posedge clk);
      gclk_edges = 0;
      repeat (3) @(posedge clk);
      if (!(enable === 1'b1 && cmrst === 1'b0 && ready === 1'b1 && gclk_edges == 0 && &dut.wake
            && dut.count == last - ENABLE_CYCLE && on_sequence(mode)
            && {bw_held, order_held} === mode)) begin
        bad_end++;
        $display("%s, state %0d ends with %b %b %b, mode %b, %0d clock edges", mode_name(mode),
                 state, enable, cmrst, ready, {bw_held, order_held}, gclk_edges);
      end
    end
    check(bad_entry == 0, $sformatf("%s: %0d of %0d states off the sequence after one edge",
                                    mode_name(mode), bad_entry, STATES));
    check(bad_end == 0, $sformatf("%s: %0d of %0d states did not end ready", mode_name(mode),
                                  bad_end, STATES));
  endtask

  initial begin
    en = 1'b0;
    trim = 3'b101;
    {bw, order} = 2'b10;
    repeat (2) @(posedge clk);
    armed = 1'b1;
    for (int mode = 0; mode < 4; mode++) state_test(2'(mode));
    check(unsafe_states == 0, $sformatf("%0d states with ready and no bias", unsafe_states));
    check(unknowns == 0, $sformatf("%0d unknown outputs", unknowns));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
