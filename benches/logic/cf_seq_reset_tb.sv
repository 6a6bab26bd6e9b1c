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
  // One flag for each of enable, cmrst, ready and code[2:0].
  wire  [5:0] outputs = {enable, cmrst, ready, code};
  logic [5:0] seen_unknown = '0;
  bit         armed = 1'b0;

  always @(outputs)
    if (armed) mark_unknown();

  task automatic mark_unknown();
    for (int i = 0; i < 6; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!seen_unknown[i]) $display("FAIL at %0.3f ns: %s unknown", $realtime, name(i));
        seen_unknown[i] = 1'b1;
      end
  endtask

  function automatic string name(input int index);
    case (index)
      5: return "enable";
      4: return "cmrst";
      3: return "ready";
      default: return $sformatf("code[%0d]", index);
    endcase
  endfunction

  initial begin
    en   = 1'b0;
    trim = 3'b101;

    // Power-up
    repeat (RESET_EDGES) @(negedge clk);
    #(PERIOD / 4);
    armed = 1'b1;
    mark_unknown();
    $display("after %0d falling edges of clk: enable %b, cmrst %b, ready %b, code %b", RESET_EDGES,
             enable, cmrst, ready, code);

    // Sleep, one wake-up and sleep again, all of which must stay known
    repeat (20) @(negedge clk);
    #(PERIOD / 4);
    en = 1'b1;
    repeat (READY_CYCLE + 6) @(negedge clk);
    $display("awake: enable %b, cmrst %b, ready %b, code %b", enable, cmrst, ready, code);
    #(PERIOD / 4);
    en = 1'b0;
    repeat (10) @(negedge clk);
    $display("asleep: enable %b, cmrst %b, ready %b, code %b", enable, cmrst, ready, code);

    $display("unknown outputs: %0d of 6", $countones(seen_unknown));
    $finish;
  end

endmodule
