// Every state of cf_seq's flops with en high, on the RTL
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
  initial begin
    en = 1'b0;
    trim = 3'b101;
    repeat (2) @(posedge clk);
    armed = 1'b1;
    state_test();
    check(unsafe_states == 0, $sformatf("%0d states with ready and no bias", unsafe_states));
    check(unknowns == 0, $sformatf("%0d unknown outputs", unknowns));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
