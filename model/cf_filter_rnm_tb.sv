// Frequency response of cf_filter_rnm from tones: gain at 10 kHz, -3 dB point,
// Q and the gain at three probe tones
`timescale 1ns / 1ps

module cf_filter_rnm_tb;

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
  parameter integer WITH_Q = 1;

  // Probe tones at half, once and twice PROBE_HZ, none when it is zero
  parameter real PROBE_HZ = 0.0;

  localparam real PI = 3.14159265358979;
  localparam real CM = 0.45;
  localparam real AMPLITUDE = 0.1;
  localparam real F_REFERENCE = 10.0e3;
  localparam real F_START = 100.0e3;
  localparam real F_STOP = 100.0e6;
  localparam real SWEEP_RATIO = 1.414213562;
  localparam integer BISECTIONS = 14;
  localparam real SETTLE_S = 2.0e-6;
  localparam real PROBE_SETTLE_S = 8.0e-6;
  localparam real FIT_S = 0.5e-6;

  real vinp = CM, vinn = CM;
  real voutp, voutn;
  logic enable = 1'b1;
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

  // The model steps at k * STEP_NS. We set its next input and read its last
  // output half a step away from each step, so no sample races the model.
  longint step_index = 0;

  // Least-squares fit of y = a sin + b cos + c over the steps of one tone
  task automatic tone(input real frequency, input real settle_s, output real gain,
                      output real phase_deg);
    real omega, t, y, sine, cosine;
    real ss, cc, sc, s1, c1, n, ys, yc, y1;
    real d, a, b;
    longint settle_steps, fit_steps;

    omega = 2.0 * PI * frequency;
    settle_steps = longint'(settle_s / (STEP_NS * 1.0e-9));
    fit_steps = longint'((FIT_S + 1.0 / frequency) / (STEP_NS * 1.0e-9));
    ss = 0.0;
    cc = 0.0;
    sc = 0.0;
    s1 = 0.0;
    c1 = 0.0;
    n = 0.0;
    ys = 0.0;
    yc = 0.0;
    y1 = 0.0;

    for (longint k = 0; k < settle_steps + fit_steps; k++) begin
      // output of the step just taken
      if (k > settle_steps) begin
        t = step_index * STEP_NS * 1.0e-9;
        sine = $sin(omega * t);
        cosine = $cos(omega * t);
        y = voutp - voutn;
        ss += sine * sine;
        cc += cosine * cosine;
        sc += sine * cosine;
        s1 += sine;
        c1 += cosine;
        n += 1.0;
        ys += y * sine;
        yc += y * cosine;
        y1 += y;
      end

      // input of the next step
      step_index++;
      t = step_index * STEP_NS * 1.0e-9;
      vinp = CM + AMPLITUDE / 2.0 * $sin(omega * t);
      vinn = CM - AMPLITUDE / 2.0 * $sin(omega * t);
      #(STEP_NS);
    end

    d = ss * (cc * n - c1 * c1) - sc * (sc * n - c1 * s1) + s1 * (sc * c1 - cc * s1);
    a = (ys * (cc * n - c1 * c1) - sc * (yc * n - c1 * y1) + s1 * (yc * c1 - cc * y1)) / d;
    b = (ss * (yc * n - y1 * c1) - ys * (sc * n - c1 * s1) + s1 * (sc * y1 - yc * s1)) / d;
    gain = $sqrt(a * a + b * b) / AMPLITUDE;
    phase_deg = $atan2(b, a) * 180.0 / PI;
  endtask

  real gain_reference, phase_reference, level, gain, phase;
  real f_low, f_high, f_mid, f3db, f90, q;

  initial begin
    if (CODE < 0 || CODE > 7) $fatal(1, "cf_filter_rnm_tb: CODE %0d is not a trim code", CODE);
    if (BW < 0 || BW > 1 || ORDER < 0 || ORDER > 1)
      $fatal(1, "cf_filter_rnm_tb: BW %0d and ORDER %0d must each be 0 or 1", BW, ORDER);
    if (PROBE_HZ < 0.0) $fatal(1, "cf_filter_rnm_tb: PROBE_HZ %g is negative", PROBE_HZ);
    code = CODE[2:0];
    bw = BW[0];
    order = ORDER[0];
    #(STEP_NS / 2.0);

    tone(F_REFERENCE, SETTLE_S, gain_reference, phase_reference);
    level = gain_reference * 10.0 ** (-3.0 / 20.0);
    $display("gain_db = %.6f", 20.0 * $log10(gain_reference));

    // -3 dB point: first fall through the level, then bisection
    f_low = F_START;
    tone(f_low, SETTLE_S, gain, phase);
    if (gain < level) $fatal(1, "cf_filter_rnm_tb: below -3 dB already at %g Hz", f_low);
    f_high = f_low;
    while (gain >= level) begin
      f_low = f_high;
      f_high = f_low * SWEEP_RATIO;
      if (f_high > F_STOP) $fatal(1, "cf_filter_rnm_tb: no -3 dB point below %g Hz", F_STOP);
      tone(f_high, SETTLE_S, gain, phase);
    end
    repeat (BISECTIONS) begin
      f_mid = $sqrt(f_low * f_high);
      tone(f_mid, SETTLE_S, gain, phase);
      if (gain >= level) f_low = f_mid;
      else f_high = f_mid;
    end
    f3db = $sqrt(f_low * f_high);
    $display("f3db_hz = %.6e", f3db);

    // Probe tones, each after a long settle so that the last tone's
    // transient is gone even at 1 MHz
    if (PROBE_HZ > 0.0) begin
      tone(PROBE_HZ / 2.0, PROBE_SETTLE_S, gain, phase);
      $display("probe_half_db = %.6f", 20.0 * $log10(gain));
      tone(PROBE_HZ, PROBE_SETTLE_S, gain, phase);
      $display("probe_db = %.6f", 20.0 * $log10(gain));
      tone(PROBE_HZ * 2.0, PROBE_SETTLE_S, gain, phase);
      $display("probe_double_db = %.6f", 20.0 * $log10(gain));
    end

    if (WITH_Q == 0) $finish;

    // Natural frequency at -90 degrees, Q from the gain there. The filter does
    // not invert, so its phase starts from zero.
    f_low = F_START;
    f_high = f_low;
    phase = phase_reference;
    while (phase > -90.0) begin
      f_low = f_high;
      f_high = f_low * SWEEP_RATIO;
      if (f_high > F_STOP) $fatal(1, "cf_filter_rnm_tb: no -90 degree point below %g Hz", F_STOP);
      tone(f_high, SETTLE_S, gain, phase);
    end
    repeat (BISECTIONS) begin
      f_mid = $sqrt(f_low * f_high);
      tone(f_mid, SETTLE_S, gain, phase);
      if (phase > -90.0) f_low = f_mid;
      else f_high = f_mid;
    end
    f90 = $sqrt(f_low * f_high);
    tone(f90, SETTLE_S, gain, phase);
    q = gain / gain_reference;
    $display("f90_hz = %.6e", f90);
    $display("q = %.6f", q);
    $finish;
  end

endmodule
