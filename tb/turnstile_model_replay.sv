// Replay of a transistor bench's stimulus on the model. +stim=FILE holds lines `t_ns name value`
// in time order (vin, rst_n, run, trig, lat, rd_en; `#` starts a comment): vin's points are
// joined linearly, the others are steps, low until the file sets them. The clock is the decks'
// own: rising edges at 12.75 + 25k ns, 50 % duty. Prints `read T_NS ADDR IDX VOUT_V` at each
// falling edge of rd_valid, and with +selects every change of the logic's bits into the analog.
// N_READY is set with -P (the channel decks run 22).
`timescale 1ns / 1ps

module turnstile_model_replay #(parameter int N_READY = 74);

  localparam real PERIOD = 25.0;
  localparam real FIRST_RISE = 12.75;
  localparam real VIN_GRID = 0.25;    // vin is driven on this grid between its points

  real vin = 0.0, vout;
  logic clk = 1'b0, rst_n, run = 1'b0, trig = 1'b0, rd_en = 1'b0;
  logic [3:0] lat = 4'd0;
  logic rd_valid, busy, ready, trig_lost;
  logic [3:0] rd_addr;
  logic [1:0] rd_idx;

  turnstile_model #(.N_READY(N_READY)) dut (.*);

  // the stimulus, read whole at time 0
  localparam int RST_N = 0, RUN = 1, TRIG = 2, LAT = 3, RD_EN = 4;
  real vin_t [$], vin_v [$], step_t [$], step_v [$];
  int step_pin [$];
  real stop_ns = 0.0;

  initial begin
    string file, line, name;
    real t, v, last_t;
    int fd, n, k, line_no;
    if (!$value$plusargs("stim=%s", file)) $fatal(1, "turnstile_model_replay: no +stim=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "turnstile_model_replay: cannot open %s", file);
    line_no = 0;
    last_t = 0.0;
    while ($fgets(line, fd) != 0) begin
      line_no++;
      k = 0;
      while (k < line.len() && line[k] != "#") k++;
      line = line.substr(0, k - 1);
      name = "";
      n = $sscanf(line, "%f %s %f", t, name, v);
      if (n <= 0) continue;
      if (n != 3) $fatal(1, "%s line %0d: expected `t_ns name value`", file, line_no);
      if (t < last_t) $fatal(1, "%s line %0d: time goes back", file, line_no);
      last_t = t;
      if (name == "vin") begin
        vin_t.push_back(t);
        vin_v.push_back(v);
      end else begin
        if (name == "rst_n") step_pin.push_back(RST_N);
        else if (name == "run") step_pin.push_back(RUN);
        else if (name == "trig") step_pin.push_back(TRIG);
        else if (name == "lat") step_pin.push_back(LAT);
        else if (name == "rd_en") step_pin.push_back(RD_EN);
        else $fatal(1, "%s line %0d: unknown input %s", file, line_no, name);
        step_t.push_back(t);
        step_v.push_back(v);
      end
    end
    $fclose(fd);
    stop_ns = last_t;
    if (stop_ns <= 0.0) $fatal(1, "%s: no stimulus", file);
    if (vin_v.size() > 0) vin = vin_v[0];
    rst_n = 1'b0;    // from unknown to low: the logic's reset is an event at time 0
    fork
      drive_steps();
      drive_vin();
    join_none
    #(stop_ns);
    $finish;
  end

  task automatic drive_steps();
    for (int i = 0; i < step_t.size(); i++) begin
      if (step_t[i] > $realtime) #(step_t[i] - $realtime);
      case (step_pin[i])
        RST_N: rst_n = step_v[i] != 0.0;
        RUN:   run = step_v[i] != 0.0;
        TRIG:  trig = step_v[i] != 0.0;
        RD_EN: rd_en = step_v[i] != 0.0;
        LAT:   lat = 4'($rtoi(step_v[i]));
      endcase
    end
  endtask

  // each point, and the line between points on a fine grid, so that the model's history holds
  // the waveform near every sampling instant. The model sees only changes of vin, so a point
  // that ends a flat stretch is nudged by 1 pV: without it a ramp that follows would be joined
  // to the start of the flat stretch.
  task automatic drive_vin();
    for (int i = 0; i < vin_t.size(); i++) begin
      if (i > 0)
        for (real t = vin_t[i - 1] + VIN_GRID; t < vin_t[i]; t += VIN_GRID) begin
          #(t - $realtime);
          vin = vin_v[i - 1] + (vin_v[i] - vin_v[i - 1]) * (t - vin_t[i - 1]) / (vin_t[i] - vin_t[i - 1]);
        end
      if (vin_t[i] > $realtime) #(vin_t[i] - $realtime);
      if (vin_v[i] != vin) vin = vin_v[i];
      else vin = vin_v[i] + 1e-12;
    end
  endtask

  // clock: low at 0, rising edges at 12.75 + 25k ns
  initial begin
    #(FIRST_RISE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // +selects: every change of the logic's bits into the analog, for a deck that drives the
  // channel's analog part with them (`sel T_NS WSEL RSEL RO_RST PD`, selects in hex)
  bit show_selects = 1'b0;
  initial show_selects = $test$plusargs("selects");
  always @(dut.wsel or dut.rsel or dut.ro_rst or dut.pd)
    if (show_selects)
      $display("sel %.4f %h %h %b %b", $realtime, dut.wsel, dut.rsel, dut.ro_rst, dut.pd);

  // a read is complete where rd_valid falls (x to 0 at reset is not one)
  logic valid_before = 1'b0;
  always @(rd_valid) begin
    if (valid_before === 1'b1 && rd_valid === 1'b0)
      $display("read %.4f %0d %0d %.6f", $realtime, rd_addr, rd_idx, vout);
    valid_before = rd_valid;
  end

endmodule
