// Unit testbench of sca_ctrl: directed cases, then random triggers against a reference of which
// cell holds which sample. Prints "checks = N" and "failures = N".
`timescale 1ns / 1ps

module sca_ctrl_tb;

  localparam int N_READY = 74;
  localparam real PERIOD = 25.0;

  logic clk = 1'b0, rst_n = 1'b1, run = 1'b0, trig = 1'b0, rd_en = 1'b1;
  logic [3:0] lat = 4'd6;
  logic [15:0] wsel, rsel;
  logic ro_rst, pd, rd_valid, busy, ready, trig_lost;
  logic [3:0] rd_addr;
  logic [1:0] rd_idx;

  sca_ctrl #(.N_READY(N_READY)) dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int checks = 0, failures = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // reference: cycle count n at each rising edge, cell put on wsel for each sample
  int cycle = 0;
  localparam int CYCLES = 8192;
  int sample_cell [CYCLES];    // s(n) -> cell, from wsel seen at rising edge n-1; -1 for none
  int assigned_at [CYCLES];    // s(n) -> cycle whose falling edge put the cell on wsel (n - 2)
  initial for (int n = 0; n < CYCLES; n++) sample_cell[n] = -1;
  int run_cycle = -1;       // cycle at which running was taken
  int ready_cycle = -1;
  bit was_running = 0;

  function automatic int onehot_index(input logic [15:0] v);
    onehot_index = -1;
    for (int i = 0; i < 16; i++) if (v[i]) onehot_index = i;
  endfunction

  // expected outcome of a trigger at rising edge t with latency l
  function automatic bit intact(input int n, input int t);
    if (n < 0 || sample_cell[n] < 0) return 0;
    if (ready_cycle < 0 || assigned_at[n] < ready_cycle) return 0;
    // any later sample m <= t+1 reusing the cell breaks it
    for (int m = n + 1; m <= t + 1; m++)
      if (sample_cell[m] == sample_cell[n]) return 0;
    return 1;
  endfunction

  // continuous rules, at both edges just before they act
  always @(clk) begin
    #(PERIOD / 4);
    check((wsel & rsel) == 16'h0, "wsel and rsel overlap");
    check(busy || rsel == 16'h0, "rsel while not busy");
    check($countones(rsel) <= 1, "more than one rsel");
    check($countones(wsel) <= 1, "more than one wsel");
    check(rsel != 16'h0 || ro_rst, "readout out of reset with no cell selected");
    check(!rd_valid || rsel != 16'h0, "rd_valid with no cell selected");
    check(!pd || (wsel == 16'h0 && rsel == 16'h0 && !busy && !ready), "selects or state in SLEEP");
  end

  // rsel may only rise at a rising edge while ro_rst is on
  logic [15:0] rsel_before;
  always @(posedge clk) begin
    rsel_before = rsel;
    #1;
    if (rsel != rsel_before && rsel != 16'h0) check(ro_rst, "rsel rose with ro_rst off");
  end
  always @(negedge clk) begin
    rsel_before = rsel;
    #1;
    check(!(rsel != rsel_before && rsel != 16'h0), "rsel rose at a falling edge");
  end

  // sample bookkeeping and the expected read sequence
  int expect_cells [$];
  int expect_idx [$];
  bit pending_trig = 0;
  int trig_cycle;
  int trig_lat;
  always @(posedge clk) begin
    #0.1;
    cycle++;
    if (!pd && !was_running) begin
      run_cycle = cycle;
      ready_cycle = -1;
    end
    was_running = !pd;
    if (pd) ready_cycle = -1;
    if (ready && ready_cycle < 0) ready_cycle = cycle;
    if (wsel != 16'h0) begin
      sample_cell[cycle + 1] = onehot_index(wsel);
      assigned_at[cycle + 1] = cycle - 1;
    end
  end

  int reads_seen = 0;
  always @(posedge clk) begin
    // rd_valid falls at this edge: the read is complete
    if (rd_valid) begin
      reads_seen++;
      if (expect_cells.size() == 0) check(0, "read with no trigger outstanding");
      else begin
        check(rd_addr == expect_cells[0], $sformatf("rd_addr %0d, expected cell %0d", rd_addr, expect_cells[0]));
        check(rd_idx == expect_idx[0], $sformatf("rd_idx %0d, expected %0d", rd_idx, expect_idx[0]));
        void'(expect_cells.pop_front());
        void'(expect_idx.pop_front());
      end
    end
  end

  // a trigger at the next rising edge; checks acceptance against the reference
  task automatic fire(input int l_code);
    int l, t;
    bit expect_take, busy_before_edge;
    @(negedge clk);
    lat = 4'(l_code);
    trig = 1'b1;
    #1 busy_before_edge = busy;
    @(posedge clk);
    #0.2;
    t = cycle;
    l = l_code < 4 ? 4 : (l_code > 12 ? 12 : l_code);
    expect_take = !pd && ready_cycle >= 0 && ready_cycle < t && expect_cells.size() == 0
        && !busy_before_edge && intact(t - l - 1, t) && intact(t - l, t) && intact(t - l + 1, t);
    @(negedge clk);
    trig = 1'b0;
    check(trig_lost == !expect_take, $sformatf("trigger at cycle %0d, L=%0d: trig_lost=%0b, expected %0b",
                                               t, l, trig_lost, !expect_take));
    if (expect_take && !trig_lost)
      for (int k = 0; k < 3; k++) begin
        expect_cells.push_back(sample_cell[t - l - 1 + k]);
        expect_idx.push_back(k);
      end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic wait_idle();
    int guard = 0;
    while ((busy || expect_cells.size() != 0) && guard < 400) begin
      @(posedge clk);
      guard++;
    end
    check(guard < 400, "readout never finished");
  endtask

  // a bench that hangs fails
  initial begin
    #200_000;
    $display("FAIL: watchdog at %0t", $time);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

  initial begin
    // reset: SLEEP (rst_n starts high for a moment so that its fall is an event)
    #1 rst_n = 1'b0;
    cycles(3);
    check(pd && wsel == 0 && rsel == 0 && ro_rst && !busy && !ready && !rd_valid, "reset state is not SLEEP");
    rst_n = 1'b1;
    cycles(2);
    check(pd, "left SLEEP without run");

    // wake: triggers before ready are refused
    @(negedge clk) run = 1'b1;
    cycles(10);
    fire(6);
    check(!busy, "trigger accepted before ready");
    cycles(N_READY);
    check(ready, "not ready after N_READY cycles");
    cycles(10);

    // plain triggers, each latency code including clamped ones
    for (int code = 0; code < 16; code++) begin
      fire(code);
      if (code == 5) begin
        cycles(2);
        fire(5);    // while busy: refused
      end
      wait_idle();
      cycles(1);
    end

    // held cells with rd_en low, then release and an immediate trigger (L = 11): the cell of the
    // oldest sample is already back on wsel, so the trigger must be refused
    @(negedge clk) rd_en = 1'b0;
    fire(11);
    cycles(40);
    @(negedge clk) rd_en = 1'b1;
    wait_idle();
    for (int k = 0; k < 6; k++) fire(11);
    wait_idle();

    // run falls during a hold and during a read: everything clears, nothing resumes
    @(negedge clk) rd_en = 1'b0;
    fire(6);
    cycles(5);
    @(negedge clk) run = 1'b0;
    cycles(3);
    check(!busy && rsel == 0 && !ready && !rd_valid, "state kept through SLEEP (hold)");
    expect_cells.delete();
    expect_idx.delete();
    @(negedge clk) begin
      run = 1'b1;
      rd_en = 1'b1;
    end
    cycles(20);
    check(!rd_valid && !busy, "stale read resumed after SLEEP");
    cycles(N_READY);
    fire(6);
    cycles(6);
    @(negedge clk) run = 1'b0;
    cycles(2);
    check(!busy && rsel == 0 && !rd_valid, "state kept through SLEEP (read)");
    expect_cells.delete();
    expect_idx.delete();
    @(negedge clk) run = 1'b1;
    cycles(N_READY + 8);

    // random triggers, latencies and rd_en
    for (int k = 0; k < 400; k++) begin
      @(negedge clk) rd_en = ($urandom_range(0, 9) != 0);
      if ($urandom_range(0, 5) == 0) fire($urandom_range(0, 15));
    end
    @(negedge clk) rd_en = 1'b1;
    wait_idle();

    $display("reads = %0d", reads_seen);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
