// Sleep, reset and unknown-control behaviour of cf_filter_rnm at a DC input, in one mode
`timescale 1ns / 1ps

module cf_filter_rnm_modes_tb;

  // Every parameter must be set with -P; the model rejects the negative defaults
  parameter real A0 = -1.0;
  parameter real GBW_HZ = -1.0;
  parameter real RSOURCE_OHM = -1.0;
  parameter real R1A_OHM = -1.0;
  parameter real R1B_OHM = -1.0;
  parameter real R2_OHM = -1.0;
  parameter real R3_OHM = -1.0;
  parameter real R1A_BW_OHM = -1.0;
  parameter real R1B_BW_OHM = -1.0;
  parameter real R2_BW_OHM = -1.0;
  parameter real R3_BW_OHM = -1.0;
  parameter real C1_BASE_F = -1.0;
  parameter real C1_STEP_F = -1.0;
  parameter real C1_ORDER_BASE_F = -1.0;
  parameter real C1_ORDER_STEP_F = -1.0;
  parameter real C2_BASE_F = -1.0;
  parameter real C2_STEP_F = -1.0;
  parameter real C2_SECOND_BASE_F = -1.0;
  parameter real C2_SECOND_STEP_F = -1.0;
  parameter real C3_BASE_F = -1.0;
  parameter real C3_STEP_F = -1.0;
  parameter real CSUM_F = -1.0;
  parameter real CLOAD_F = -1.0;
  parameter real STEP_NS = -1.0;
  parameter integer CODE = -1;
  parameter integer BW = -1;
  parameter integer ORDER = -1;

  // input at 0.5 V common mode and 0.3 V differential
  localparam real VINP = 0.65;
  localparam real VINN = 0.35;
  localparam real SETTLE_NS = 20000.0;

  real vinp = VINP, vinn = VINN;
  real voutp, voutn;
  logic enable = 1'b0;
  logic cmrst = 1'b0;
  logic [2:0] code;
  logic bw;
  logic order;

  cf_filter_rnm #(
      .A0(A0),
      .GBW_HZ(GBW_HZ),
      .RSOURCE_OHM(RSOURCE_OHM),
      .R1A_OHM(R1A_OHM),
      .R1B_OHM(R1B_OHM),
      .R2_OHM(R2_OHM),
      .R3_OHM(R3_OHM),
      .R1A_BW_OHM(R1A_BW_OHM),
      .R1B_BW_OHM(R1B_BW_OHM),
      .R2_BW_OHM(R2_BW_OHM),
      .R3_BW_OHM(R3_BW_OHM),
      .C1_BASE_F(C1_BASE_F),
      .C1_STEP_F(C1_STEP_F),
      .C1_ORDER_BASE_F(C1_ORDER_BASE_F),
      .C1_ORDER_STEP_F(C1_ORDER_STEP_F),
      .C2_BASE_F(C2_BASE_F),
      .C2_STEP_F(C2_STEP_F),
      .C2_SECOND_BASE_F(C2_SECOND_BASE_F),
      .C2_SECOND_STEP_F(C2_SECOND_STEP_F),
      .C3_BASE_F(C3_BASE_F),
      .C3_STEP_F(C3_STEP_F),
      .CSUM_F(CSUM_F),
      .CLOAD_F(CLOAD_F),
      .STEP_NS(STEP_NS)
  ) dut (
      .vinp(vinp),
      .vinn(vinn),
      .enable(enable),
      .cmrst(cmrst),
      .code(code),
      .bw(bw),
      .order(order),
      .voutp(voutp),
      .voutn(voutn)
  );

  task automatic report(input string name);
    $display("%s_diff_v = %.9f", name, voutp - voutn);
    $display("%s_cm_v = %.9f", name, (voutp + voutn) / 2.0);
  endtask

  real first_diff;

  initial begin
    if (CODE < 0 || CODE > 7) $fatal(1, "cf_filter_rnm_modes_tb: CODE %0d is not a trim code", CODE);
    if (BW < 0 || BW > 1 || ORDER < 0 || ORDER > 1)
      $fatal(1, "cf_filter_rnm_modes_tb: BW %0d and ORDER %0d must each be 0 or 1", BW, ORDER);
    code = CODE[2:0];
    bw = BW[0];
    order = ORDER[0];

    // asleep, released outputs
    #(SETTLE_NS);
    report("sleep");

    // asleep in reset, then awake in reset
    cmrst = 1'b1;
    #(SETTLE_NS);
    report("reset");
    enable = 1'b1;
    #(SETTLE_NS);
    report("reset_awake");

    // reset released
    cmrst = 1'b0;
    #(STEP_NS * 1.5);
    first_diff = voutp - voutn;
    $display("release_first_diff_v = %.9f", first_diff);
    #(SETTLE_NS);
    report("awake");

    // unknown code, bw and order, each then back
    code = 3'bx;
    #(STEP_NS * 2.0);
    $display("unknown_is_nan = %0d", (voutp != voutp) && (voutn != voutn));
    code = CODE[2:0];
    bw = 1'bx;
    #(STEP_NS * 2.0);
    $display("unknown_bw_is_nan = %0d", (voutp != voutp) && (voutn != voutn));
    bw = BW[0];
    order = 1'bz;
    #(STEP_NS * 2.0);
    $display("unknown_order_is_nan = %0d", (voutp != voutp) && (voutn != voutn));
    order = ORDER[0];
    #(STEP_NS * 2.0);
    report("recovered");

    // sleep again from awake
    enable = 1'b0;
    #(SETTLE_NS);
    report("resleep");
    $finish;
  end

endmodule
