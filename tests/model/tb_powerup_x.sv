// Power-up of the LDO model from unknown and open inputs, for a four-state simulator

`timescale 1ns / 1ps

module tb_powerup_x;

  localparam int SAMPLES = 100000;
  localparam int SHOWN = 10;

  real vin = 0, vddl = 0, vref = 0, iload = 50e-6, vout;
  logic range_pin = 1'bx;

  orr_dual_range_ldo dut (
      .VIN(vin),
      .VDDL(vddl),
      .VREF(vref),
      .RANGE(range_pin),
      .ILOAD(iload),
      .VOUT(vout)
  );

  // checks

  int unknowns = 0, non_finite = 0;
  real settled_low = 1e9, settled_high = -1e9;

  function automatic bit bad(real x);
    return x != x || x > 1e30 || x < -1e30;
  endfunction

  task automatic flag_logic(string name, logic value);
    if (!$isunknown(value)) return;
    unknowns++;
    if (unknowns <= SHOWN) $display("MISS %s is %b at %.1f ns", name, value, $realtime);
  endtask

  task automatic flag_real(string name, real value);
    if (!bad(value)) return;
    non_finite++;
    if (non_finite <= SHOWN) $display("MISS %s is %g at %.1f ns", name, value, $realtime);
  endtask

  // stimulus

  function automatic real ramp(real t, real t0, real t1, real from, real to);
    if (t <= t0) return from;
    if (t >= t1) return to;
    return from + (to - from) * (t - t0) / (t1 - t0);
  endfunction

  task automatic apply(real t);
    vin = ramp(t, 0, 20000, 0, 3.3);
    vref = ramp(t, 0, 10000, 0, 1.2);
    vddl = ramp(t, 30000, 35000, 0, 1.8);
    if (t < 40000) range_pin = 1'bx;
    else if (t < 60000) range_pin = 1'bz;
    else range_pin = 1'b0;
  endtask

  // Sampling starts half a step after time zero, so the model has set its state and never shares a time
  // with the bench.
  initial begin
    #0.5;
    for (int k = 0; k < SAMPLES; k++) begin
      apply($realtime);
      flag_logic("ready", dut.ready);
      flag_logic("vddl_ok", dut.vddl_ok);
      flag_logic("range_request", dut.range_request);
      flag_logic("range_pending", dut.range_pending);
      flag_logic("range_sel", dut.range_sel);
      flag_real("VOUT", vout);
      flag_real("v1", dut.v1);
      flag_real("vc2", dut.vc2);
      flag_real("v2", dut.v2);
      flag_real("vout", dut.vout);
      flag_real("fb", dut.fb);
      flag_real("q_buffer", dut.q_buffer);
      flag_real("i_buffer", dut.i_buffer);
      if (k >= SAMPLES - 10000) begin
        if (vout < settled_low) settled_low = vout;
        if (vout > settled_high) settled_high = vout;
      end
      #1;
    end

    // The last 10 us must show regulation, so a model that never started cannot pass.
    $display("tb_powerup_x: %0d unknown and %0d non-finite samples, VOUT %.4f to %.4f V at the end", unknowns,
             non_finite, settled_low, settled_high);
    if (unknowns == 0 && non_finite == 0 && settled_low >= 1.8 * 0.98 && settled_high <= 1.8 * 1.02)
      $display("tb_powerup_x: PASS, %0d samples", SAMPLES);
    else $fatal(1, "tb_powerup_x: FAIL");
    $finish;
  end

endmodule
