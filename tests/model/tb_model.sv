// Self-checking testbench of the LDO model, with its limits read from the fit file (+ldo_fit=PATH)

`timescale 1ns / 1ps

module tb_model;

  localparam real SAMPLE_NS = 1;
  localparam int NODE_VIN = 0, NODE_VDDL = 1, NODE_LOAD = 2;
  localparam real LIGHT = 50e-6, FULL = 2e-3;
  localparam real LOW = 1.8, HIGH = 2.8;
  localparam real NEVER = 1e9;  // an event that did not occur, which fails every check on it

  real vin, vddl, vref, iload, vout;
  logic range_pin;

  orr_dual_range_ldo dut (
      .VIN(vin),
      .VDDL(vddl),
      .VREF(vref),
      .RANGE(range_pin),
      .ILOAD(iload),
      .VOUT(vout)
  );

  // fitted limits, in V and ns
  real vin_on = NEVER, vin_off = NEVER, vddl_on = NEVER, vddl_off = NEVER;
  real deglitch_rise = NEVER, deglitch_fall = NEVER;

  int checks = 0, misses = 0;

  // window statistics, cleared by open_window
  real edge_ns, vout_at_edge, quiet_until, quiet_deviation;
  real band_low, band_high, last_outside;
  real vout_max, vout_min, held_vout_max;
  real sel_first_ns, ready_rise_vin, ready_fall_vin;
  real vddl_ok_rise_vddl, vddl_ok_rise_ns, vddl_ok_fall_vddl, vddl_ok_fall_ns;
  int sel_changes, ready_rises, ready_falls, vddl_ok_edges, held_ready_samples, request_samples;
  logic sel_seen, ready_seen, vddl_ok_seen;
  bit watch_hold = 0;

  // fit file

  task automatic read_limits();
    string path, word, name;
    int fd, n;
    real value;
    if (!$value$plusargs("ldo_fit=%s", path)) $fatal(1, "tb_model: no +ldo_fit=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_model: cannot open %s", path);

    // The scalars come before the tables, so reading stops at the first table.
    for (int k = 0; k < 10000; k++) begin
      n = $fscanf(fd, "%s", word);
      if (n != 1 || word == "table") break;
      if (word == "scalar") begin
        n = $fscanf(fd, "%s %e", name, value);
        if (n != 2) $fatal(1, "tb_model: bad scalar line in %s", path);
        if (name == "vin_on") vin_on = value;
        else if (name == "vin_off") vin_off = value;
        else if (name == "vddl_on") vddl_on = value;
        else if (name == "vddl_off") vddl_off = value;
        else if (name == "deglitch_rise") deglitch_rise = 1e9 * value;
        else if (name == "deglitch_fall") deglitch_fall = 1e9 * value;
      end
    end
    $fclose(fd);

    if (vin_on == NEVER || vin_off == NEVER || vddl_on == NEVER || vddl_off == NEVER ||
        deglitch_rise == NEVER || deglitch_fall == NEVER)
      $fatal(1, "tb_model: %s lacks a threshold or a deglitch time", path);
    $display("tb_model: %s: vin_on %.4f V, vin_off %.4f V, vddl_on %.4f V, vddl_off %.4f V", path, vin_on,
             vin_off, vddl_on, vddl_off);
    $display("tb_model: deglitch_rise %.1f ns, deglitch_fall %.1f ns", deglitch_rise, deglitch_fall);
  endtask

  // checks

  task automatic report(bit ok, string what, string value, string limit);
    checks++;
    if (!ok) misses++;
    $display("%s %s: %s, limit %s", ok ? "ok  " : "MISS", what, value, limit);
  endtask

  task automatic check_within(string what, real value, real low, real high, string unit);
    report(value >= low && value <= high, what, $sformatf("%.5g %s", value, unit),
           $sformatf("%.5g to %.5g %s", low, high, unit));
  endtask

  task automatic check_below(string what, real value, real high, string unit);
    report(value <= high, what, $sformatf("%.5g %s", value, unit), $sformatf("at most %.5g %s", high, unit));
  endtask

  task automatic check_above(string what, real value, real low, string unit);
    report(value >= low, what, $sformatf("%.5g %s", value, unit), $sformatf("at least %.5g %s", low, unit));
  endtask

  task automatic check_count(string what, int value, int expected);
    report(value == expected, what, $sformatf("%0d", value), $sformatf("exactly %0d", expected));
  endtask

  // sampling

  task automatic open_window(real target, real tolerance, real quiet_ns);
    edge_ns = $realtime;
    vout_at_edge = vout;
    quiet_until = edge_ns + quiet_ns;
    quiet_deviation = 0;
    band_low = target * (1 - tolerance);
    band_high = target * (1 + tolerance);
    last_outside = edge_ns;
    vout_max = vout;
    vout_min = vout;
    held_vout_max = 0;
    held_ready_samples = 0;
    request_samples = 0;
    sel_first_ns = NEVER;
    sel_changes = 0;
    sel_seen = dut.range_sel;
    ready_rises = 0;
    ready_falls = 0;
    ready_seen = dut.ready;
    ready_rise_vin = NEVER;
    ready_fall_vin = NEVER;
    vddl_ok_seen = dut.vddl_ok;
    vddl_ok_edges = 0;
    vddl_ok_rise_vddl = NEVER;
    vddl_ok_rise_ns = NEVER;
    vddl_ok_fall_vddl = NEVER;
    vddl_ok_fall_ns = NEVER;
  endtask

  function automatic real interval(real from, real to);
    return from == NEVER || to == NEVER ? NEVER : to - from;
  endfunction

  function automatic real since_edge(real at);
    return interval(edge_ns, at);
  endfunction

  task automatic sample();
    real now = $realtime, deviation = vout - vout_at_edge;
    if (vout > vout_max) vout_max = vout;
    if (vout < vout_min) vout_min = vout;
    if (vout < band_low || vout > band_high) last_outside = now;
    if (now < quiet_until && (deviation > quiet_deviation || -deviation > quiet_deviation))
      quiet_deviation = deviation < 0 ? -deviation : deviation;

    if (watch_hold && vin < vin_on) begin
      if (vout > held_vout_max) held_vout_max = vout;
      if (dut.ready !== 1'b0) held_ready_samples++;
    end

    if (dut.range_request !== 1'b0) request_samples++;

    if (dut.range_sel !== sel_seen) begin
      if (sel_changes == 0) sel_first_ns = now;
      sel_changes++;
      sel_seen = dut.range_sel;
    end

    if (dut.ready !== ready_seen) begin
      if (dut.ready === 1'b1) begin
        if (ready_rises == 0) ready_rise_vin = vin;
        ready_rises++;
      end else begin
        if (ready_falls == 0) ready_fall_vin = vin;
        ready_falls++;
      end
      ready_seen = dut.ready;
    end

    if (dut.vddl_ok !== vddl_ok_seen) begin
      if (dut.vddl_ok === 1'b1 && vddl_ok_rise_ns == NEVER) begin
        vddl_ok_rise_vddl = vddl;
        vddl_ok_rise_ns = now;
      end else if (dut.vddl_ok !== 1'b1 && vddl_ok_fall_ns == NEVER) begin
        vddl_ok_fall_vddl = vddl;
        vddl_ok_fall_ns = now;
      end
      vddl_ok_edges++;
      vddl_ok_seen = dut.vddl_ok;
    end
  endtask

  task automatic wait_ns(real span);
    int steps = $rtoi(span / SAMPLE_NS + 0.5);
    for (int k = 0; k < steps; k++) begin
      #(SAMPLE_NS);
      sample();
    end
  endtask

  // linear ramp of one input
  task automatic ramp(int node, real to, real span);
    int steps = $rtoi(span / SAMPLE_NS + 0.5);
    real from = node == NODE_VIN ? vin : (node == NODE_VDDL ? vddl : iload);
    if (steps < 1) steps = 1;
    for (int k = 1; k <= steps; k++) begin
      #(SAMPLE_NS);
      if (node == NODE_VIN) vin = from + (to - from) * k / steps;
      else if (node == NODE_VDDL) vddl = from + (to - from) * k / steps;
      else iload = from + (to - from) * k / steps;
      sample();
    end
  endtask

  // both ends of VOUT over a quiet stretch
  task automatic check_regulated(string what, real target, real tolerance, real span);
    open_window(target, tolerance, 0);
    wait_ns(span);
    check_within({what, ", VOUT low"}, vout_min, band_low, band_high, "V");
    check_within({what, ", VOUT high"}, vout_max, band_low, band_high, "V");
  endtask

  // The heavy sink empties the 400 pF within a few us, so the next power-up starts near 0 V.
  task automatic power_down();
    ramp(NODE_LOAD, FULL, 1000);
    ramp(NODE_VIN, 0, 2000);
    wait_ns(5000);
  endtask

  // VIN in 10 us at light load, leaving the window open on the whole power-up
  task automatic power_up(logic range_level, real level, real target);
    open_window(target, 0.02, 0);
    range_pin = range_level;
    ramp(NODE_LOAD, LIGHT, 1000);
    wait_ns(deglitch_rise + 1000);
    ramp(NODE_VIN, level, 10000);
    wait_ns(25000);
  endtask

  function automatic string condition(real target);
    return $sformatf("%.1f V range, VIN %.1f V, %.2f mA", target, vin, 1e3 * iload);
  endfunction

  // VIN ramps through the hold

  task automatic test_vin_ramps();
    $display("tb_model: VIN ramps, RANGE 0, 0.05 mA");
    vddl = 1.8;
    range_pin = 1'b0;
    iload = LIGHT;

    // early release or a swapped vin_on and vin_off
    open_window(LOW, 0.02, 0);
    watch_hold = 1;
    ramp(NODE_VIN, 3.3, 200000);
    watch_hold = 0;
    check_count("VIN rising, samples with ready while VIN is below vin_on", held_ready_samples, 0);
    check_below("VIN rising, VOUT while VIN is below vin_on", held_vout_max, 0.1, "V");
    check_within("VIN rising, VIN where ready asserts", ready_rise_vin, vin_on, vin_on + 0.02, "V");
    check_count("VIN rising, ready edges", ready_rises + ready_falls, 1);
    wait_ns(25000);
    check_regulated("VIN at 3.3 V after power-up", LOW, 0.02, 5000);

    // hysteresis, ready holds down to vin_off
    open_window(LOW, 0.02, 0);
    ramp(NODE_VIN, 2.5, 30000);
    check_within("VIN falling, VIN where ready drops", ready_fall_vin, vin_off - 0.02, vin_off, "V");
    check_count("VIN falling, ready edges", ready_rises + ready_falls, 1);
    wait_ns(10000);

    // back up through vin_on
    open_window(LOW, 0.02, 0);
    watch_hold = 1;
    ramp(NODE_VIN, 3.3, 30000);
    watch_hold = 0;
    check_count("VIN rising again, samples with ready while VIN is below vin_on", held_ready_samples, 0);
    check_within("VIN rising again, VIN where ready asserts", ready_rise_vin, vin_on, vin_on + 0.02, "V");
    check_count("VIN rising again, ready edges", ready_rises + ready_falls, 1);
    wait_ns(25000);
    check_regulated("VIN back at 3.3 V", LOW, 0.02, 5000);
  endtask

  // regulation after power-up, which catches a wrong or swapped divider ratio

  task automatic test_regulation();
    for (int high = 0; high < 2; high++) begin
      real target = high != 0 ? HIGH : LOW;
      $display("tb_model: regulation, %.1f V range", target);
      power_down();
      power_up(high != 0, 3.1, target);
      check_below({condition(target), ", VOUT peak during power-up"}, vout_max, band_high, "V");
      check_regulated(condition(target), target, 0.02, 2000);

      ramp(NODE_LOAD, FULL, 1000);
      wait_ns(10000);
      check_regulated(condition(target), target, 0.02, 2000);

      ramp(NODE_VIN, 3.6, 5000);
      wait_ns(10000);
      check_regulated(condition(target), target, 0.02, 2000);

      ramp(NODE_LOAD, LIGHT, 1000);
      wait_ns(10000);
      check_regulated(condition(target), target, 0.02, 2000);
    end
  endtask

  // range changes

  // The quiet and delay checks catch a bypassed deglitch, the others a slow or overshooting loop.
  task automatic range_change(logic level);
    real target = level ? HIGH : LOW, delay = level ? deglitch_rise : deglitch_fall;
    string what = $sformatf("%.1f to %.1f V at %.2f mA", level ? LOW : HIGH, target, 1e3 * iload);
    open_window(target, 0.01, delay);
    range_pin = level;
    wait_ns(25000);
    check_below({what, ", VOUT movement within the deglitch time"}, 1e3 * quiet_deviation, 5, "mV");
    check_within({what, ", range_sel delay"}, since_edge(sel_first_ns), delay, delay + 100, "ns");
    check_count({what, ", range_sel edges"}, sel_changes, 1);
    check_below({what, ", settling to 1%"}, 1e-3 * since_edge(last_outside), 20, "us");
    check_below({what, ", VOUT peak"}, vout_max, 3.0, "V");
    if (!level) check_above({what, ", VOUT dip"}, vout_min, 1.62, "V");
  endtask

  task automatic test_range_changes();
    $display("tb_model: range changes, VIN 3.3 V");
    range_pin = 1'b0;
    ramp(NODE_VIN, 3.3, 2000);
    wait_ns(20000);
    for (int heavy = 0; heavy < 2; heavy++) begin
      ramp(NODE_LOAD, heavy != 0 ? FULL : LIGHT, 1000);
      wait_ns(5000);
      range_change(1'b1);
      range_change(1'b0);
    end
  endtask

  // RANGE pulses

  // Pulses shorter than the deglitch time must leave range_sel alone. One a little longer must get
  // through, so that a deglitch that swallows everything cannot pass.
  task automatic pulse(logic level, real width, bit passes);
    logic rest = !level;
    real target = rest ? HIGH : LOW, delay = level ? deglitch_rise : deglitch_fall;
    string what = $sformatf("RANGE pulse to %0d of %.0f ns", level, width);
    open_window(target, 0.02, 0);
    range_pin = level;
    wait_ns(width);
    range_pin = rest;
    if (passes) begin
      wait_ns((level ? deglitch_fall : deglitch_rise) + 20000);
      check_within({what, ", range_sel delay"}, since_edge(sel_first_ns), delay, delay + 100, "ns");
      check_count({what, ", range_sel edges"}, sel_changes, 2);
      check_below({what, ", VOUT peak"}, vout_max, 3.0, "V");
      check_above({what, ", VOUT dip"}, vout_min, 1.62, "V");
    end else begin
      wait_ns(5000);
      check_count({what, ", range_sel edges"}, sel_changes, 0);
      check_within({what, ", VOUT low"}, vout_min, band_low, band_high, "V");
      check_within({what, ", VOUT high"}, vout_max, band_low, band_high, "V");
    end
  endtask

  task automatic test_pulses();
    $display("tb_model: RANGE pulses, VIN 3.3 V, 0.05 mA");
    range_pin = 1'b0;
    ramp(NODE_LOAD, LIGHT, 1000);
    wait_ns(10000);
    pulse(1'b1, deglitch_rise / 2, 0);
    pulse(1'b1, 50, 0);
    pulse(1'b1, deglitch_rise + 250, 1);

    range_pin = 1'b1;
    wait_ns(20000);
    pulse(1'b0, deglitch_fall / 2, 0);
    pulse(1'b0, 50, 0);
    pulse(1'b0, deglitch_fall + 250, 1);
  endtask

  // open and unknown RANGE

  // A two-state simulator turns x and z into 0, so only a four-state run tests the pull-down here.
  task automatic test_open_range();
    $display("tb_model: RANGE open and unknown");
    open_window(LOW, 0.02, 0);
    range_pin = 1'bz;
    wait_ns(25000);
    check_count("RANGE open from 2.8 V, samples with range_request", request_samples, 0);
    check_within("RANGE open from 2.8 V, range_sel delay", since_edge(sel_first_ns), deglitch_fall,
                 deglitch_fall + 100, "ns");
    check_below("RANGE open from 2.8 V, settling to 2%", 1e-3 * since_edge(last_outside), 20, "us");

    open_window(LOW, 0.02, 0);
    range_pin = 1'bx;
    wait_ns(5000);
    check_count("RANGE unknown at 1.8 V, samples with range_request", request_samples, 0);
    check_count("RANGE unknown at 1.8 V, range_sel edges", sel_changes, 0);
    check_within("RANGE unknown at 1.8 V, VOUT low", vout_min, band_low, band_high, "V");
    check_within("RANGE unknown at 1.8 V, VOUT high", vout_max, band_low, band_high, "V");
    range_pin = 1'b0;
  endtask

  // VDDL detector

  task automatic test_vddl();
    $display("tb_model: VDDL absent, RANGE 1");
    power_down();
    ramp(NODE_VDDL, 0, 1000);

    // RANGE must read 0 without VDDL, from power-up on
    power_up(1'b1, 3.3, LOW);
    check_count("VDDL at 0 V, range_sel edges", sel_changes, 0);
    check_below("VDDL at 0 V, VOUT peak during power-up", vout_max, band_high, "V");
    check_regulated("VDDL at 0 V, RANGE 1", LOW, 0.02, 2000);

    // a swapped vddl_on and vddl_off, and the deglitch after VDDL arrives
    open_window(HIGH, 0.02, 0);
    ramp(NODE_VDDL, 1.8, 9000);
    wait_ns(25000);
    check_within("VDDL rising, VDDL where vddl_ok asserts", vddl_ok_rise_vddl, vddl_on, vddl_on + 0.02, "V");
    check_count("VDDL rising, vddl_ok edges", vddl_ok_edges, 1);
    check_within("VDDL rising, range_sel delay after vddl_ok", interval(vddl_ok_rise_ns, sel_first_ns),
                 deglitch_rise, deglitch_rise + 100, "ns");
    check_regulated("VDDL at 1.8 V, RANGE 1", HIGH, 0.02, 2000);

    // The detector clears the range at once, without the deglitch wait.
    open_window(LOW, 0.02, 0);
    ramp(NODE_VDDL, 0, 9000);
    wait_ns(20000);
    check_within("VDDL falling, VDDL where vddl_ok drops", vddl_ok_fall_vddl, vddl_off - 0.02, vddl_off, "V");
    check_count("VDDL falling, vddl_ok edges", vddl_ok_edges, 1);
    check_within("VDDL falling, range_sel delay after vddl_ok", interval(vddl_ok_fall_ns, sel_first_ns), 0, 10,
                 "ns");
    check_below("VDDL falling, settling to 2% after vddl_ok", 1e-3 * interval(vddl_ok_fall_ns, last_outside), 20,
                "us");
    check_below("VDDL falling, VOUT peak", vout_max, 3.0, "V");
    check_above("VDDL falling, VOUT dip", vout_min, 1.62, "V");
    check_regulated("VDDL at 0 V after the drop, RANGE 1", LOW, 0.02, 2000);
  endtask

  initial begin
    vin = 0;
    vddl = 0;
    vref = 1.2;
    iload = LIGHT;
    range_pin = 1'b0;
    read_limits();

    // The bench acts half a step after the model, so they never share a time.
    #(SAMPLE_NS / 2);

    test_vin_ramps();
    test_regulation();
    test_range_changes();
    test_pulses();
    test_open_range();
    test_vddl();

    if (misses == 0) $display("tb_model: PASS, %0d checks", checks);
    else $fatal(1, "tb_model: FAIL, %0d of %0d checks missed", misses, checks);
    $finish;
  end

endmodule
