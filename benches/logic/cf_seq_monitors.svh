// Clock, results and output monitors shared by the cf_seq testbenches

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

  // Unknown outputs
  // Icarus 13 gives $isunknown of a mixed concatenation as 1, so the
  // reduction XOR stands in for it.
  function automatic bit unknown(input logic [7:0] value);
    return (^value) === 1'bx;
  endfunction

  bit armed = 1'b0;
  int unknowns = 0;
  always @(enable or cmrst or ready or code or bw_held or order_held)
    if (armed && unknown({enable, cmrst, ready, code, bw_held, order_held})) begin
      unknowns++;
      $display("FAIL at %0.3f ns: unknown output %b %b %b %b %b %b", $realtime, enable, cmrst, ready,
               code, bw_held, order_held);
    end
