// Real-number model of cf_filter, the differential Rauch biquad. We step the
// differential half circuit (node a, summing node s, output o) with the
// trapezoidal rule at a fixed step, around an op-amp of DC gain A0 and one pole
// at GBW_HZ / A0. Every node's common mode is the input's, which the network
// and the CMFB hold. An unknown enable, cmrst or code holds the states and puts
// NaN on both outputs.
`timescale 1ns / 1ps

module cf_filter_rnm #(
    parameter real A0          = 1880.0,
    parameter real GBW_HZ      = 83.0e6,
    parameter real R1_OHM      = 10.15e3,
    parameter real R2_OHM      = 11.25e3,
    parameter real R3_OHM      = 5.60e3,
    parameter real RSOURCE_OHM = 1.0e3,
    parameter real C1_BASE_F   = 14.98e-12,
    parameter real C1_STEP_F   = 1.216e-12,
    parameter real C2_BASE_F   = 4.024e-12,
    parameter real C2_STEP_F   = 0.327e-12,
    // The op-amp's wide input pair puts about 5.5 pF on each summing node, more
    // than C2. Without it the model reads the cutoff 2% low.
    parameter real CSUM_F      = 5.53e-12,
    parameter real CLOAD_F     = 2.0e-12,
    parameter real STEP_NS     = 1.0
) (
    input  real        vinp,
    input  real        vinn,
    input  logic       enable,
    input  logic       cmrst,
    input  logic [2:0] code,
    output real        voutp,
    output real        voutn
);

  localparam real PI = 3.14159265358979;
  localparam real K = STEP_NS * 1.0e-9 / 2.0;
  localparam real G1 = 1.0 / (RSOURCE_OHM + R1_OHM);
  localparam real G2 = 1.0 / R2_OHM;
  localparam real G3 = 1.0 / R3_OHM;
  localparam real TAU = A0 / (2.0 * PI * GBW_HZ);

  initial begin
    if (!(A0 > 0.0 && GBW_HZ > 0.0 && RSOURCE_OHM >= 0.0 && R1_OHM > 0.0 && R2_OHM > 0.0
          && R3_OHM > 0.0 && C1_BASE_F > 0.0 && C1_STEP_F >= 0.0 && C2_BASE_F > 0.0
          && C2_STEP_F >= 0.0 && CSUM_F >= 0.0 && CLOAD_F > 0.0 && STEP_NS > 0.0))
      $fatal(1, {"cf_filter_rnm: parameter out of range: A0 %g GBW_HZ %g R1 %g R2 %g R3 %g ",
                 "RSOURCE %g C1 %g+%g C2 %g+%g CSUM %g CLOAD %g STEP_NS %g"},
             A0, GBW_HZ, R1_OHM, R2_OHM, R3_OHM, RSOURCE_OHM, C1_BASE_F, C1_STEP_F,
             C2_BASE_F, C2_STEP_F, CSUM_F, CLOAD_F, STEP_NS);
  end

  // Half-circuit states, each half of a differential voltage:
  // a = (ap - an) / 2, s = (sump - sumn) / 2, o = (outn - outp) / 2.
  // The side of vinp drives outn, so o is inverted to the input.
  real va = 0.0, vs = 0.0, vo = 0.0;
  real vi, vi_last = 0.0;

  // x' = M x + b vi, with M by rows
  real m11, m12, m13, m21, m22, m23, m31, m32, m33, b1;

  // Trapezoidal step x_new = P x + q (vi_last + vi), where P = (I - KM)^-1 (I + KM)
  // and q = (I - KM)^-1 K b. We rebuild P and q only when the mode or the code
  // changes, because Icarus spends most of its time on real arithmetic.
  real p11, p12, p13, p21, p22, p23, p31, p32, p33, q1, q2, q3;
  logic [4:0] built_for = 5'bxxxxx;

  task automatic build_equations(input logic rst, input logic on, input logic [2:0] trim);
    real c1, c2, den;
    c1 = C1_BASE_F + trim * C1_STEP_F;
    c2 = C2_BASE_F + trim * C2_STEP_F;

    // Node a: c1 a' = G1 (vi - a) + G2 (o - a) + G3 (s - a)
    m11 = -(G1 + G2 + G3) / c1;
    m12 = G3 / c1;
    m13 = G2 / c1;
    b1 = G1 / c1;

    if (rst) begin
      // Outputs and summing nodes shorted: s and o stay at zero
      m21 = 0.0;
      m22 = 0.0;
      m23 = 0.0;
      m31 = 0.0;
      m32 = 0.0;
      m33 = 0.0;
    end else if (on) begin
      // Op-amp: tau o' = -A0 s - o
      m31 = 0.0;
      m32 = -A0 / TAU;
      m33 = -1.0 / TAU;

      // Summing node: (c2 + CSUM) s' = c2 o' + G3 (a - s)
      m21 = (c2 * m31 + G3) / (c2 + CSUM_F);
      m22 = (c2 * m32 - G3) / (c2 + CSUM_F);
      m23 = c2 * m33 / (c2 + CSUM_F);
    end else begin
      // Op-amp off, o loaded by CLOAD:
      //   (c2 + CSUM) s' - c2 o' = G3 (a - s)
      //   -c2 s' + (c2 + CLOAD) o' = G2 (a - o)
      den = c2 * CLOAD_F + CSUM_F * (c2 + CLOAD_F);
      m21 = ((c2 + CLOAD_F) * G3 + c2 * G2) / den;
      m22 = -(c2 + CLOAD_F) * G3 / den;
      m23 = -c2 * G2 / den;
      m31 = (c2 * G3 + (c2 + CSUM_F) * G2) / den;
      m32 = -c2 * G3 / den;
      m33 = -(c2 + CSUM_F) * G2 / den;
    end
  endtask

  task automatic build_step;
    real n11, n12, n13, n21, n22, n23, n31, n32, n33, d;
    real i11, i12, i13, i21, i22, i23, i31, i32, i33;

    // inverse of N = I - KM by its adjugate
    n11 = 1.0 - K * m11;
    n12 = -K * m12;
    n13 = -K * m13;
    n21 = -K * m21;
    n22 = 1.0 - K * m22;
    n23 = -K * m23;
    n31 = -K * m31;
    n32 = -K * m32;
    n33 = 1.0 - K * m33;
    d = n11 * (n22 * n33 - n23 * n32) - n12 * (n21 * n33 - n23 * n31)
      + n13 * (n21 * n32 - n22 * n31);
    i11 = (n22 * n33 - n23 * n32) / d;
    i12 = (n13 * n32 - n12 * n33) / d;
    i13 = (n12 * n23 - n13 * n22) / d;
    i21 = (n23 * n31 - n21 * n33) / d;
    i22 = (n11 * n33 - n13 * n31) / d;
    i23 = (n13 * n21 - n11 * n23) / d;
    i31 = (n21 * n32 - n22 * n31) / d;
    i32 = (n12 * n31 - n11 * n32) / d;
    i33 = (n11 * n22 - n12 * n21) / d;

    // P = N^-1 (I + KM) = N^-1 (2I - N) = 2 N^-1 - I
    p11 = 2.0 * i11 - 1.0;
    p12 = 2.0 * i12;
    p13 = 2.0 * i13;
    p21 = 2.0 * i21;
    p22 = 2.0 * i22 - 1.0;
    p23 = 2.0 * i23;
    p31 = 2.0 * i31;
    p32 = 2.0 * i32;
    p33 = 2.0 * i33 - 1.0;

    // b has its only entry on node a
    q1 = i11 * K * b1;
    q2 = i21 * K * b1;
    q3 = i31 * K * b1;
  endtask

  real a_next, s_next, o_next;

  always begin
    #(STEP_NS);

    // Icarus 13 misreads $isunknown of this concatenation, so we reduce it instead
    if ((^{enable, cmrst, code}) === 1'bx) begin
      voutp = 0.0 / 0.0;
      voutn = 0.0 / 0.0;
    end else begin
      if ({cmrst, enable, code} !== built_for) begin
        build_equations(cmrst, enable, code);
        build_step();
        built_for = {cmrst, enable, code};
      end

      vi = (vinp - vinn) / 2.0;
      if (cmrst) begin
        vs = 0.0;
        vo = 0.0;
      end
      a_next = p11 * va + p12 * vs + p13 * vo + q1 * (vi_last + vi);
      s_next = p21 * va + p22 * vs + p23 * vo + q2 * (vi_last + vi);
      o_next = p31 * va + p32 * vs + p33 * vo + q3 * (vi_last + vi);
      va = a_next;
      vs = s_next;
      vo = o_next;
      vi_last = vi;

      voutp = (vinp + vinn) / 2.0 - vo;
      voutn = (vinp + vinn) / 2.0 + vo;
    end
  end

endmodule
