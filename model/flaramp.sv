// Timed real-number model of the flaramp unity-gain ramp buffer.
module flaramp #(
  // The defaults are the model bench's fit of the drawn core at typical into 1.5 nF, from the
  // sign-off run of commit bbb47bb (rounded).

  // TRANSFER FUNCTION
  parameter real A0_DB    = 88.6,    // dB
  parameter real F_PD     = 22.7,    // Hz, dominant pole
  parameter real F_Z      = 1.41e6,  // Hz, the ECMC's left-half-plane zero
  parameter real F_U      = 0.495e6, // Hz, local loop's crossing
  parameter real F_P3     = 9.22e6,  // Hz, multiplier's pole pair
  parameter real ZETA_P3  = 0.79,

  // LARGE SIGNAL
  parameter real SR_RISE  = 0.189e6, // V/s
  parameter real SR_FALL  = 0.0885e6, // V/s
  parameter real VOUT_MIN = 0.0023,  // V, the output stage's reach
  parameter real VOUT_MAX = 0.973,   // V
  parameter real VOS      = 0.0,     // V, input offset

  // SET LABEL
  // Only reported, to name the corner and load that the figures were fitted at.
  parameter string CORNER = "tt",
  parameter real   CLOAD  = 1.5e-9   // F
) (
  input  real VDD,
  input  real VSS,
  input  real INP,
  input  real INN,
  output real OUT
);
  // OUTC, Cb's return, is joined to OUT at the IP's boundary and plays no part in the model.

  timeunit 1s;
  timeprecision 1ps;

  // TIME STEP
  // 1 ns against the fastest pole pair (wp3 up to 2*pi*40 MHz, so wp3*STEP = 0.25) and a 1%
  // settling band reached in microseconds. The pair is stepped by the trapezoidal rule, which
  // is A-stable and moves its frequency by 0.5% at 40 MHz. The first-order sections are
  // stepped exactly for an input held over the step.
  localparam real STEP = 1.0e-9;     // s
  localparam real VDD_START = 1.0;   // V, the bias is taken to run from here
  localparam real PI = 3.14159265358979;

  // COEFFICIENTS
  localparam real A0   = 10.0 ** (A0_DB / 20.0);
  localparam real W_PD = 2.0 * PI * F_PD;
  localparam real W_Z  = 2.0 * PI * F_Z;
  localparam real W_U  = 2.0 * PI * F_U;
  localparam real W_P3 = 2.0 * PI * F_P3;

  // exact step of a first-order section, 1 - exp(-w*STEP)
  localparam real K_PD = 1.0 - $exp(-W_PD * STEP);
  localparam real K_U  = 1.0 - $exp(-W_U * STEP);

  // v_p3'' = W_P3^2 (v_z - v_p3) - 2 ZETA_P3 W_P3 v_p3', both ends of the step averaged
  localparam real HALF   = STEP / 2.0;
  localparam real PAIR_A = 1.0 + HALF * 2.0 * ZETA_P3 * W_P3 + HALF * HALF * W_P3 * W_P3;
  localparam real PAIR_B = 1.0 - HALF * 2.0 * ZETA_P3 * W_P3 - HALF * HALF * W_P3 * W_P3;
  localparam real PAIR_C = HALF * W_P3 * W_P3;

  // STATES
  // OUT = A(s) (INP - INN + VOS), clamped to [VOUT_MIN, VOUT_MAX], with
  // A(s) = A0 (1 + s/wz) / ((1 + s/wpd) (1 + s/wu) (1 + 2 zeta s/wp3 + s^2/wp3^2))
  real v_pd;                         // dominant pole, the integrator that sets GBW
  real v_u;                          // local loop's crossing
  real v_z;                          // zero's output, kept for the next trapezoidal step
  real v_p3, dv_p3;                  // multiplier's pole pair, level and rate
  bit  running;

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // ONE STEP
  task automatic step();
    real error, range, rise, zero_out, rate;

    // Bias not started: the output rests at VSS and every state is cleared.
    if (VDD - VSS < VDD_START) begin
      running = 0;
      v_pd  = VSS;
      v_u   = VSS;
      v_z   = VSS;
      v_p3  = VSS;
      dv_p3 = 0.0;
      OUT <= VSS;
      return;
    end

    // Start at equilibrium with the present input. INN still holds the previous step's output,
    // so this step only sets the states and the loop runs from the next one.
    if (!running) begin
      running = 1;
      v_pd  = clamp(A0 / (1.0 + A0) * (INP + VOS), VOUT_MIN, VOUT_MAX);
      v_u   = v_pd;
      v_z   = v_pd;
      v_p3  = v_pd;
      dv_p3 = 0.0;
      OUT <= v_pd;
      return;
    end

    // Dominant pole, slew limit, clamp
    // INN is the output of the previous step, since the loop is closed through a real net.
    // The first stage's current saturates as the input pair's does, as a tanh of the error
    // over the range that gives the slew rate of its direction at GBW, so the rate of v_pd
    // approaches +SR_RISE or -SR_FALL. Only this state integrates, so it alone can wind up and
    // it alone is clamped. The later sections have unity DC gain and follow it back.
    error = INP - INN + VOS;
    range = (error >= 0.0 ? SR_RISE : SR_FALL) / (A0 * W_PD);
    rise  = K_PD * (A0 * range * $tanh(error / range) - v_pd);
    v_pd  = clamp(v_pd + rise, VOUT_MIN, VOUT_MAX);

    // Zero and local loop's pole
    // (1 + s/wz) / (1 + s/wu) = wu/wz + (1 - wu/wz) / (1 + s/wu)
    v_u      = v_u + K_U * (v_pd - v_u);
    zero_out = v_u + W_U / W_Z * (v_pd - v_u);

    // Pole pair
    rate  = (PAIR_B * dv_p3 + PAIR_C * (v_z + zero_out - 2.0 * v_p3)) / PAIR_A;
    v_p3  = v_p3 + STEP / 2.0 * (dv_p3 + rate);
    dv_p3 = rate;
    v_z   = zero_out;

    OUT <= clamp(v_p3, VOUT_MIN, VOUT_MAX);
  endtask

  initial begin
    // A set given through #() has passed no parameter file's checks, so the figures that
    // divide or set a time constant are checked here before the first step.
    if (!(A0_DB > 0.0 && F_PD > 0.0 && F_Z > 0.0 && F_U > 0.0 && F_P3 > 0.0 && ZETA_P3 > 0.0
          && SR_RISE > 0.0 && SR_FALL > 0.0 && VOUT_MAX > 0.0 && CLOAD > 0.0))
      $fatal(1, "flaramp %m: every figure but VOUT_MIN and VOS must be positive");
    if (!(VOUT_MAX > VOUT_MIN))
      $fatal(1, "flaramp %m: VOUT_MAX (%g) must lie above VOUT_MIN (%g)", VOUT_MAX, VOUT_MIN);
    $display("flaramp %m: CORNER %s, CLOAD %g, A0_DB %g, F_PD %g, F_Z %g, F_U %g, ", CORNER,
             CLOAD, A0_DB, F_PD, F_Z, F_U, "F_P3 %g, ZETA_P3 %g, SR_RISE %g, SR_FALL %g, ", F_P3,
             ZETA_P3, SR_RISE, SR_FALL, "VOUT_MIN %g, VOUT_MAX %g, VOS %g", VOUT_MIN, VOUT_MAX,
             VOS);

    running = 0;
    forever begin
      step();
      #STEP;
    end
  end

endmodule
