// Real-number model of one turnstile-sca channel: the logic sca_ctrl as it is, and the analog
// around it as equations.
//
//   write   s(n) = vin(t_n - t_ap), at rising edge n, into the cell latched at edge n-1
//           (the one put on wsel at the falling edge before it); nothing is written in SLEEP
//   hold    v_c(t) = s(n) + droop * (t - t_n)
//   read    x = v_c - v_mid
//           read_v = v_mid + pedestal[c] + slot[k] + (gain[c] + slot_gain[k]) x
//                    + (curvature + slot_curvature[k]) x^2 + noise[c] * N(0, 1)
//           where k (rd_idx) is the read's place in its trigger: the transistor channel reads
//           the second sample of a trigger with a gain and bow of its own
//           vout -> read_v, first order with tau_read, while rsel[c] is high and ro_rst low
//   reset   vout -> v_mid while ro_rst is high
//   SLEEP   vout -> 0: the readout's power-down ties its output to vss
//
// Parameters come from +params=FILE, lines `name value` (`#` starts a comment), a per-cell value
// as `pedestal_mv[5] 1.23` (gain, pedestal_mv and noise_uv only), a slot's terms as
// `slot_mv[2] -0.3` over the common `slot_mv` (likewise slot_gain, slot_curvature_per_v).
// +seed=N seeds the noise
// (default 1); +noiseless turns it off.
`timescale 1ns / 1ps

module turnstile_model #(parameter int N_READY = 74) (
  input  real vin, input logic clk, rst_n, run, trig, input logic [3:0] lat, input logic rd_en,
  output real vout, output logic rd_valid, output logic [3:0] rd_addr, output logic [1:0] rd_idx,
  output logic busy, ready, trig_lost);

  localparam int CELLS = 16;
  localparam real GRID_NS = 0.25;      // vout is updated on this grid while it settles
  localparam real V_SLEEP = 0.0;
  localparam int HISTORY = 256;        // vin changes kept for the aperture interpolation

  logic [15:0] wsel, rsel;
  logic ro_rst, pd;

  sca_ctrl #(.N_READY(N_READY)) ctrl (
    .clk, .rst_n, .run, .trig, .lat, .rd_en, .wsel, .rsel, .ro_rst, .pd,
    .rd_valid, .rd_addr, .rd_idx, .busy, .ready, .trig_lost);

  // ---- parameters ----
  real gain [CELLS], pedestal_mv [CELLS], noise_uv [CELLS];
  real curvature_per_v, t_ap_ns, droop_mv_per_us, tau_read_ns, v_mid;
  real slot_mv [3], slot_gain [3], slot_curvature_per_v [3];

  localparam int N_NAMES = 11;
  localparam int SLOT = 8;             // names from here on have a value for each read slot
  string names [N_NAMES] = '{"gain", "curvature_per_v", "pedestal_mv", "t_ap_ns", "noise_uv",
                             "droop_mv_per_us", "tau_read_ns", "v_mid", "slot_mv", "slot_gain",
                             "slot_curvature_per_v"};

  function automatic int name_index(input string name);
    for (int i = 0; i < N_NAMES; i++) if (name == names[i]) return i;
    return -1;
  endfunction

  function automatic bit per_cell(input int i);
    return i == 0 || i == 2 || i == 4 || i >= SLOT;
  endfunction

  task automatic read_params();
    string file, line, name, base, index, extra;
    real value, base_value [N_NAMES];
    bit seen [N_NAMES];
    // per-cell overrides, applied after the base values
    real cell_value [N_NAMES][CELLS];
    bit cell_seen [N_NAMES][CELLS];
    int fd, n, k, i, c, line_no;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "turnstile_model: no +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "turnstile_model: cannot open %s", file);
    foreach (seen[j]) seen[j] = 0;
    foreach (cell_seen[j, m]) cell_seen[j][m] = 0;
    line_no = 0;
    while ($fgets(line, fd) != 0) begin
      line_no++;
      k = 0;
      while (k < line.len() && line[k] != "#" && line[k] != 8'd10 && line[k] != 8'd13) k++;
      line = line.substr(0, k - 1);
      name = "";
      n = $sscanf(line, "%s %f %s", name, value, extra);
      if (n <= 0 || name == "") continue;
      if (n != 2) $fatal(1, "turnstile_model: %s line %0d: not `name value`: %s", file, line_no, line);
      base = name;
      c = -1;
      for (int j = 0; j < name.len(); j++)
        if (name[j] == "[" && c < 0) begin
          base = name.substr(0, j - 1);
          index = name.substr(j + 1, name.len() - 2);
          c = index.atoi();
          if (name[name.len() - 1] != "]" || index.len() == 0 || c < 0 || c >= CELLS)
            $fatal(1, "turnstile_model: %s line %0d: bad cell index in %s", file, line_no, name);
        end
      i = name_index(base);
      if (i < 0) $fatal(1, "turnstile_model: %s line %0d: unknown parameter %s", file, line_no, name);
      if (c >= 0) begin
        if (!per_cell(i)) $fatal(1, "turnstile_model: %s line %0d: %s has no per-cell value", file, line_no, base);
        if (i >= SLOT && c >= 3) $fatal(1, "turnstile_model: %s line %0d: a read has slots 0 to 2", file, line_no);
        cell_value[i][c] = value;
        cell_seen[i][c] = 1;
      end else begin
        base_value[i] = value;
        seen[i] = 1;
      end
    end
    $fclose(fd);
    for (int j = 0; j < N_NAMES; j++)
      if (!seen[j]) $fatal(1, "turnstile_model: %s: missing parameter %s", file, names[j]);
    for (int m = 0; m < CELLS; m++) begin
      gain[m] = cell_seen[0][m] ? cell_value[0][m] : base_value[0];
      pedestal_mv[m] = cell_seen[2][m] ? cell_value[2][m] : base_value[2];
      noise_uv[m] = cell_seen[4][m] ? cell_value[4][m] : base_value[4];
    end
    for (int k = 0; k < 3; k++) begin
      slot_mv[k] = cell_seen[SLOT][k] ? cell_value[SLOT][k] : base_value[SLOT];
      slot_gain[k] = cell_seen[SLOT + 1][k] ? cell_value[SLOT + 1][k] : base_value[SLOT + 1];
      slot_curvature_per_v[k] = cell_seen[SLOT + 2][k] ? cell_value[SLOT + 2][k] : base_value[SLOT + 2];
    end
    curvature_per_v = base_value[1];
    t_ap_ns = base_value[3];
    droop_mv_per_us = base_value[5];
    tau_read_ns = base_value[6];
    v_mid = base_value[7];
    if (tau_read_ns <= 0.0) $fatal(1, "turnstile_model: tau_read_ns must be positive");
  endtask

  // ---- noise: Box-Muller on the seeded $random ----
  int seed = 1;
  bit noiseless;

  function automatic real uniform();
    return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // ---- vin history: (time, value) of each change ----
  real hist_t [HISTORY], hist_v [HISTORY];
  int hist_n = 0;    // changes recorded so far; the newest is at (hist_n - 1) % HISTORY

  always @(vin) begin
    hist_t[hist_n % HISTORY] = $realtime;
    hist_v[hist_n % HISTORY] = vin;
    hist_n++;
  end

  // vin at time t, joining the recorded changes linearly
  function automatic real vin_at(input real t);
    int newest, oldest, a, b;
    newest = hist_n - 1;
    oldest = hist_n > HISTORY ? hist_n - HISTORY : 0;
    if (hist_n == 0 || t >= hist_t[newest % HISTORY]) return vin;
    for (int j = newest; j > oldest; j--) begin
      a = (j - 1) % HISTORY;
      b = j % HISTORY;
      if (t >= hist_t[a])
        return hist_v[a] + (hist_v[b] - hist_v[a]) * (t - hist_t[a]) / (hist_t[b] - hist_t[a]);
    end
    return hist_v[oldest % HISTORY];
  endfunction

  function automatic int onehot(input logic [15:0] v);
    onehot = -1;
    for (int j = 0; j < CELLS; j++) if (v[j] === 1'b1) onehot = j;
  endfunction

  // ---- write and hold ----
  real stored [CELLS], sampled_at [CELLS];
  int tracking = -1;    // cell latched at the last rising edge, which samples at the next one

  initial foreach (stored[m]) begin
    stored[m] = 1.1;
    sampled_at[m] = 0.0;
  end

  // wsel and pd seen here are their values before the edge: the logic changes them after it
  always @(posedge clk) begin
    if (pd === 1'b0 && tracking >= 0) begin
      stored[tracking] = vin_at($realtime - t_ap_ns);
      sampled_at[tracking] = $realtime;
    end
    tracking = pd === 1'b0 ? onehot(wsel) : -1;
  end

  function automatic real held(input int c, input real t);
    return stored[c] + droop_mv_per_us * 1e-3 * (t - sampled_at[c]) * 1e-3;
  endfunction

  // ---- readout ----
  real target = V_SLEEP, start_v = V_SLEEP, start_t = 0.0;
  real read_value;      // the level of the read under way
  int reading = -1;     // cell being read, -1 for none

  function automatic real read_level(input int c, input real t);
    real x = held(c, t) - v_mid;
    real n = noiseless ? 0.0 : noise_uv[c] * 1e-6 * gaussian();
    return v_mid + (pedestal_mv[c] + slot_mv[rd_idx]) * 1e-3 + (gain[c] + slot_gain[rd_idx]) * x
           + (curvature_per_v + slot_curvature_per_v[rd_idx]) * x * x + n;
  endfunction

  // vout on its way from start_v at start_t towards target
  function automatic real settling(input real t);
    return target + (start_v - target) * $exp(-(t - start_t) / tau_read_ns);
  endfunction

  always @(rsel or ro_rst or pd) begin
    real next;
    int c;
    c = onehot(rsel);
    if (pd !== 1'b0) begin
      next = V_SLEEP;
      reading = -1;
    end else if (ro_rst !== 1'b0 || c < 0) begin
      next = v_mid;
      reading = -1;
    end else begin
      if (reading != c) begin    // a read begins: one noise draw
        reading = c;
        read_value = read_level(c, $realtime);
      end
      next = read_value;
    end
    if (next != target) begin
      start_v = settling($realtime);
      start_t = $realtime;
      target = next;
    end
  end

  initial begin
    read_params();
    void'($value$plusargs("seed=%d", seed));
    noiseless = $test$plusargs("noiseless");
    vout = V_SLEEP;
    forever begin
      if (vout == target) wait (vout != target);
      else begin
        #(GRID_NS);
        vout = settling($realtime);
        if (vout - target < 1e-9 && target - vout < 1e-9) vout = target;
      end
    end
  end

endmodule
