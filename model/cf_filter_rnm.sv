// Real-number model of cf_filter, the differential Rauch section with its two
// modes. We write the node equations of the differential half circuit as
// C x' = G x + b vi and step them with the trapezoidal rule at a fixed step,
// around an op-amp of DC gain A0 and one pole at GBW_HZ / A0. The third-order
// mode (order high) adds node M between R1a and R1b, loaded by C3, and the
// 1 MHz mode (bw high) swaps in its own resistors. Every node's common mode is
// the input's, which the network and the CMFB hold. An unknown enable, cmrst,
// code, bw or order holds the states and puts NaN on both outputs.
`timescale 1ns / 1ps

module cf_filter_rnm #(
    parameter real A0               = 1880.0,
    parameter real GBW_HZ           = 83.0e6,
    parameter real RSOURCE_OHM      = 1.0e3,

    // Resistors of the 2 MHz modes
    parameter real R1A_OHM          = 4.10e3,
    parameter real R1B_OHM          = 6.05e3,
    parameter real R2_OHM           = 11.25e3,
    parameter real R3_OHM           = 5.60e3,

    // Resistors of the 1 MHz modes
    parameter real R1A_BW_OHM       = 9.19e3,
    parameter real R1B_BW_OHM       = 12.10e3,
    parameter real R2_BW_OHM        = 22.5e3,
    parameter real R3_BW_OHM        = 11.2e3,

    // Capacitors at trim code k are BASE + k * STEP
    parameter real C1_BASE_F        = 14.98e-12,
    parameter real C1_STEP_F        = 1.216e-12,
    parameter real C1_ORDER_BASE_F  = 6.51e-12,
    parameter real C1_ORDER_STEP_F  = 0.529e-12,
    parameter real C2_BASE_F        = 2.298e-12,
    parameter real C2_STEP_F        = 0.1867e-12,
    parameter real C2_SECOND_BASE_F = 1.646e-12,
    parameter real C2_SECOND_STEP_F = 0.1338e-12,
    parameter real C3_BASE_F        = 27.53e-12,
    parameter real C3_STEP_F        = 2.237e-12,

    // The op-amp's wide input pair puts about 5.5 pF on each summing node, more
    // than C2. Without it the model reads the cutoff 2% low.
    parameter real CSUM_F           = 5.53e-12,
    parameter real CLOAD_F          = 2.0e-12,
    parameter real STEP_NS          = 1.0
) (
    input  real        vinp,
    input  real        vinn,
    input  logic       enable,
    input  logic       cmrst,
    input  logic [2:0] code,
    input  logic       bw,
    input  logic       order,
    output real        voutp,
    output real        voutn
);

  localparam real PI = 3.14159265358979;
  localparam real K = STEP_NS * 1.0e-9 / 2.0;
  localparam real TAU = A0 / (2.0 * PI * GBW_HZ);
  localparam int N = 4;
  localparam int M = 0, A = 1, S = 2, O = 3;

  initial begin
    if (!(A0 > 0.0 && GBW_HZ > 0.0 && RSOURCE_OHM >= 0.0
          && R1A_OHM > 0.0 && R1B_OHM > 0.0 && R2_OHM > 0.0 && R3_OHM > 0.0
          && R1A_BW_OHM > 0.0 && R1B_BW_OHM > 0.0 && R2_BW_OHM > 0.0 && R3_BW_OHM > 0.0
          && C1_BASE_F > 0.0 && C1_STEP_F >= 0.0 && C1_ORDER_BASE_F >= 0.0 && C1_ORDER_STEP_F >= 0.0
          && C2_BASE_F > 0.0 && C2_STEP_F >= 0.0 && C2_SECOND_BASE_F >= 0.0
          && C2_SECOND_STEP_F >= 0.0 && C3_BASE_F > 0.0 && C3_STEP_F >= 0.0
          && CSUM_F >= 0.0 && CLOAD_F > 0.0 && STEP_NS > 0.0))
      $fatal(1, {"cf_filter_rnm: parameter out of range: A0 %g GBW_HZ %g RSOURCE %g ",
                 "R1A R1B R2 R3 %g %g %g %g, bw %g %g %g %g, C1 %g+%g order %g+%g, ",
                 "C2 %g+%g second %g+%g, C3 %g+%g, CSUM %g CLOAD %g STEP_NS %g"},
             A0, GBW_HZ, RSOURCE_OHM, R1A_OHM, R1B_OHM, R2_OHM, R3_OHM, R1A_BW_OHM, R1B_BW_OHM,
             R2_BW_OHM, R3_BW_OHM, C1_BASE_F, C1_STEP_F, C1_ORDER_BASE_F, C1_ORDER_STEP_F,
             C2_BASE_F, C2_STEP_F, C2_SECOND_BASE_F, C2_SECOND_STEP_F, C3_BASE_F, C3_STEP_F,
             CSUM_F, CLOAD_F, STEP_NS);
  end

  // Half-circuit states, each half of a differential voltage:
  // m = (mp - mn) / 2, a = (ap - an) / 2, s = (sump - sumn) / 2,
  // o = (outn - outp) / 2. The side of vinp drives outn, so o is inverted to
  // the input.
  real x[N];
  real vi, vi_last = 0.0;

  // Node equations C x' = G x + b vi, one row a node
  real cap[N][N];
  real cond[N][N];
  real drive[N];

  // Trapezoidal step x_new = P x + q (vi_last + vi), where
  // P = (C - KG)^-1 (C + KG) and q = (C - KG)^-1 K b. We rebuild P and q only
  // when the mode, the code or the controls change, because Icarus spends most
  // of its time on real arithmetic.
  real p[N][N];
  real q[N];
  logic [6:0] built_for = 7'bxxxxxxx;

  initial for (int i = 0; i < N; i++) x[i] = 0.0;

  task automatic build_equations(input logic rst, input logic on, input logic [2:0] trim,
                                 input logic low_band, input logic third);
    real g1a, g1b, g1, g2, g3, c1, c2, c3;

    // Elements of the mode
    if (low_band) begin
      g1a = 1.0 / (RSOURCE_OHM + R1A_BW_OHM);
      g1b = 1.0 / R1B_BW_OHM;
      g1 = 1.0 / (RSOURCE_OHM + R1A_BW_OHM + R1B_BW_OHM);
      g2 = 1.0 / R2_BW_OHM;
      g3 = 1.0 / R3_BW_OHM;
    end else begin
      g1a = 1.0 / (RSOURCE_OHM + R1A_OHM);
      g1b = 1.0 / R1B_OHM;
      g1 = 1.0 / (RSOURCE_OHM + R1A_OHM + R1B_OHM);
      g2 = 1.0 / R2_OHM;
      g3 = 1.0 / R3_OHM;
    end
    c1 = C1_BASE_F + trim * C1_STEP_F;
    c2 = C2_BASE_F + trim * C2_STEP_F;
    c3 = C3_BASE_F + trim * C3_STEP_F;
    if (third) c1 += C1_ORDER_BASE_F + trim * C1_ORDER_STEP_F;
    else c2 += C2_SECOND_BASE_F + trim * C2_SECOND_STEP_F;

    for (int i = 0; i < N; i++) begin
      drive[i] = 0.0;
      for (int j = 0; j < N; j++) begin
        cap[i][j]  = 0.0;
        cond[i][j] = 0.0;
      end
    end

    // Nodes M and A
    //   c3 m' = g1a (vi - m) + g1b (a - m)
    //   c1 a' = g1b (m - a) + g2 (o - a) + g3 (s - a)
    // In second order R1a and R1b are one resistor from vi to a, and m is
    // left out: it holds still and drives nothing.
    if (third) begin
      cap[M][M]  = c3;
      cond[M][M] = -(g1a + g1b);
      cond[M][A] = g1b;
      drive[M]   = g1a;
      cond[A][M] = g1b;
      cond[A][A] = -(g1b + g2 + g3);
    end else begin
      cap[M][M]  = 1.0;
      drive[A]   = g1;
      cond[A][A] = -(g1 + g2 + g3);
    end
    cap[A][A]  = c1;
    cond[A][S] = g3;
    cond[A][O] = g2;

    if (rst) begin
      // Outputs and summing nodes shorted: s and o stay at zero
      cap[S][S] = 1.0;
      cap[O][O] = 1.0;
    end else begin
      // Summing node: (c2 + CSUM) s' - c2 o' = g3 (a - s)
      cap[S][S]  = c2 + CSUM_F;
      cap[S][O]  = -c2;
      cond[S][A] = g3;
      cond[S][S] = -g3;

      if (on) begin
        // Op-amp: tau o' = -A0 s - o
        cap[O][O]  = TAU;
        cond[O][S] = -A0;
        cond[O][O] = -1.0;
      end else begin
        // Op-amp off, o loaded by CLOAD: -c2 s' + (c2 + CLOAD) o' = g2 (a - o)
        cap[O][S]  = -c2;
        cap[O][O]  = c2 + CLOAD_F;
        cond[O][A] = g2;
        cond[O][O] = -g2;
      end
    end
  endtask

  // Gauss-Jordan on [C - KG | C + KG | K b] with partial pivoting
  real work[N][2 * N + 1];

  task automatic build_step;
    int pivot;
    real factor, swap;

    for (int i = 0; i < N; i++) begin
      for (int j = 0; j < N; j++) begin
        work[i][j]     = cap[i][j] - K * cond[i][j];
        work[i][N + j] = cap[i][j] + K * cond[i][j];
      end
      work[i][2 * N] = K * drive[i];
    end

    for (int col = 0; col < N; col++) begin
      pivot = col;
      for (int i = col + 1; i < N; i++)
        if ((work[i][col] < 0.0 ? -work[i][col] : work[i][col])
            > (work[pivot][col] < 0.0 ? -work[pivot][col] : work[pivot][col]))
          pivot = i;
      for (int j = 0; j <= 2 * N; j++) begin
        swap = work[col][j];
        work[col][j] = work[pivot][j];
        work[pivot][j] = swap;
      end

      factor = work[col][col];
      for (int j = 0; j <= 2 * N; j++) work[col][j] /= factor;
      for (int i = 0; i < N; i++)
        if (i != col) begin
          factor = work[i][col];
          for (int j = 0; j <= 2 * N; j++) work[i][j] -= factor * work[col][j];
        end
    end

    for (int i = 0; i < N; i++) begin
      for (int j = 0; j < N; j++) p[i][j] = work[i][N + j];
      q[i] = work[i][2 * N];
    end
  endtask

  real vsum, m_next, a_next, s_next, o_next;

  always begin
    #(STEP_NS);

    // Icarus 13 misreads $isunknown of this concatenation, so we reduce it instead
    if ((^{enable, cmrst, code, bw, order}) === 1'bx) begin
      voutp = 0.0 / 0.0;
      voutn = 0.0 / 0.0;
    end else begin
      if ({cmrst, enable, bw, order, code} !== built_for) begin
        build_equations(cmrst, enable, code, bw, order);
        build_step();
        built_for = {cmrst, enable, bw, order, code};
      end

      vi = (vinp - vinn) / 2.0;
      if (cmrst) begin
        x[S] = 0.0;
        x[O] = 0.0;
      end

      // Written out row by row, because a loop here halves Icarus's speed
      vsum = vi_last + vi;
      m_next = p[M][M] * x[M] + p[M][A] * x[A] + p[M][S] * x[S] + p[M][O] * x[O] + q[M] * vsum;
      a_next = p[A][M] * x[M] + p[A][A] * x[A] + p[A][S] * x[S] + p[A][O] * x[O] + q[A] * vsum;
      s_next = p[S][M] * x[M] + p[S][A] * x[A] + p[S][S] * x[S] + p[S][O] * x[O] + q[S] * vsum;
      o_next = p[O][M] * x[M] + p[O][A] * x[A] + p[O][S] * x[S] + p[O][O] * x[O] + q[O] * vsum;
      x[M] = m_next;
      x[A] = a_next;
      x[S] = s_next;
      x[O] = o_next;
      vi_last = vi;

      voutp = (vinp + vinn) / 2.0 - x[O];
      voutn = (vinp + vinn) / 2.0 + x[O];
    end
  end

endmodule
