// cf_seq wakes the filter from power-down and holds its capacitor trim code
// and its mode (bw, order). While en is low the clock is blocked at its first
// gate and every register is cleared, and when en rises a synchroniser
// releases the bias after ENABLE_CYCLE clock cycles. A counter then releases
// the op-amp's common-mode reset at RELEASE_CYCLE and raises ready at the held
// mode's ready cycle, after which a clock gate stops every flop until en falls.

module cf_seq #(
    parameter int ENABLE_CYCLE  = 2,
    parameter int RELEASE_CYCLE = 14,

    // Ready cycle of each mode
    // Each is the filter's 1% settling at fast and 85 C, where the trimmed
    // filter settles last, plus 15% (35% for the 1 MHz third order, whose
    // ringing decays slowest). benches/inc/counts.inc repeats them.
    parameter int READY_CYCLE          = 54,  // 2 MHz, second order
    parameter int READY_CYCLE_ORDER    = 56,  // 2 MHz, third order
    parameter int READY_CYCLE_BW       = 64,  // 1 MHz, second order
    parameter int READY_CYCLE_BW_ORDER = 90   // 1 MHz, third order
) (
    input  logic       clk,
    input  logic       en,
    input  logic [2:0] trim,
    input  logic       bw,
    input  logic       order,
    output logic       enable,
    output logic       cmrst,
    output logic       ready,
    output logic [2:0] code,
    output logic       bw_held,
    output logic       order_held
);

  localparam int RELEASE_COUNT = RELEASE_CYCLE - ENABLE_CYCLE;

  function automatic int larger(input int a, input int b);
    return a > b ? a : b;
  endfunction

  localparam int LAST_CYCLE = larger(larger(READY_CYCLE, READY_CYCLE_ORDER),
                                     larger(READY_CYCLE_BW, READY_CYCLE_BW_ORDER));
  localparam int WIDTH = $clog2(LAST_CYCLE - ENABLE_CYCLE + 1);

  initial begin
    if (ENABLE_CYCLE < 2 || RELEASE_CYCLE <= ENABLE_CYCLE || READY_CYCLE <= RELEASE_CYCLE
        || READY_CYCLE_ORDER <= RELEASE_CYCLE || READY_CYCLE_BW <= RELEASE_CYCLE
        || READY_CYCLE_BW_ORDER <= RELEASE_CYCLE)
      $fatal(1, "cf_seq needs 2 <= ENABLE_CYCLE < RELEASE_CYCLE < every ready cycle");
  end

  logic                    clock_open_n;
  logic                    gclk;
  logic                    running;
  logic [ENABLE_CYCLE-1:0] wake;
  logic                    awake;
  logic [       WIDTH-1:0] count;
  logic [       WIDTH-1:0] ready_count;
  logic                    released;
  logic                    settled;
  logic                    legal;

  // Clock entry
  // Nothing but this gate may load clk, because clk runs at 40 MHz in sleep
  // and a flop or clock buffer on it would draw about 1 uA. The flops take the
  // falling edge of clk, where a rising en can never make an active edge, and
  // every cycle count is a count of those edges from en.
  (* keep *)
  sg13g2_nand2_1 u_clock_entry (
      .Y(clock_open_n),
      .A(en),
      .B(clk)
  );

  (* keep *)
  sg13g2_lgcp_1 u_clock_stop (
      .GCLK(gclk),
      .CLK (clock_open_n),
      .GATE(running)
  );

  // Synchroniser
  always_ff @(posedge gclk or negedge en) begin
    if (!en) wake <= '0;
    else wake <= {wake[ENABLE_CYCLE-2:0], 1'b1};
  end

  assign awake = wake[ENABLE_CYCLE-1];

  // Trim code and mode
  // The latches are open while the sequencer is held in reset and close when
  // the bias is released. A runt reset can then only resample the pins, where
  // a reset flop could lose a bit while ready stays high.
  always_latch begin
    if (!awake) begin
      code = trim;
      bw_held = bw;
      order_held = order;
    end
  end

  // Ready count of the held mode
  always_comb begin
    case ({bw_held, order_held})
      2'b00:   ready_count = WIDTH'(READY_CYCLE - ENABLE_CYCLE);
      2'b01:   ready_count = WIDTH'(READY_CYCLE_ORDER - ENABLE_CYCLE);
      2'b10:   ready_count = WIDTH'(READY_CYCLE_BW - ENABLE_CYCLE);
      default: ready_count = WIDTH'(READY_CYCLE_BW_ORDER - ENABLE_CYCLE);
    endcase
  end

  // Cycle counter
  // In every reachable state released and settled follow from count. A short
  // en pulse can clear some flops and not others, and then the count starts
  // again from zero on the next edge.
  // A random power-up state with en high also joins the sequence within a
  // clock, but it can join near the end with ready set. en must therefore be
  // held low until vdd is valid and for at least 10 ns after.
  assign legal = (released == (count >= RELEASE_COUNT)) && (settled == (count >= ready_count))
      && (count <= ready_count);

  always_ff @(posedge gclk or negedge awake) begin
    if (!awake) begin
      count    <= '0;
      released <= 1'b0;
      settled  <= 1'b0;
    end else if (!legal) begin
      count    <= '0;
      released <= 1'b0;
      settled  <= 1'b0;
    end else begin
      count    <= count + 1'b1;
      released <= count + 1 >= RELEASE_COUNT;
      settled  <= count + 1 >= ready_count;
    end
  end

  // Clock stop
  // Every synchroniser stage is included, so a stage cleared after ready
  // restarts the clock and shifts its zero through to awake.
  assign running = !(&wake && settled && legal);

  // Outputs
  // enable and ready are gated by raw en and fall at once, even for an en
  // pulse too short to reset a flop. cmrst stays high in sleep.
  (* keep *)
  sg13g2_and2_1 u_enable_out (
      .X(enable),
      .A(en),
      .B(awake)
  );

  (* keep *)
  sg13g2_and4_1 u_ready_out (
      .X(ready),
      .A(en),
      .B(awake),
      .C(released),
      .D(settled)
  );

  assign cmrst = !released;

endmodule
