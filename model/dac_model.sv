// drumroll-dac real-number model
`timescale 1ps/1fs

module dac_model (
  input  logic       clk,      // pin clock, 1 GHz; a rising edge is a pin edge E
  input  logic       rst_n,
  input  logic       rz,       // return-to-zero pin, static, any phase
  input  logic [6:0] a,        // lane word played first (from rtl/dac_logic.sv)
  input  logic [6:0] b,        // lane word played second
  output logic       clk_div,  // 500 MHz, clocks rtl/dac_logic.sv
  output real        vout      // v(outp) - v(outn), volts
);

  localparam int  LANES = 7;
  localparam int  X_UNITS = 32;         // t1 and t2 sit on X
  localparam int  OUT_UNITS = 31;
  localparam real I_U = 4.0e-3 / 63.0;
  localparam real R_BENCH = 100.0;      // bench load a side, 100 ohm || 0.5 pF
  localparam real C_BENCH = 0.5e-12;
  localparam real STEP = 0.5;           // network time step, ps
  localparam real STEP_MAX = 50.0;      // backward Euler holds any step; settled codes stay exact
  real step = STEP;                     // +model_step_ps= sets it

  // Units of lane k: t0, t1, t2 16 each, b3..b0 8, 4, 2, 1
  function automatic int units(input int k);
    return k <= 2 ? 16 : 16 >> (k - 2);
  endfunction

  // Parameter names and nominal design values, SI units
  localparam int COUNT = 26 * LANES + 8;
  string name [COUNT];
  real   value[COUNT];
  bit    given[COUNT];
  int    entries = 0;

  function automatic void entry(input string key, input real nominal);
    name[entries] = key;
    value[entries] = nominal;
    entries++;
  endfunction

  function automatic void lane_entry(input string key, input real per_unit, input bit scaled);
    for (int k = 0; k < LANES; k++)
      entry($sformatf("%s%0d", key, k), scaled ? per_unit * units(k) : per_unit);
  endfunction

  task automatic nominal();
    entries = 0;
    lane_entry("i_p", I_U, 1);          // cell current into p, lane bit 1
    lane_entry("i_n", I_U, 1);          // cell current into n, lane bit 0
    lane_entry("t_rise", 190e-12, 0);   // pin edge to gate crossing, bit 0 -> 1
    lane_entry("t_fall", 190e-12, 0);   // pin edge to gate crossing, bit 1 -> 0
    lane_entry("q_rise_p", 0.0, 0);     // glitch charge into p and n after the crossing
    lane_entry("q_rise_n", 0.0, 0);
    lane_entry("q_fall_p", 0.0, 0);
    lane_entry("q_fall_n", 0.0, 0);
    lane_entry("dq_rise_p", 0.0, 0);    // glitch charge per volt of the cell's v(p) - v(n)
    lane_entry("dq_rise_n", 0.0, 0);
    lane_entry("dq_fall_p", 0.0, 0);
    lane_entry("dq_fall_n", 0.0, 0);
    lane_entry("t_glitch", 20e-12, 0);  // glitch decay time
    lane_entry("t_leave_p", 190e-12, 0);  // pin rise to the step leaving zero, into bit 1 or 0
    lane_entry("t_leave_n", 190e-12, 0);
    lane_entry("t_enter_p", 190e-12, 0);  // pin fall to the step entering zero, from bit 1 or 0
    lane_entry("t_enter_n", 190e-12, 0);
    lane_entry("z_share_p", 0.5, 0);    // zero state: share of i_p into p and of i_n into n
    lane_entry("z_share_n", 0.5, 0);
    lane_entry("dz_share_p", 0.0, 0);   // the shares' change per volt of the cell's v(p) - v(n)
    lane_entry("dz_share_n", 0.0, 0);
    lane_entry("dt_leave_p", 0.0, 0);   // the delays' change per volt of the cell's v(p) - v(n)
    lane_entry("dt_leave_n", 0.0, 0);
    lane_entry("dt_enter_p", 0.0, 0);
    lane_entry("dt_enter_n", 0.0, 0);
    lane_entry("t_ab", 0.0, 0);         // data phase of a word B less that of a word A
    entry("clk_div_delay", 150e-12);
    entry("r_x", 10.0);
    entry("r_mp", 100.0);
    entry("r_mn", 100.0);
    entry("c_x_on", 86e-15);            // node capacitance with every switch on it on, or off
    entry("c_x_off", 46e-15);
    entry("c_o_on", 89e-15);
    entry("c_o_off", 52e-15);
  endtask

  function automatic int find(input string key);
    for (int i = 0; i < entries; i++) if (name[i] == key) return i;
    return -1;
  endfunction

  function automatic real param(input string key);
    int i = find(key);
    if (i < 0) $fatal(1, "dac_model: no parameter %s", key);
    return value[i];
  endfunction

  // Read the parameter file: every name exactly once, one number each
  task automatic read_params(input string file);
    int fd, line_no, fields, i;
    string line, key, rest;
    real number;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "dac_model: cannot open parameter file %s", file);
    line_no = 0;
    while ($fgets(line, fd)) begin
      line_no++;
      key = "";
      rest = "";
      fields = $sscanf(line, "%s %f %s", key, number, rest);
      if (fields <= 0 || key == "" || key.substr(0, 0) == "#") continue;
      if (fields != 2 || number != number || number > 1e300 || number < -1e300)
        $fatal(1, "dac_model: %s:%0d: garbled line: %s", file, line_no, line);
      i = find(key);
      if (i < 0) $fatal(1, "dac_model: %s:%0d: unknown parameter %s", file, line_no, key);
      if (given[i]) $fatal(1, "dac_model: %s:%0d: %s given twice", file, line_no, key);
      value[i] = number;
      given[i] = 1;
    end
    $fclose(fd);
    for (i = 0; i < entries; i++)
      if (!given[i]) $fatal(1, "dac_model: %s: missing parameter %s", file, name[i]);
  endtask

  // Working values
  real clk_div_delay, r_x, r_mp, r_mn, c_x_on, c_x_off, c_o_on, c_o_off;
  real i_p[LANES], i_n[LANES], t_rise[LANES], t_fall[LANES], t_glitch[LANES];
  real q_rise_p[LANES], q_rise_n[LANES], q_fall_p[LANES], q_fall_n[LANES];
  real dq_rise_p[LANES], dq_rise_n[LANES], dq_fall_p[LANES], dq_fall_n[LANES];
  real t_leave_p[LANES], t_leave_n[LANES], t_enter_p[LANES], t_enter_n[LANES];
  real z_share_p[LANES], z_share_n[LANES], dz_share_p[LANES], dz_share_n[LANES];
  real dt_leave_p[LANES], dt_leave_n[LANES], dt_enter_p[LANES], dt_enter_n[LANES];
  real t_ab[LANES];

  task automatic load();
    string file;
    nominal();
    if ($value$plusargs("model_params=%s", file)) read_params(file);
    clk_div_delay = param("clk_div_delay");
    r_x = param("r_x");
    r_mp = param("r_mp");
    r_mn = param("r_mn");
    c_x_on = param("c_x_on");
    c_x_off = param("c_x_off");
    c_o_on = param("c_o_on");
    c_o_off = param("c_o_off");
    for (int k = 0; k < LANES; k++) begin
      i_p[k] = param($sformatf("i_p%0d", k));
      i_n[k] = param($sformatf("i_n%0d", k));
      t_rise[k] = param($sformatf("t_rise%0d", k));
      t_fall[k] = param($sformatf("t_fall%0d", k));
      q_rise_p[k] = param($sformatf("q_rise_p%0d", k));
      q_rise_n[k] = param($sformatf("q_rise_n%0d", k));
      q_fall_p[k] = param($sformatf("q_fall_p%0d", k));
      q_fall_n[k] = param($sformatf("q_fall_n%0d", k));
      dq_rise_p[k] = param($sformatf("dq_rise_p%0d", k));
      dq_rise_n[k] = param($sformatf("dq_rise_n%0d", k));
      dq_fall_p[k] = param($sformatf("dq_fall_p%0d", k));
      dq_fall_n[k] = param($sformatf("dq_fall_n%0d", k));
      t_glitch[k] = param($sformatf("t_glitch%0d", k));
      t_leave_p[k] = param($sformatf("t_leave_p%0d", k));
      t_leave_n[k] = param($sformatf("t_leave_n%0d", k));
      t_enter_p[k] = param($sformatf("t_enter_p%0d", k));
      t_enter_n[k] = param($sformatf("t_enter_n%0d", k));
      z_share_p[k] = param($sformatf("z_share_p%0d", k));
      z_share_n[k] = param($sformatf("z_share_n%0d", k));
      dz_share_p[k] = param($sformatf("dz_share_p%0d", k));
      dz_share_n[k] = param($sformatf("dz_share_n%0d", k));
      dt_leave_p[k] = param($sformatf("dt_leave_p%0d", k));
      dt_leave_n[k] = param($sformatf("dt_leave_n%0d", k));
      dt_enter_p[k] = param($sformatf("dt_enter_p%0d", k));
      dt_enter_n[k] = param($sformatf("dt_enter_n%0d", k));
      t_ab[k] = param($sformatf("t_ab%0d", k));
      if (!(t_glitch[k] > 0)) $fatal(1, "dac_model: t_glitch%0d must be positive", k);
    end
    if (!(r_x > 0 && r_mp > 0 && r_mn > 0)) $fatal(1, "dac_model: resistances must be positive");
    if (!(c_x_on > 0 && c_x_off > 0 && c_o_on > 0 && c_o_off > 0))
      $fatal(1, "dac_model: capacitances must be positive");
  endtask

  // Reset synchroniser and divider on the pin clock
  logic [1:0] sync;
  logic       div;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) div <= 1'b0;
    else        div <= sync[1] & ~div;

  initial clk_div = 1'b0;
  always @(div) clk_div <= #(clk_div_delay * 1e12) div;

  // Lane B latch, open while clk_div is low
  logic [6:0] b_held;
  always @(clk_div, b, rst_n)
    if (!rst_n)        b_held = '0;
    else if (!clk_div) b_held = b;

  // Return-to-zero enable: two flip-flops on the pin clock, then the zero phase's latch
  logic [1:0] rz_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rz_sync <= 2'b00;
    else        rz_sync <= {rz_sync[0], rz};

  // Retiming: A at E2 (clk_div low), latched B at E3 (clk_div high)
  logic [6:0] lane;
  logic       word_b;
  event retimed, zeroed;
  always @(posedge clk or negedge rst_n) begin
    lane = !rst_n ? '0 : clk_div ? b_held : a;
    word_b = rst_n && clk_div;
    -> retimed;
  end

  // Zero phase: from the pin clock's fall to its rise, when enabled at the fall
  always @(negedge clk)
    if (rst_n && rz_sync[1]) -> zeroed;

  // Output node voltages, and each cell's drain difference at its last NRZ crossing
  real v_xp, v_op, v_xn, v_on;
  real v_cross[LANES];

  // Lane states: 0 and 1 drive n and p, ZERO splits the cell between them. Each lane moves from
  // state_old to state_new at t_switch, a delay after the edge that set it.
  localparam int ZERO = 2;
  int  state_old[LANES], state_new[LANES];
  real t_switch[LANES];  // s

  // Settled drain difference of lane k's cell with every lane at its new bit
  function automatic real settled_drains(input int k);
    real r_lp, r_ln, v_o, i_x;
    r_lp = 1.0 / (1.0 / r_mp + 1.0 / R_BENCH);
    r_ln = 1.0 / (1.0 / r_mn + 1.0 / R_BENCH);
    v_o = 0.0;
    i_x = 0.0;
    for (int j = 0; j < LANES; j++) begin
      v_o += lane[j] ? i_p[j] * r_lp : -i_n[j] * r_ln;
      if (j == 1 || j == 2) i_x += lane[j] ? i_p[j] : -i_n[j];
    end
    return (k == 1 || k == 2) ? v_o + i_x * r_x : v_o;
  endfunction

  // The cell's drain difference now
  function automatic real drains(input int k);
    return (k == 1 || k == 2) ? v_xp - v_xn : v_op - v_on;
  endfunction

  // Stop on a transfer still pending at the next edge, which would be lost: every delay must
  // stay under half a period (a reset may cut one short)
  task automatic check_pending(input int k);
    if (rst_n && t_switch[k] > $realtime * 1e-12)
      $fatal(1, "dac_model: lane %0d still switching at %.1f ps: a delay is over half a period",
             k, $realtime);
  endtask

  // A lane leaves zero as the output reaches its new word, so its delay moves with the settled
  // drain difference; it enters zero from a settled word.
  always @(retimed)
    for (int k = 0; k < LANES; k++) begin
      if (state_new[k] == ZERO || state_new[k] != lane[k]) check_pending(k);
      if (state_new[k] == ZERO) begin
        state_old[k] = ZERO;
        state_new[k] = lane[k];
        t_switch[k] = $realtime * 1e-12 + (lane[k]
            ? t_leave_p[k] + dt_leave_p[k] * settled_drains(k)
            : t_leave_n[k] + dt_leave_n[k] * settled_drains(k));
      end else if (state_new[k] != lane[k]) begin
        state_old[k] = state_new[k];
        state_new[k] = lane[k];
        t_switch[k] = $realtime * 1e-12 + (lane[k] ? t_rise[k] : t_fall[k]);
      end
    end

  always @(zeroed)
    for (int k = 0; k < LANES; k++) begin
      check_pending(k);
      state_old[k] = state_new[k];
      state_new[k] = ZERO;
      t_switch[k] = $realtime * 1e-12 + (word_b ? 0.5 : -0.5) * t_ab[k] + (state_old[k] == 1
          ? t_enter_p[k] + dt_enter_p[k] * drains(k)
          : t_enter_n[k] + dt_enter_n[k] * drains(k));
    end

  // Share of [t0, t1] after the instant ts
  function automatic real after(input real t0, t1, ts);
    if (ts <= t0) return 1.0;
    if (ts >= t1) return 0.0;
    return (t1 - ts) / (t1 - t0);
  endfunction

  // Charge of q (1/tau) exp(-(t - ts)/tau) that falls in [t0, t1]
  function automatic real decay(input real q, tau, t0, t1, ts);
    real lo = t0 > ts ? t0 : ts;
    if (t1 <= ts) return 0.0;
    return q * ($exp(-(lo - ts) / tau) - $exp(-(t1 - ts) / tau));
  endfunction

  // Output network, per side: X -R_x- out, out to vss through R_m || R_BENCH and C_o + C_BENCH
  task automatic network(input real i_x, i_o, c_x, c_o, r_m, inout real v_x, v_o);
    real dt, g_x, g_l, a11, a12, a21, a22, b1, b2, det;
    dt = step * 1e-12;
    g_x = 1.0 / r_x;
    g_l = 1.0 / r_m + 1.0 / R_BENCH;

    // Backward Euler on C_x dv_x/dt = i_x - g_x (v_x - v_o),
    // (C_o + C_BENCH) dv_o/dt = i_o + g_x (v_x - v_o) - g_l v_o
    a11 = c_x / dt + g_x;
    a12 = -g_x;
    a21 = -g_x;
    a22 = (c_o + C_BENCH) / dt + g_x + g_l;
    b1 = c_x / dt * v_x + i_x;
    b2 = (c_o + C_BENCH) / dt * v_o + i_o;
    det = a11 * a22 - a12 * a21;
    v_x = (b1 * a22 - a12 * b2) / det;
    v_o = (a11 * b2 - a21 * b1) / det;
  endtask

  // Currents into p and n of lane k in STATE, its switches on at p and n; vd is the cell's
  // v(p) - v(n), which moves the zero state's split
  task automatic cell_state(input int k, input int state, input real vd,
                            output real cur_p, cur_n, on_p, on_n);
    cur_p = state == 1 ? i_p[k] : state == ZERO ? i_p[k] * (z_share_p[k] + dz_share_p[k] * vd) : 0.0;
    cur_n = state == 0 ? i_n[k] : state == ZERO ? i_n[k] * (z_share_n[k] + dz_share_n[k] * vd) : 0.0;
    on_p = state != 0;
    on_n = state != 1;
  endtask

  // Advance one step [t0, t1]: each cell's current and glitch averaged over it
  task automatic advance(input real t0, t1);
    real i_xp, i_op, i_xn, i_on, u_xp, u_xn, u_op, u_on, share, q_p, q_n, g_p, g_n, vd;
    real old_p, old_n, old_on_p, old_on_n, new_p, new_n, new_on_p, new_on_n, cur_p, cur_n;
    real c_xp, c_xn, c_op, c_on;
    real dt = t1 - t0;
    i_xp = 0.0;
    i_op = 0.0;
    i_xn = 0.0;
    i_on = 0.0;
    u_xp = 0.0;
    u_xn = 0.0;
    u_op = 0.0;
    u_on = 0.0;
    for (int k = 0; k < LANES; k++) begin
      vd = drains(k);
      share = after(t0, t1, t_switch[k]);
      cell_state(k, state_new[k], vd, new_p, new_n, new_on_p, new_on_n);
      old_p = 0.0;
      old_n = 0.0;
      old_on_p = 0.0;
      old_on_n = 0.0;
      if (share < 1.0) cell_state(k, state_old[k], vd, old_p, old_n, old_on_p, old_on_n);

      // Glitch of an NRZ transfer: its charge moves with the drains' difference at the crossing
      if (t_switch[k] > t0 && t_switch[k] <= t1) v_cross[k] = vd;
      q_p = 0.0;
      q_n = 0.0;
      if (state_new[k] == 1 && state_old[k] == 0) begin
        q_p = q_rise_p[k] + dq_rise_p[k] * v_cross[k];
        q_n = q_rise_n[k] + dq_rise_n[k] * v_cross[k];
      end
      if (state_new[k] == 0 && state_old[k] == 1) begin
        q_p = q_fall_p[k] + dq_fall_p[k] * v_cross[k];
        q_n = q_fall_n[k] + dq_fall_n[k] * v_cross[k];
      end
      g_p = decay(q_p, t_glitch[k], t0, t1, t_switch[k]) / dt;
      g_n = decay(q_n, t_glitch[k], t0, t1, t_switch[k]) / dt;

      cur_p = (1.0 - share) * old_p + share * new_p + g_p;
      cur_n = (1.0 - share) * old_n + share * new_n + g_n;
      if (k == 1 || k == 2) begin
        i_xp += cur_p;
        i_xn += cur_n;
        u_xp += ((1.0 - share) * old_on_p + share * new_on_p) * units(k);
        u_xn += ((1.0 - share) * old_on_n + share * new_on_n) * units(k);
      end else begin
        i_op += cur_p;
        i_on += cur_n;
        u_op += ((1.0 - share) * old_on_p + share * new_on_p) * units(k);
        u_on += ((1.0 - share) * old_on_n + share * new_on_n) * units(k);
      end
    end

    // Node capacitances follow the units whose switch is on at that node
    c_xp = c_x_off + (c_x_on - c_x_off) * u_xp / X_UNITS;
    c_xn = c_x_off + (c_x_on - c_x_off) * u_xn / X_UNITS;
    c_op = c_o_off + (c_o_on - c_o_off) * u_op / OUT_UNITS;
    c_on = c_o_off + (c_o_on - c_o_off) * u_on / OUT_UNITS;

    network(i_xp, i_op, c_xp, c_op, r_mp, v_xp, v_op);
    network(i_xn, i_on, c_xn, c_on, r_mn, v_xn, v_on);
    vout = v_op - v_on;
  endtask

  // Parameters at time 0, then the network at a fixed step
  initial begin
    // Take a longer step where only settled codes are read (the logic bench)
    if ($value$plusargs("model_step_ps=%f", step) && !(step > 0.0 && step <= STEP_MAX))
      $fatal(1, "dac_model: model_step_ps %g is outside (0, %g]", step, STEP_MAX);
    load();
    v_xp = 0.0;
    v_op = 0.0;
    v_xn = 0.0;
    v_on = 0.0;
    vout = 0.0;
    forever begin
      #(step);
      advance(($realtime - step) * 1e-12, $realtime * 1e-12);
    end
  end

endmodule
