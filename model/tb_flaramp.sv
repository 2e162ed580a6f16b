// Testbench of the flaramp model: one input stimulus, recorded as an ngspice wrdata file.
module tb_flaramp;
  timeunit 1s;
  timeprecision 1ps;

  localparam real STEP = 1.0e-9;    // s, the model's own step; the record takes every step
  localparam real EDGE = 10.0e-9;   // s, the source's edges
  localparam real VLOW = 0.15;      // V, the ramp's bottom
  localparam real VHIGH = 0.5;      // V, the ramp's top
  localparam int  POINTS = 64;

  real vdd, vss, insrc, out;

  flaramp dut (.VDD(vdd), .VSS(vss), .INP(insrc), .INN(out), .OUT(out));

  // PARAMETER SET
  // The defparams of dut's figures, generated into the run folder by model/run_model.py from a
  // parameter file. The compile fails without it rather than run the model's defaults.
  `include "flaramp_params.svh"

  // SOURCE
  real pwl_time [POINTS];
  real pwl_level [POINTS];
  int  pwl_count = 0;

  task automatic corner_point(input real time_s, input real level);
    if (pwl_count >= POINTS) $fatal(1, "tb_flaramp: more than %0d source points", POINTS);
    if (pwl_count > 0 && time_s < pwl_time[pwl_count - 1])
      $fatal(1, "tb_flaramp: source points out of order at %g s", time_s);
    pwl_time[pwl_count] = time_s;
    pwl_level[pwl_count] = level;
    pwl_count++;
  endtask

  function automatic real source(input real time_s);
    if (time_s <= pwl_time[0]) return pwl_level[0];
    for (int k = 1; k < pwl_count; k++)
      if (time_s <= pwl_time[k])
        return pwl_level[k - 1] + (pwl_level[k] - pwl_level[k - 1])
               * (time_s - pwl_time[k - 1]) / (pwl_time[k] - pwl_time[k - 1]);
    return pwl_level[pwl_count - 1];
  endfunction

  // STIMULUS
  string stimulus, out_path;
  real   record_start, record_stop;
  real   vstart, vend, vdd_level, vdd_on;
  real   ramp_start;
  real   now;                       // s, the time of the present step
  int    fd, written;
  longint step_count, first_step, last_step;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus))
      $fatal(1, "tb_flaramp: no stimulus given (+stimulus=settle|ramp10|frame|ramp14|slew)");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "tb_flaramp: no output file given (+out=PATH)");
    if (!$value$plusargs("vdd=%f", vdd_level)) vdd_level = 1.2;
    if (!$value$plusargs("tvdd=%f", vdd_on)) vdd_on = 0.0;
    vstart = 0.175;
    vend = 0.475;
    if (stimulus == "settle") begin
      void'($value$plusargs("vstart=%f", vstart));
      void'($value$plusargs("vend=%f", vend));
    end else if ($test$plusargs("vstart=") || $test$plusargs("vend="))
      $fatal(1, "tb_flaramp: +vstart and +vend belong to the settle stimulus only");

    // Levels and times as in the transistor benches settle, ramp and slew
    if (stimulus == "settle") begin
      corner_point(0.0, vstart);
      corner_point(30.0e-6, vstart);
      corner_point(30.0e-6 + EDGE, vend);
      record_start = 25.0e-6;
      record_stop = 60.0e-6;
    end else if (stimulus == "ramp10") begin
      corner_point(0.0, VLOW);
      corner_point(30.0e-6, VLOW);
      corner_point(40.24e-6, VHIGH);
      record_start = 28.0e-6;
      record_stop = 44.0e-6;
    end else if (stimulus == "frame") begin
      // Eight 10-bit ramps, each followed by a reset edge and 5 us at the bottom
      corner_point(0.0, VLOW);
      ramp_start = 5.0e-6;
      for (int k = 0; k < 8; k++) begin
        corner_point(ramp_start, VLOW);
        corner_point(ramp_start + 10.24e-6, VHIGH);
        corner_point(ramp_start + 10.24e-6 + EDGE, VLOW);
        ramp_start = ramp_start + 10.24e-6 + EDGE + 5.0e-6;
      end
      record_start = 0.0;
      record_stop = ramp_start;
    end else if (stimulus == "ramp14") begin
      // 16384 codes of 10 ns each, then 5 us at the top
      corner_point(0.0, VLOW);
      corner_point(5.0e-6, VLOW);
      corner_point(5.0e-6 + 163.84e-6, VHIGH);
      record_start = 0.0;
      record_stop = 5.0e-6 + 163.84e-6 + 5.0e-6;
    end else if (stimulus == "slew") begin
      // Both ways between 0.15 and 0.5 V, then overdriven to the supply and to ground
      corner_point(0.0, VLOW);
      corner_point(30.0e-6, VLOW);
      corner_point(30.0e-6 + EDGE, VHIGH);
      corner_point(50.0e-6, VHIGH);
      corner_point(50.0e-6 + EDGE, VLOW);
      corner_point(70.0e-6, VLOW);
      corner_point(70.0e-6 + EDGE, vdd_level);
      corner_point(85.0e-6, vdd_level);
      corner_point(85.0e-6 + EDGE, 0.0);
      record_start = 25.0e-6;
      record_stop = 100.0e-6;
    end else
      $fatal(1, "tb_flaramp: unknown stimulus '%s' (settle, ramp10, frame, ramp14, slew)",
             stimulus);

    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "tb_flaramp: cannot write %s", out_path);
    $fdisplay(fd, "time v(insrc) v(out)");

    // RUN
    // Every drive is non-blocking and every record line is strobed, so the model reads the
    // values of the previous step and the record holds the values at the end of each step.
    first_step = longint'(record_start / STEP);  // a cast rounds to the nearest
    last_step = longint'(record_stop / STEP);
    written = 0;
    vss = 0.0;
    for (step_count = 0; step_count <= last_step; step_count++) begin
      now = step_count * STEP;
      insrc <= source(now);
      vdd <= (now >= vdd_on) ? vdd_level : 0.0;
      if (step_count >= first_step) begin
        $fstrobe(fd, "%.12e %.12e %.12e", now, insrc, out);
        written++;
      end
      #STEP;
    end
    $fclose(fd);
    $display("tb_flaramp: %s: %0d points from %.12e to %.12e s", stimulus, written,
             first_step * STEP, last_step * STEP);
    $finish;
  end

endmodule
