// Timed real-number model of the flaramp unity-gain ramp buffer.
module flaramp (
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

  // PARAMETERS
  string path;
  string corner;
  real   cload;                      // F, the load the set was extracted at
  real   a0_db, f_pd, f_z, f_u, f_p3;
  real   zeta_p3;
  real   sr_rise, sr_fall;           // V/s
  real   vout_min, vout_max, vos;    // V

  // DERIVED
  real a0, w_pd, w_z, w_u, w_p3;
  real k_pd, k_u;                    // exact step factors, 1 - exp(-w*STEP)
  real pair_a, pair_b, pair_c;       // trapezoidal step of the pair

  // STATES
  // OUT = A(s) (INP - INN + vos), clamped to [vout_min, vout_max], with
  // A(s) = A0 (1 + s/wz) / ((1 + s/wpd) (1 + s/wu) (1 + 2 zeta s/wp3 + s^2/wp3^2))
  real v_pd;                         // dominant pole, the integrator that sets GBW
  real v_u;                          // local loop's crossing
  real v_z;                          // zero's output, kept for the next trapezoidal step
  real v_p3, dv_p3;                  // multiplier's pole pair, level and rate
  bit  running;

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // PARAMETER FILE
  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_space(input byte c);
    return c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13;  // Icarus reads "\r" as "r"
  endfunction

  // A plain decimal number with an optional exponent, nothing before or after it.
  function automatic bit is_number(input string text);
    int i, digits;
    i = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    digits = 0;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_word(input string text);
    byte c;
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++) begin
      c = text[i];
      if (!(is_digit(c) || (c >= "a" && c <= "z") || (c >= "A" && c <= "Z") || c == "_"))
        return 0;
    end
    return 1;
  endfunction

  // The index-th whitespace-separated word of a line, or "" past the last one.
  function automatic string word(input string line, input int index);
    int i, start, count;
    i = 0;
    count = 0;
    while (i < line.len()) begin
      while (i < line.len() && is_space(line[i])) i++;
      if (i >= line.len()) break;
      start = i;
      while (i < line.len() && !is_space(line[i])) i++;
      if (count == index) return line.substr(start, i - 1);
      count++;
    end
    return "";
  endfunction

  localparam int KEYS = 13;

  function automatic string key_name(input int index);
    case (index)
      0:  return "corner";
      1:  return "cload_f";
      2:  return "a0_db";
      3:  return "fpd_hz";
      4:  return "fz_hz";
      5:  return "fu_hz";
      6:  return "fp3_hz";
      7:  return "zeta_p3";
      8:  return "sr_rise_v_per_s";
      9:  return "sr_fall_v_per_s";
      10: return "vout_min_v";
      11: return "vout_max_v";
      12: return "vos_v";
      default: return "";
    endcase
  endfunction

  task automatic read_parameters();
    int    fd, number, index;
    string line, name, text;
    real   value [KEYS];
    int    seen [KEYS];

    if (!$value$plusargs("flaramp_params=%s", path))
      $fatal(1, "flaramp: no parameter file given (+flaramp_params=PATH)");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "flaramp: %s: cannot open the parameter file", path);
    for (int k = 0; k < KEYS; k++) seen[k] = 0;

    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      name = word(line, 0);
      if (name == "" || name[0] == "#") continue;
      text = word(line, 1);
      if (text == "") $fatal(1, "flaramp: %s:%0d: '%s' has no value", path, number, name);
      if (word(line, 2) != "")
        $fatal(1, "flaramp: %s:%0d: more than a name and a value", path, number);
      index = -1;
      for (int k = 0; k < KEYS; k++)
        if (key_name(k) == name) index = k;
      if (index < 0) $fatal(1, "flaramp: %s:%0d: unknown name '%s'", path, number, name);
      if (seen[index] != 0)
        $fatal(1, "flaramp: %s:%0d: '%s' given again (first on line %0d)", path, number, name,
               seen[index]);
      seen[index] = number;
      if (index == 0) begin
        if (!is_word(text))
          $fatal(1, "flaramp: %s:%0d: corner '%s' is not a word", path, number, text);
        corner = text;
      end else begin
        if (!is_number(text))
          $fatal(1, "flaramp: %s:%0d: %s: not a number: '%s'", path, number, name, text);
        value[index] = text.atoreal();
        // Every value but the offset and the lower clamp must be positive.
        if (index != 10 && index != 12 && !(value[index] > 0.0))
          $fatal(1, "flaramp: %s:%0d: %s must be positive, got %s", path, number, name, text);
      end
    end
    $fclose(fd);
    for (int k = 0; k < KEYS; k++)
      if (seen[k] == 0) $fatal(1, "flaramp: %s: '%s' is missing", path, key_name(k));

    cload    = value[1];
    a0_db    = value[2];
    f_pd     = value[3];
    f_z      = value[4];
    f_u      = value[5];
    f_p3     = value[6];
    zeta_p3  = value[7];
    sr_rise  = value[8];
    sr_fall  = value[9];
    vout_min = value[10];
    vout_max = value[11];
    vos      = value[12];
    if (!(vout_max > vout_min))
      $fatal(1, "flaramp: %s: vout_max_v (%g) must lie above vout_min_v (%g)", path, vout_max,
             vout_min);
    $display("flaramp: parameters from %s: corner %s, cload_f %g, a0_db %g, ", path, corner,
             cload, a0_db, "fpd_hz %g, fz_hz %g, fu_hz %g, fp3_hz %g, zeta_p3 %g, ", f_pd, f_z,
             f_u, f_p3, zeta_p3, "sr_rise_v_per_s %g, sr_fall_v_per_s %g, ", sr_rise, sr_fall,
             "vout_min_v %g, vout_max_v %g, vos_v %g", vout_min, vout_max, vos);
  endtask

  // COEFFICIENTS
  task automatic derive();
    real half;
    a0   = 10.0 ** (a0_db / 20.0);
    w_pd = 2.0 * PI * f_pd;
    w_z  = 2.0 * PI * f_z;
    w_u  = 2.0 * PI * f_u;
    w_p3 = 2.0 * PI * f_p3;
    k_pd = 1.0 - $exp(-w_pd * STEP);
    k_u  = 1.0 - $exp(-w_u * STEP);

    // v_p3'' = w_p3^2 (v_z - v_p3) - 2 zeta w_p3 v_p3', both ends of the step averaged
    half   = STEP / 2.0;
    pair_a = 1.0 + half * 2.0 * zeta_p3 * w_p3 + half * half * w_p3 * w_p3;
    pair_b = 1.0 - half * 2.0 * zeta_p3 * w_p3 - half * half * w_p3 * w_p3;
    pair_c = half * w_p3 * w_p3;
  endtask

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
      v_pd  = clamp(a0 / (1.0 + a0) * (INP + vos), vout_min, vout_max);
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
    // approaches +sr_rise or -sr_fall. Only this state integrates, so it alone can wind up and
    // it alone is clamped. The later sections have unity DC gain and follow it back.
    error = INP - INN + vos;
    range = (error >= 0.0 ? sr_rise : sr_fall) / (a0 * w_pd);
    rise  = k_pd * (a0 * range * $tanh(error / range) - v_pd);
    v_pd  = clamp(v_pd + rise, vout_min, vout_max);

    // Zero and local loop's pole
    // (1 + s/wz) / (1 + s/wu) = wu/wz + (1 - wu/wz) / (1 + s/wu)
    v_u      = v_u + k_u * (v_pd - v_u);
    zero_out = v_u + w_u / w_z * (v_pd - v_u);

    // Pole pair
    rate  = (pair_b * dv_p3 + pair_c * (v_z + zero_out - 2.0 * v_p3)) / pair_a;
    v_p3  = v_p3 + STEP / 2.0 * (dv_p3 + rate);
    dv_p3 = rate;
    v_z   = zero_out;

    OUT <= clamp(v_p3, vout_min, vout_max);
  endtask

  initial begin
    read_parameters();
    derive();
    running = 0;
    forever begin
      step();
      #STEP;
    end
  end

endmodule
