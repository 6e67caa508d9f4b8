// Self-checking bench of the logic around the channel's model. A reference in this bench keeps
// its own write pointer, the cell and input level of every sample, the held trigger and its read
// slots, and predicts each output at every clock edge: which triggers are refused and why, when
// each read completes, from which cell, and what it reads. vin takes a different level every
// cycle, so a read of the wrong sample shows in its value. The model's parameters (+params) set
// the read's expected level and tolerance. Prints a `FAIL name: detail` line per failure, then
// `checks = N` and `failures = N`.
`timescale 1ns / 1ps

module turnstile_model_tb;

  localparam int N_READY = 74;
  localparam real PERIOD = 25.0;
  localparam int SAMPLES = 8192;

  real vin = 1.1, vout;
  logic clk = 1'b0, rst_n, run = 1'b0, trig = 1'b0, rd_en = 1'b1;
  logic [3:0] lat = 4'd6;
  logic rd_valid, busy, ready, trig_lost;
  logic [3:0] rd_addr;
  logic [1:0] rd_idx;

  turnstile_model #(.N_READY(N_READY)) dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int checks = 0, failures = 0;
  task automatic check(input bit ok, input string name, input string detail = "");
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (at %0.2f ns)", name, detail, $realtime);
    end
  endtask

  function automatic real abs_r(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // the input level that sample n takes: a different one every cycle over 0.6-1.6 V
  function automatic real level(input int n);
    real f = n * 0.6180339887;
    return 0.6 + (f - $floor(f));
  endfunction

  // ---- reference ----
  int cycle = 0;                  // rising edges so far; sample n is taken at rising edge n
  real edge_time [SAMPLES];
  bit running_ref = 0, ready_ref = 0;
  int wake_ref = 0;
  int ptr_ref = 0;
  int cell_of [SAMPLES];          // sample -> cell, -1 for none
  bit valid_of [SAMPLES];         // not yet overwritten, not cleared by SLEEP
  bit ready_of [SAMPLES];         // assigned while ready
  int overwritten_by [SAMPLES];   // the sample that took the cell next
  int last_in_cell [16];

  bit held_ref = 0;               // a trigger is held (busy)
  int hold_sample [3];
  bit hold_left [3];
  int slot_ref = 0;
  bit slot_on = 0;
  int slot_start = 0;             // rising edge at which the slot's cycle 0 began
  int tail_cell = -1;             // cell whose read ended at the last rising edge
  bit lost_ref = 0;

  // triggers, for the directed checks
  string last_reason = "";
  int n_triggers = 0;             // accepted
  int trig_code [1024], trig_reads [1024];
  bit trig_good [1024], trig_dropped [1024];
  int read_cells [1024][3];

  initial begin
    for (int n = 0; n < SAMPLES; n++) begin
      cell_of[n] = -1;
      valid_of[n] = 0;
      ready_of[n] = 0;
    end
    foreach (last_in_cell[c]) last_in_cell[c] = -1;
  end

  function automatic int clamp(input int code);
    return code < 4 ? 4 : (code > 12 ? 12 : code);
  endfunction

  function automatic string refusal(input int t, input int code, input bit running_pre, input bit ready_pre);
    int l = clamp(code);
    if (!running_pre) return "sleep";
    if (!ready_pre) return "not_ready";
    if (held_ref) return "busy";
    for (int n = t - l - 1; n <= t - l + 1; n++)
      if (n < 0 || cell_of[n] < 0 || !ready_of[n]) return "before_ready";
    for (int n = t - l - 1; n <= t - l + 1; n++)
      if (!valid_of[n]) return "overwritten";
    return "";
  endfunction

  // expected read of sample n from cell c, its read starting at time t_read
  function automatic real expected_read(input int n, input int c, input real t_read);
    real x = level(n) + dut.droop_mv_per_us * 1e-6 * (t_read - edge_time[n]) - dut.v_mid;
    return dut.v_mid + dut.pedestal_mv[c] * 1e-3 + dut.gain[c] * x + dut.curvature_per_v * x * x;
  endfunction

  function automatic real read_tolerance(input int c, input real expected);
    // six sigma of the read noise, and what is left of the step from reset after 2.5 cycles
    return 6.0 * dut.noise_uv[c] * 1e-6 + (abs_r(expected - dut.v_mid) + 0.05)
        * $exp(-2.5 * PERIOD / dut.tau_read_ns) + 2e-6;
  endfunction

  // rising edge: outputs just before it against the reference, then the reference steps on
  always @(posedge clk) begin
    logic v_pre, busy_pre, ready_pre_dut, lost_pre;
    bit completes, running_pre, ready_pre;
    logic [3:0] addr_pre;
    logic [1:0] idx_pre;
    real vout_pre, t_read, want;
    string why;
    int n, c, id;
    bit ok;
    v_pre = rd_valid;
    busy_pre = busy;
    ready_pre_dut = ready;
    lost_pre = trig_lost;
    addr_pre = rd_addr;
    idx_pre = rd_idx;
    vout_pre = vout;
    cycle++;
    edge_time[cycle] = $realtime;
    if (rst_n === 1'b1) begin
      check(busy_pre === (running_ref && held_ref), "busy_matches",
            $sformatf("busy %b, expected %b", busy_pre, running_ref && held_ref));
      check(ready_pre_dut === ready_ref, "ready_matches", $sformatf("ready %b, expected %b", ready_pre_dut, ready_ref));
      check(lost_pre === lost_ref, "trig_lost_matches", $sformatf("trig_lost %b, expected %b", lost_pre, lost_ref));
    end
    running_pre = running_ref;
    ready_pre = ready_ref;
    completes = 0;
    running_ref = run;
    if (!run) begin
      wake_ref = 0;
      ready_ref = 0;
    end else if (!ready_ref) begin
      wake_ref++;
      ready_ref = wake_ref >= N_READY;
    end
    if (!run) begin
      lost_ref = trig;
      last_reason = "sleep";
      if (held_ref) trig_dropped[n_triggers - 1] = 1;
      held_ref = 0;
      slot_on = 0;
      hold_left = '{0, 0, 0};
    end else begin
      why = refusal(cycle, lat, running_pre, ready_pre);
      lost_ref = trig && why != "";
      if (trig) last_reason = why;
      if (trig && why == "") begin
        held_ref = 1;
        for (int k = 0; k < 3; k++) begin
          hold_sample[k] = cycle - clamp(lat) - 1 + k;
          hold_left[k] = 1;
        end
        trig_code[n_triggers] = lat;
        trig_reads[n_triggers] = 0;
        trig_good[n_triggers] = 1;
        trig_dropped[n_triggers] = 0;
        n_triggers++;
        slot_ref = 0;
        slot_on = rd_en;
        slot_start = cycle;
      end else if (held_ref) begin
        if (!slot_on) begin
          slot_on = rd_en;
          slot_start = cycle;
        end else if (cycle == slot_start + 4) begin
          n = hold_sample[slot_ref];
          c = cell_of[n];
          id = n_triggers - 1;
          t_read = edge_time[slot_start] + 1.5 * PERIOD;    // the readout leaves reset
          want = expected_read(n, c, t_read);
          completes = 1;
          check(v_pre === 1'b1, "read_time", $sformatf("no rd_valid for read %0d of the trigger", slot_ref));
          check(addr_pre === 4'(c), "read_addr", $sformatf("rd_addr %0d, sample %0d is in cell %0d", addr_pre, n, c));
          check(idx_pre === 2'(slot_ref), "read_idx", $sformatf("rd_idx %0d, expected %0d", idx_pre, slot_ref));
          ok = abs_r(vout_pre - want) <= read_tolerance(c, want);
          check(ok, "read_value", $sformatf("vout %.6f V, sample %0d (%.6f V in) reads %.6f V", vout_pre, n,
                                            level(n), want));
          trig_good[id] &= v_pre === 1'b1 && addr_pre === 4'(c) && idx_pre === 2'(slot_ref) && ok;
          read_cells[id][slot_ref] = c;
          trig_reads[id]++;
          hold_left[slot_ref] = 0;
          tail_cell = c;
          if (slot_ref == 2) begin
            check(trig_reads[id] == 3, "three_reads_per_trigger", $sformatf("%0d reads", trig_reads[id]));
            held_ref = 0;
            slot_on = 0;
          end else begin
            slot_ref++;
            slot_on = rd_en;
            slot_start = cycle;
          end
        end
      end
    end
    if (!completes && rst_n === 1'b1) check(v_pre === 1'b0, "no_unexpected_read", "rd_valid with no read due");
  end

  // falling edge: the next sample's input level, and the reference write pointer
  always @(negedge clk) begin
    bit [15:0] blocked;
    int next, n;
    check(rd_valid !== 1'b1 || rst_n !== 1'b1, "rd_valid_last_half_cycle", "rd_valid high before a falling edge");
    vin = level(cycle + 1);
    if (!running_ref) begin
      foreach (last_in_cell[c]) if (last_in_cell[c] >= 0) valid_of[last_in_cell[c]] = 0;
    end else begin
      blocked = '0;
      if (held_ref)
        for (int k = 0; k < 3; k++) if (hold_left[k]) blocked[cell_of[hold_sample[k]]] = 1'b1;
      if (tail_cell >= 0) blocked[tail_cell] = 1'b1;
      next = (ptr_ref + 4) % 16;
      for (int step = 4; step >= 1; step--)
        if (!blocked[(ptr_ref + step) % 16]) next = (ptr_ref + step) % 16;
      ptr_ref = next;
      n = cycle + 2;    // on wsel now, latched at the next rising edge, sampled at the one after
      if (last_in_cell[next] >= 0) begin
        valid_of[last_in_cell[next]] = 0;
        overwritten_by[last_in_cell[next]] = n;
      end
      last_in_cell[next] = n;
      cell_of[n] = next;
      valid_of[n] = 1;
      ready_of[n] = ready_ref;
    end
    tail_cell = -1;
  end

  // ---- stimulus ----
  // Every wait ends 1 ns after a rising edge, once the reference has taken that edge.
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  // inputs change 2 ns after a falling edge
  task automatic at_fall();
    @(negedge clk);
    #2;
  endtask

  // a trigger at the next rising edge; returns after trig_lost has answered it
  task automatic fire(input int code);
    at_fall();
    lat = 4'(code);
    trig = 1'b1;
    at_fall();
    trig = 1'b0;
  endtask

  // a trigger at rising edge t, when that is still ahead
  task automatic fire_at(input int t, input int code);
    to_edge(t - 1);
    fire(code);
  endtask

  task automatic wait_idle();
    int guard = 0;
    while (held_ref && guard < 1000) begin
      cycles(1);
      guard++;
    end
    cycles(1);
    check(guard < 1000, "reads_finish", "the held trigger was never read out");
  endtask

  // ready, and every sample of the longest latency written since
  task automatic wait_ready();
    int guard = 0;
    while (!ready_ref && guard < 1000) begin
      cycles(1);
      guard++;
    end
    cycles(16);
  endtask

  // just after rising edge n
  task automatic to_edge(input int n);
    while (cycle < n) cycles(1);
  endtask

  // the last accepted trigger was read whole and right
  function automatic bit last_good();
    return n_triggers > 0 && trig_reads[n_triggers - 1] == 3 && trig_good[n_triggers - 1];
  endfunction

  initial begin
    #2_000_000;
    $display("FAIL watchdog: the bench did not finish");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

  initial begin
    int run_edge, id, hold_id;
    bit found, edge_case;
    string name;

    // power-on reset: SLEEP, every output defined
    #1 rst_n = 1'b0;
    cycles(3);
    check((^{rd_valid, rd_addr, rd_idx, busy, ready, trig_lost}) !== 1'bx, "reset_outputs_known",
          $sformatf("%b %b %b %b %b %b", rd_valid, rd_addr, rd_idx, busy, ready, trig_lost));
    check(!busy && !ready && !rd_valid && !trig_lost, "reset_is_sleep");
    check(abs_r(vout) < 1e-6, "vout_sleep_level", $sformatf("vout %.6f V after reset", vout));
    at_fall();
    rst_n = 1'b1;
    cycles(2);

    // wake-up: triggers before ready are refused; ready after N_READY edges with run high
    at_fall();
    run = 1'b1;
    run_edge = cycle + 1;
    cycles(10);
    fire(6);
    check(trig_lost && last_reason == "not_ready", "trig_lost_before_ready", last_reason);
    to_edge(run_edge + N_READY - 2);
    check(!ready, "not_ready_before_count", $sformatf("ready %0d edges after run", cycle - run_edge + 1));
    to_edge(run_edge + N_READY - 1);
    check(ready, "ready_after_count", $sformatf("not ready %0d edges after run", cycle - run_edge + 1));
    // the oldest sample of L = 12 was written before ready
    fire(12);
    check(trig_lost && last_reason == "before_ready", "trig_lost_samples_before_ready", last_reason);
    cycles(16);

    // every latency code; 0-3 and 13-15 clamp to 4 and 12. Each trigger waits until the 16 cells
    // have turned since the last hold, so that none of its samples is overwritten
    for (int code = 0; code < 16; code++) begin
      check(abs_r(vout - dut.v_mid) < 1e-6, "vout_idle_reset_level", $sformatf("vout %.6f V", vout));
      fire(code);
      check(!trig_lost && last_reason == "", "trigger_accepted", $sformatf("code %0d refused: %s", code, last_reason));
      wait_idle();
      if (code < 4) name = $sformatf("latency_code_%0d_clamped_to_4", code);
      else if (code > 12) name = $sformatf("latency_code_%0d_clamped_to_12", code);
      else name = $sformatf("latency_code_%0d", code);
      check(last_good() && trig_code[n_triggers - 1] == code, name);
      cycles(16);
    end

    // refusals while busy: in the hold's first read, in its last, at its last edge
    fire(6);
    id = n_triggers - 1;
    fire(8);
    check(trig_lost && last_reason == "busy", "trig_lost_while_busy_first_read", last_reason);
    cycles(5);
    fire(8);
    check(trig_lost && last_reason == "busy", "trig_lost_while_busy_last_read", last_reason);
    // trig high for two edges: the last read's own edge, then the first free one
    to_edge(slot_start + 3);
    at_fall();
    lat = 4'd8;
    trig = 1'b1;
    at_fall();
    check(trig_lost && last_reason == "busy" && slot_ref == 2 && !held_ref, "trig_lost_at_last_read_edge", last_reason);
    at_fall();
    trig = 1'b0;
    check(!trig_lost && held_ref, "trigger_taken_right_after_busy", last_reason);
    check(trig_reads[id] == 3 && trig_good[id], "reads_unaffected_by_refused_triggers");
    wait_idle();

    // rd_en low: the reads wait and nothing is lost; meanwhile the pointer skips the held cells
    at_fall();
    rd_en = 1'b0;
    fire(6);
    hold_id = n_triggers - 1;
    cycles(40);
    check(busy && trig_reads[hold_id] == 0 && !rd_valid, "rd_en_low_reads_wait");
    at_fall();
    rd_en = 1'b1;
    wait_idle();
    check(last_good(), "rd_en_low_nothing_lost");
    check(last_good(), "held_cells_not_overwritten");
    // samples written while all three of those cells were held (the first is released half a
    // cycle after its read, 8 cycles before the last read ends), read back from other cells
    fire_at(slot_start + 4 + 3, 10);
    wait_idle();
    found = last_good();
    for (int k = 0; k < 3; k++)
      for (int j = 0; j < 3; j++) found &= read_cells[n_triggers - 1][k] != read_cells[hold_id][j];
    check(found, "pointer_skips_held_cells", $sformatf("reads %0d good %b cells %0d %0d %0d, held %0d %0d %0d, %s", trig_reads[n_triggers - 1], trig_good[n_triggers - 1], read_cells[n_triggers - 1][0], read_cells[n_triggers - 1][1], read_cells[n_triggers - 1][2], read_cells[hold_id][0], read_cells[hold_id][1], read_cells[hold_id][2], last_reason));

    // an overwritten sample: after a long hold only 13 cells turned, so a trigger at the largest
    // latency soon after it finds its oldest samples' cells written again
    found = 0;
    for (int delay = 0; delay < 4 && !found; delay++) begin
      at_fall();
      rd_en = 1'b0;
      fire(6);
      cycles(30);
      at_fall();
      rd_en = 1'b1;
      wait_idle();
      cycles(delay);
      fire(12);
      found = trig_lost && last_reason == "overwritten";
      wait_idle();
    end
    check(found, "trig_lost_overwritten");

    // the closest case: a sample whose cell went back on wsel at the falling edge just before the
    // trigger. The second read waits with rd_en low, so 14 cells turn; a trigger at L = 12 on the
    // first free edge then finds its oldest sample's cell just taken, if the second read's cell,
    // released meanwhile, did not come round first (it depends on the pointer's phase)
    edge_case = 0;
    for (int stall = 20; stall < 34 && !edge_case; stall++) begin
      fire(6);
      to_edge(slot_start + 3);
      at_fall();
      rd_en = 1'b0;
      cycles(stall);
      at_fall();
      rd_en = 1'b1;
      while (!(slot_ref == 2 && slot_on)) cycles(1);
      to_edge(slot_start + 4);
      at_fall();
      lat = 4'd12;
      trig = 1'b1;
      at_fall();
      trig = 1'b0;
      if (trig_lost && last_reason == "overwritten") begin
        edge_case = 1;
        for (int n = cycle - 13; n <= cycle - 11; n++)
          if (!valid_of[n] && overwritten_by[n] != cycle + 1) edge_case = 0;
      end
      wait_idle();
      cycles(16);
    end
    check(edge_case, "trig_lost_overwritten_at_last_write");

    // SLEEP during a hold: everything clears, nothing resumes
    at_fall();
    rd_en = 1'b0;
    fire(6);
    id = n_triggers - 1;
    cycles(5);
    at_fall();
    run = 1'b0;
    cycles(3);
    check(!busy && !ready && !rd_valid, "sleep_clears_hold");
    cycles(3);
    check(abs_r(vout) < 1e-6, "vout_sleep_level", $sformatf("vout %.6f V in SLEEP", vout));
    fire(6);
    check(trig_lost && last_reason == "sleep", "trig_lost_in_sleep", last_reason);
    at_fall();
    rd_en = 1'b1;
    run = 1'b1;
    cycles(20);
    check(trig_reads[id] == 0 && trig_dropped[id] && !busy, "no_stale_read_after_sleep");
    wait_ready();
    fire(6);
    wait_idle();
    check(last_good(), "reads_after_sleep_exit_hold");

    // SLEEP during a read (the second read, its readout out of reset)
    fire(6);
    id = n_triggers - 1;
    cycles(5);
    at_fall();
    run = 1'b0;
    cycles(2);
    check(!busy && !rd_valid && trig_reads[id] == 1 && trig_dropped[id], "sleep_clears_read");
    cycles(4);
    check(abs_r(vout) < 1e-6, "vout_sleep_level", $sformatf("vout %.6f V in SLEEP", vout));
    at_fall();
    run = 1'b1;
    wait_ready();
    fire(6);
    wait_idle();
    check(last_good(), "reads_after_sleep_exit_read");

    // random triggers, latencies and rd_en, checked edge by edge against the reference
    for (int k = 0; k < 600; k++) begin
      at_fall();
      rd_en = $urandom_range(0, 9) != 0;
      if ($urandom_range(0, 5) == 0) begin
        lat = 4'($urandom_range(0, 15));
        trig = 1'b1;
        at_fall();
        trig = 1'b0;
      end
    end
    at_fall();
    rd_en = 1'b1;
    wait_idle();

    found = 1;
    for (int j = 0; j < n_triggers; j++) found &= trig_dropped[j] || (trig_reads[j] == 3 && trig_good[j]);
    check(found, "every_accepted_trigger_read");
    $display("triggers = %0d", n_triggers);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
