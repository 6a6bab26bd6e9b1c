// cf_seq as one d_cosim instance, with one input and one output vector
`timescale 1ns / 10ps

module cf_seq_cosim (
    input  wire [6:0] pins_in,
    output wire [7:0] pins_out
);

  wire       clk = pins_in[6];
  wire       en = pins_in[5];
  wire [2:0] trim = pins_in[4:2];
  wire       bw = pins_in[1];
  wire       order = pins_in[0];

  wire       enable;
  wire       cmrst;
  wire       ready;
  wire [2:0] code;
  wire       bw_held;
  wire       order_held;

  cf_seq u_seq (
      .clk(clk),
      .en(en),
      .trim(trim),
      .bw(bw),
      .order(order),
      .enable(enable),
      .cmrst(cmrst),
      .ready(ready),
      .code(code),
      .bw_held(bw_held),
      .order_held(order_held)
  );

  // Outputs held low until the first clk edge
  // ngspice's Verilator shim remembers the last outputs of the previous run
  // across a reset and sends only changes, while the XSPICE nodes restart at
  // 0, so an output that was 1 at the end of a trim search's analysis would
  // stay 0 in the next. Starting every run from all-zero outputs keeps the
  // shim's record and the nodes equal.
  reg started = 1'b0;

  always @(posedge clk) started <= 1'b1;

  assign pins_out = started ? {enable, cmrst, ready, code, bw_held, order_held} : 8'b0;

endmodule
