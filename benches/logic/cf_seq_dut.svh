// cf_seq under test, included in the body of a testbench module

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
