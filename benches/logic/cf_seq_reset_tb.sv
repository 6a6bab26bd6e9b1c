// Power-up of cf_seq from unknown flops, with en low and the clock running
`timescale 1ns / 1ps

module cf_seq_reset_tb;

  `include "cf_seq_dut.svh"

  // Every output must be known by this falling edge of clk after power-up
  localparam int RESET_EDGES = 2;

  localparam realtime RUN_LIMIT = 1e5;

  // Clock from power-up
  // clk starts high, so its first falling edge comes half a period in and
  // the step from the simulator's X at time 0 is no falling edge.
  initial begin
    clk = 1'b1;
    forever begin
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2) clk = 1'b1;
    end
  end

  initial begin
    #(RUN_LIMIT);
    $display("run limit of %0.0f ns reached", RUN_LIMIT);
    $fatal(1);
  end

  // Output bits seen unknown once armed
  // One flag for each of enable, cmrst, ready, code[2:0], bw_held and
  // order_held.
  wire  [7:0] outputs = {enable, cmrst, ready, code, bw_held, order_held};
  logic [7:0] seen_unknown = '0;
  bit         armed = 1'b0;

  always @(outputs)
    if (armed) mark_unknown();

  task automatic mark_unknown();
    for (int i = 0; i < 8; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!seen_unknown[i]) $display("FAIL at %0.3f ns: %s unknown", $realtime, name(i));
        seen_unknown[i] = 1'b1;
      end
  endtask

  function automatic string name(input int index);
    case (index)
      7: return "enable";
      6: return "cmrst";
      5: return "ready";
      1: return "bw_held";
      0: return "order_held";
      default: return $sformatf("code[%0d]", index - 2);
    endcase
  endfunction

  initial begin
    en    = 1'b0;
    trim  = 3'b101;
    bw    = 1'b1;
    order = 1'b0;

    // Power-up
    repeat (RESET_EDGES) @(negedge clk);
    #(PERIOD / 4);
    armed = 1'b1;
    mark_unknown();
    $display("after %0d falling edges of clk: enable %b, cmrst %b, ready %b, code %b, mode %b%b",
             RESET_EDGES, enable, cmrst, ready, code, bw_held, order_held);

    // Sleep, one wake-up in the longest mode and sleep again, all of which
    // must stay known
    repeat (20) @(negedge clk);
    #(PERIOD / 4);
    order = 1'b1;
    en = 1'b1;
    repeat (READY_CYCLE_BW_ORDER + 6) @(negedge clk);
    $display("awake: enable %b, cmrst %b, ready %b, code %b, mode %b%b", enable, cmrst, ready, code,
             bw_held, order_held);
    #(PERIOD / 4);
    en = 1'b0;
    repeat (10) @(negedge clk);
    $display("asleep: enable %b, cmrst %b, ready %b, code %b, mode %b%b", enable, cmrst, ready, code,
             bw_held, order_held);

    $display("unknown outputs: %0d of 8", $countones(seen_unknown));
    $finish;
  end

endmodule
