// cf_seq under test, included in the body of a testbench module

  localparam realtime PERIOD = 25.0;
  localparam realtime SLACK = 0.001;

  // Cycle counts, set with -P from the defaults of rtl/cf_seq.sv
  parameter int ENABLE_CYCLE = -1;
  parameter int RELEASE_CYCLE = -1;
  parameter int READY_CYCLE = -1;
  parameter int READY_CYCLE_ORDER = -1;
  parameter int READY_CYCLE_BW = -1;
  parameter int READY_CYCLE_BW_ORDER = -1;

  initial
    if (ENABLE_CYCLE < 0 || RELEASE_CYCLE < 0 || READY_CYCLE < 0 || READY_CYCLE_ORDER < 0
        || READY_CYCLE_BW < 0 || READY_CYCLE_BW_ORDER < 0)
      $fatal(1, "cycle counts not set: %0d %0d %0d %0d %0d %0d", ENABLE_CYCLE, RELEASE_CYCLE,
             READY_CYCLE, READY_CYCLE_ORDER, READY_CYCLE_BW, READY_CYCLE_BW_ORDER);

  // Modes as {bw, order}
  localparam logic [1:0] SECOND = 2'b00;
  localparam logic [1:0] THIRD = 2'b01;
  localparam logic [1:0] SECOND_BW = 2'b10;
  localparam logic [1:0] THIRD_BW = 2'b11;

  function automatic int ready_cycle(input logic [1:0] mode);
    case (mode)
      SECOND: return READY_CYCLE;
      THIRD: return READY_CYCLE_ORDER;
      SECOND_BW: return READY_CYCLE_BW;
      default: return READY_CYCLE_BW_ORDER;
    endcase
  endfunction

  function automatic string mode_name(input logic [1:0] mode);
    case (mode)
      SECOND: return "2 MHz second order";
      THIRD: return "2 MHz third order";
      SECOND_BW: return "1 MHz second order";
      default: return "1 MHz third order";
    endcase
  endfunction

  logic       clk;
  logic       en;
  logic [2:0] trim;
  logic       bw;
  logic       order;
  wire        enable;
  wire        cmrst;
  wire        ready;
  wire  [2:0] code;
  wire        bw_held;
  wire        order_held;

  cf_seq dut (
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
