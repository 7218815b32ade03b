// Timed real-number model of the dual-range LDO for top-level simulation of the sensor chip. Three
// node equations (v1, v2 and VOUT) carry the loop with its reverse nested Miller capacitors, and the
// device currents come from tables that model/fit.py takes from ngspice runs of the blocks at one
// corner. The VIN-ready hold, the VDDL detector, RANGE's pull-down and the deglitch are event logic.
// Every real state advances by forward Euler on one fixed time step, the parameter STEP_NS.

`timescale 1ns / 1ps

module orr_dual_range_ldo #(
    parameter string FIT = "ldo_fit.txt",
    parameter real STEP_NS = 1.0          // the time step of the model; +ldo_step_ns= overrides it
) (
    input  real  VIN,
    input  real  VDDL,
    input  real  VREF,
    input  logic RANGE,
    input  real  ILOAD,
    output real  VOUT
);

  real step_ns = STEP_NS, dt;

  // The load is a current sink, which lets go as VOUT nears 0 V, like a transistor sink does.
  localparam real LOAD_KNEE = 0.1;

  // The pass table holds ln(I + PASS_FLOOR), so that its weak-inversion part interpolates well.
  localparam real PASS_FLOOR = 1e-9;

  // fb - VREF at which the first stage has steered its whole tail
  localparam real TAIL_PROBE = 0.6;

  localparam int MAX_STORE = 200000;
  localparam int TABLES = 5;
  localparam int AMP = 0, SINK = 1, SINK_HEADROOM = 2, GAIN = 3, PASS = 4;

  // fitted terms, each left at UNSET until the fit file sets it
  localparam real UNSET = -1e30;
  real g1 = UNSET, v1_fit = UNSET;     // first stage output conductance and the v1 of its table
  real cl = UNSET;                     // everything on VOUT: 400 pF, Cm1, the pass drain, wiring
  real c1 [2] = '{UNSET, UNSET};       // v1 to ground, per range
  real c2 [2] = '{UNSET, UNSET};       // second stage output with the pass gate, per range
  real rz [2] = '{UNSET, UNSET};       // series resistor of Cm2, with the parked part's load on z, per range
  real cm1 [2] = '{UNSET, UNSET};      // outer Miller capacitor as the mirror returns it to v1, per range
  real tau_buffer [2] = '{UNSET, UNSET};  // pole of the current buffer, Cm1 over its input conductance
  real buffer_rise = UNSET;            // most the buffer passes while VOUT rises, its bias current
  real mirror_rest = UNSET;            // mirror current at balance at the fitting point, the most it
                                       // can give up while VOUT falls
  real buffer_store = UNSET;           // most charge the buffer's input holds back while VOUT falls
  real vsg2_fit = UNSET;               // pass gate drive of the fitting point
  real cm2 [2] = '{UNSET, UNSET};      // inner Miller capacitor, per range
  real beta [2] = '{UNSET, UNSET};     // divider ratio fb / VOUT, per range
  real g_divider [2] = '{UNSET, UNSET};  // divider conductance seen from VOUT
  real tau_fb [2] = '{UNSET, UNSET};   // fb pole of the divider against the amplifier input
  real vin_on = UNSET, vin_off = UNSET;    // VIN-ready hold thresholds
  real vddl_on = UNSET, vddl_off = UNSET;  // VDDL detector thresholds
  real deglitch_rise = UNSET, deglitch_fall = UNSET;  // RANGE to range_h delays, s

  // tables on uniform grids: sizes, first points, steps and where their values start in the store
  real store [MAX_STORE];
  int  table_nx [TABLES], table_ny [TABLES], table_at [TABLES];
  real table_x0 [TABLES], table_dx [TABLES], table_y0 [TABLES], table_dy [TABLES];

  // state
  real v1, vc2, v2, vout, fb, i_buffer, q_buffer;
  logic ready, vddl_ok, range_request, range_pending, range_sel;
  realtime pending_since;

  // derived currents, kept for probing
  real i_amp, i_sink, i_z, i_gain, i_pass, i_load, i_divider;

  // table lookup

  function automatic real clip(real x, real lo, real hi);
    return x < lo ? lo : (x > hi ? hi : x);
  endfunction

  // Linear in each axis, held at the ends; ny = 1 is a one-axis table.
  function automatic real lookup(int id, real x, real y);
    int nx = table_nx[id], ny = table_ny[id], at = table_at[id];
    int i, j;
    real u, w, left, right;
    u = clip((x - table_x0[id]) / table_dx[id], 0, nx - 1);
    i = u >= nx - 1 ? nx - 2 : int'($floor(u));
    u -= i;
    if (ny == 1) return (1 - u) * store[at+i] + u * store[at+i+1];
    w = clip((y - table_y0[id]) / table_dy[id], 0, ny - 1);
    j = w >= ny - 1 ? ny - 2 : int'($floor(w));
    w -= j;
    left  = (1 - w) * store[at+i*ny+j] + w * store[at+i*ny+j+1];
    right = (1 - w) * store[at+(i+1)*ny+j] + w * store[at+(i+1)*ny+j+1];
    return (1 - u) * left + u * right;
  endfunction

  // fit file

  function automatic void fail(string what);
    $display("orr_dual_range_ldo: %s", what);
    $fatal(1, "orr_dual_range_ldo: bad fit file %s", FIT);
  endfunction

  task automatic read_fit();
    int fd, n, nx, ny, id, used;
    string kind, name, path, corner;
    real x, x0, dx, y0, dy;
    path = FIT;
    void'($value$plusargs("ldo_fit=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open ", path});
    used = 0;
    for (int k = 0; k < TABLES; k++) table_nx[k] = 0;
    forever begin
      n = $fscanf(fd, "%s", kind);
      if (n != 1) break;
      n = $fscanf(fd, "%s", name);
      if (n != 1) fail("truncated entry");
      if (kind == "corner") corner = name;
      else if (kind == "scalar") begin
        n = $fscanf(fd, "%e", x);
        if (n != 1) fail({"no value for ", name});
        set_scalar(name, x);
      end else if (kind == "table") begin
        n = $fscanf(fd, "%d %d %e %e %e %e", nx, ny, x0, dx, y0, dy);
        if (n != 6 || nx < 2 || ny < 1 || dx <= 0 || (ny > 1 && dy <= 0))
          fail({"bad grid for ", name});
        id = table_id(name);
        if (used + nx * ny > MAX_STORE) fail("tables too large");
        table_nx[id] = nx;
        table_ny[id] = ny;
        table_at[id] = used;
        table_x0[id] = x0;
        table_dx[id] = dx;
        table_y0[id] = y0;
        table_dy[id] = dy;
        for (int k = 0; k < nx * ny; k++) begin
          n = $fscanf(fd, "%e", x);
          if (n != 1) fail({"short table ", name});
          store[used+k] = x;
        end
        used += nx * ny;
      end else fail({"unknown entry ", kind});
    end
    $fclose(fd);
    $display("orr_dual_range_ldo: %s, fitted at corner %s", path, corner);
    if (!scalars_set()) fail("scalars missing");
    for (int k = 0; k < TABLES; k++) if (table_nx[k] == 0) fail("table missing");
  endtask

  function automatic int table_id(string name);
    if (name == "amp") return AMP;
    if (name == "sink") return SINK;
    if (name == "sink_headroom") return SINK_HEADROOM;
    if (name == "gain") return GAIN;
    if (name == "pass") return PASS;
    fail({"unknown table ", name});
    return 0;
  endfunction

  function automatic void set_scalar(string name, real x);
    if (name == "g1") g1 = x;
    else if (name == "v1_fit") v1_fit = x;
    else if (name == "cl") cl = x;
    else if (name == "c1_lo") c1[0] = x;
    else if (name == "c1_hi") c1[1] = x;
    else if (name == "c2_lo") c2[0] = x;
    else if (name == "c2_hi") c2[1] = x;
    else if (name == "rz_lo") rz[0] = x;
    else if (name == "rz_hi") rz[1] = x;
    else if (name == "cm1_lo") cm1[0] = x;
    else if (name == "cm1_hi") cm1[1] = x;
    else if (name == "tau_buffer_lo") tau_buffer[0] = x;
    else if (name == "tau_buffer_hi") tau_buffer[1] = x;
    else if (name == "buffer_rise") buffer_rise = x;
    else if (name == "mirror_rest") mirror_rest = x;
    else if (name == "buffer_store") buffer_store = x;
    else if (name == "vsg2_fit") vsg2_fit = x;
    else if (name == "cm2_lo") cm2[0] = x;
    else if (name == "cm2_hi") cm2[1] = x;
    else if (name == "beta_lo") beta[0] = x;
    else if (name == "beta_hi") beta[1] = x;
    else if (name == "g_divider_lo") g_divider[0] = x;
    else if (name == "g_divider_hi") g_divider[1] = x;
    else if (name == "tau_fb_lo") tau_fb[0] = x;
    else if (name == "tau_fb_hi") tau_fb[1] = x;
    else if (name == "vin_on") vin_on = x;
    else if (name == "vin_off") vin_off = x;
    else if (name == "vddl_on") vddl_on = x;
    else if (name == "vddl_off") vddl_off = x;
    else if (name == "deglitch_rise") deglitch_rise = x;
    else if (name == "deglitch_fall") deglitch_fall = x;
    else fail({"unknown scalar ", name});
  endfunction

  function automatic bit scalars_set();
    real all [31] = '{g1, v1_fit, cl, c1[0], c1[1], c2[0], c2[1], rz[0], rz[1], cm1[0], cm1[1], tau_buffer[0],
                      tau_buffer[1], buffer_rise, mirror_rest, buffer_store, vsg2_fit, cm2[0], cm2[1], beta[0],
                      beta[1], g_divider[0], g_divider[1], tau_fb[0], tau_fb[1], vin_on, vin_off, vddl_on,
                      vddl_off, deglitch_rise, deglitch_fall};
    foreach (all[k]) if (all[k] == UNSET) return 0;
    return 1;
  endfunction

  // logic: hold, VDDL detector, RANGE pull-down and deglitch

  task automatic update_logic();
    if (!ready && VIN > vin_on) ready = 1'b1;
    else if (ready && VIN < vin_off) ready = 1'b0;

    if (!vddl_ok && VDDL > vddl_on) vddl_ok = 1'b1;
    else if (vddl_ok && VDDL < vddl_off) vddl_ok = 1'b0;

    // An open or unknown RANGE reads 0, as the pull-down makes it.
    range_request = vddl_ok && (RANGE === 1'b1);

    // The detector clears the latch at once, around the deglitch.
    if (!vddl_ok) begin
      range_pending = 1'b0;
      range_sel = 1'b0;
    end else if (range_request != range_pending) begin
      range_pending = range_request;
      pending_since = $realtime;
    end else if (range_sel != range_pending &&
                 $realtime - pending_since >= 1e9 * (range_pending ? deglitch_rise : deglitch_fall)) begin
      range_sel = range_pending;
    end
  endtask

  // loop

  task automatic update_loop();
    bit r = range_sel;
    real dvout, vsg2;

    fb += dt * (beta[r] * vout - fb) / tau_fb[r];
    vsg2 = VIN - v2;

    // first stage with the output window, both against fb; the tail follows the pass gate
    i_amp = lookup(AMP, fb - VREF, vsg2) - g1 * (v1 - v1_fit);
    i_sink = lookup(SINK, fb - VREF, 0) * lookup(SINK_HEADROOM, vout, 0);

    // Cm2 with Rz from v1 to v2, the second stage, and the pass device, which only sources
    i_z = (v1 - vc2 - v2) / rz[r];
    i_gain = lookup(GAIN, v1, vsg2);
    i_pass = VIN > vout ? $exp(lookup(PASS, vsg2, VIN - vout)) - PASS_FLOOR : 0.0;
    if (i_pass < 0) i_pass = 0;

    i_load = vout > 0 ? ILOAD * tanh_(vout / LOAD_KNEE) : 0.0;
    i_divider = g_divider[r] * vout;

    dvout = dt * (i_pass - i_load - i_divider - i_sink) / cl;
    vout += dvout;

    // Cm1 returns through the buffer and the mirror, which inverts it into v1. The buffer passes at
    // most its bias current, and the mirror can drop at most the current that the input device on
    // the VREF side gives it. Charge beyond that waits on the buffer's input, up to a limit.
    q_buffer += cm1[r] * dvout - i_buffer * dt;
    if (q_buffer < -buffer_store) q_buffer = -buffer_store;
    i_buffer = clip(q_buffer / tau_buffer[r], -mirror_side(vsg2), buffer_rise);

    v1 += dt * (i_amp - i_z - i_buffer) / c1[r];
    vc2 += dt * i_z / cm2[r];
    v2 += dt * (i_gain + i_z) / c2[r];

    v1 = clip(v1, 0.0, VIN);
    v2 = clip(v2, 0.0, VIN);
    if (vout < 0) vout = 0;
  endtask

  // current of the VREF-side input device: half the tail at balance, all of it with fb high
  function automatic real mirror_side(real vsg2);
    real tail, gm1;
    tail = 2 * mirror_rest - (lookup(AMP, TAIL_PROBE, vsg2) - lookup(AMP, TAIL_PROBE, vsg2_fit));
    gm1 = (lookup(AMP, -0.005, vsg2) - lookup(AMP, 0.005, vsg2)) / 0.01;
    if (tail < mirror_rest) tail = mirror_rest;
    return tail / 2 * (1 + tanh_((fb - VREF) * gm1 / tail));
  endfunction

  // Until VIN is ready the hold keeps the pass gate at VIN and v1 at ground.
  task automatic hold();
    bit r = range_sel;
    v1 = 0;
    v2 = VIN > 0 ? VIN : 0;
    vc2 = v1 - v2;
    i_buffer = 0;
    q_buffer = 0;
    fb = beta[r] * vout;
    i_amp = 0;
    i_z = 0;
    i_gain = 0;
    i_pass = 0;
    i_sink = 0;
    i_load = vout > 0 ? ILOAD * tanh_(vout / LOAD_KNEE) : 0.0;
    i_divider = g_divider[r] * vout;
    vout -= dt * (i_load + i_divider) / cl;
    if (vout < 0) vout = 0;
  endtask

  function automatic real tanh_(real x);
    real e;
    if (x > 20) return 1.0;
    e = $exp(2 * x);
    return (e - 1) / (e + 1);
  endfunction

  initial begin
    read_fit();
    void'($value$plusargs("ldo_step_ns=%f", step_ns));
    if (step_ns <= 0) fail("the time step must be positive");
    dt = step_ns * 1e-9;
    v1 = 0;
    vc2 = 0;
    v2 = 0;
    vout = 0;
    fb = 0;
    i_buffer = 0;
    q_buffer = 0;
    ready = 1'b0;
    vddl_ok = 1'b0;
    range_request = 1'b0;
    range_pending = 1'b0;
    range_sel = 1'b0;
    pending_since = 0;
    VOUT = 0;
    forever begin
      #(step_ns);
      update_logic();
      if (ready) update_loop();
      else hold();
      VOUT = vout;
    end
  end

endmodule
