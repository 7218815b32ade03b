// Drives the model through the same cases as the transistor decks of benches/model, for model/fit.py.
// The model first powers up and settles for SETTLE_US, and the case's time zero is placed after it.

`timescale 1ns / 1ps

module tb_compare;

  localparam real SETTLE_US = 100;
  localparam real SAMPLE_NS = 20;

  real vin, vddl, vref, iload, vout;
  logic range_pin;
  real vdd, vddl_level, start, t;
  string which, path;
  integer fd;

  orr_dual_range_ldo dut (
      .VIN(vin),
      .VDDL(vddl),
      .VREF(vref),
      .RANGE(range_pin),
      .ILOAD(iload),
      .VOUT(vout)
  );

  // piecewise-linear load between two levels, in seconds
  function automatic real ramp(real t, real t0, real t1, real from, real to);
    if (t <= t0) return from;
    if (t >= t1) return to;
    return from + (to - from) * (t - t0) / (t1 - t0);
  endfunction

  task automatic apply(real t);
    if (which == "load_step_lo" || which == "load_step_hi")
      iload = ramp(t, 20e-6, 30e-6, 50e-6, 2e-3) + ramp(t, 80e-6, 90e-6, 0, 50e-6 - 2e-3);
    else if (which == "range_light" || which == "range_full") range_pin = (t >= 10e-6 && t < 40e-6);
    else if (which == "powerup") vin = ramp(t, 0, 100e-6, 0, vdd);
    else $fatal(1, "unknown case %s", which);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", which)) $fatal(1, "no +case");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd");
    if (!$value$plusargs("vddl=%f", vddl_level)) $fatal(1, "no +vddl");

    vin = vdd;
    vddl = vddl_level;
    vref = 1.2;
    iload = 50e-6;
    range_pin = 1'b0;
    if (which == "load_step_hi") range_pin = 1'b1;
    if (which == "range_full") iload = 2e-3;
    start = which == "powerup" ? 0 : SETTLE_US * 1e3;
    apply(0);
    #(start);

    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "cannot write %s", path);
    t = 0;
    while (t <= stop_time()) begin
      apply(t);
      // ready is written as the VIN-level signal that the transistors give
      $fwrite(fd, "%.6e %.9e %.6e %.6e\n", t, vout, vin, dut.ready ? vin : 0.0);
      #(SAMPLE_NS);
      t = t + SAMPLE_NS * 1e-9;
    end
    $fclose(fd);
    $finish;
  end

  function automatic real stop_time();
    if (which == "load_step_lo" || which == "load_step_hi") return 140e-6;
    if (which == "range_light" || which == "range_full") return 70e-6;
    return 150e-6;
  endfunction

endmodule
