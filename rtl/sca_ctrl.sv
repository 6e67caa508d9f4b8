// Control of one turnstile-sca channel, at vddl.
//
// In RUN the write pointer puts the next free cell on wsel at every clk falling edge; the cell is
// latched in the phase gap after the next rising edge and sampled at the rising edge after that.
// A shift register remembers which cell holds each of the last 15 samples and whether it is still
// intact. A trigger at clk rising edge T holds the cells of s(T-L-1), s(T-L), s(T-L+1) and reads
// them in three self-ending four-cycle slots; anything it cannot honour raises trig_lost instead.
`timescale 1ns / 1ps

module sca_ctrl #(
    parameter int N_READY = 74
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        trig,
    input  logic [3:0]  lat,
    input  logic        rd_en,
    output logic [15:0] wsel,
    output logic [15:0] rsel,
    output logic        ro_rst,
    output logic        pd,
    output logic        rd_valid,
    output logic [3:0]  rd_addr,
    output logic [1:0]  rd_idx,
    output logic        busy,
    output logic        ready,
    output logic        trig_lost
);

  localparam int DEPTH = 15;  // s(T+1) back to s(T-13), enough for L = 12

  // mode
  logic running;
  logic [6:0] wake_count;

  // write side, clk falling edge
  logic [3:0]  pointer;
  logic [15:0] write_select;
  logic [3:0]  history_cell [DEPTH];
  logic [DEPTH-1:0] history_valid;
  logic [DEPTH-1:0] history_ready;
  logic [15:0] rsel_tail;

  // read side, clk rising edge
  logic        busy_held;
  logic        slot_active;
  logic [1:0]  slot_cycle;
  logic [1:0]  slot;
  logic [3:0]  hold_cell [3];
  logic [2:0]  hold_left;
  logic [15:0] rsel_lead;
  logic        valid_window;
  logic        readout_reset;

  logic [3:0] latency;
  always_comb begin
    if (lat < 4'd4) latency = 4'd4;
    else if (lat > 4'd12) latency = 4'd12;
    else latency = lat;
  end

  // cells that may not be put on wsel: held for a trigger, or still read-selected
  logic [15:0] blocked;
  always_comb begin
    blocked = rsel_tail | rsel_lead;
    for (int i = 0; i < 3; i++)
      if (hold_left[i]) blocked[hold_cell[i]] = 1'b1;
  end

  // At most three cells are blocked, so one of the next four is free.
  logic [3:0] next_cell;
  always_comb begin
    next_cell = pointer + 4'd4;
    for (int step = 4; step >= 1; step--)
      if (!blocked[4'(pointer + 4'(step))]) next_cell = 4'(pointer + 4'(step));
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) running <= 1'b0;
    else running <= run;

  assign pd = !running;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wake_count <= '0;
      ready <= 1'b0;
    end else if (!run) begin
      wake_count <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      wake_count <= wake_count + 7'd1;
      ready <= (wake_count + 7'd1 >= 7'(N_READY));
    end

  // Write pointer and history. A sample's valid bit is cleared as soon as its cell goes back on
  // wsel, because from then on the cell is committed to a newer sample.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      pointer <= '0;
      write_select <= '0;
      history_valid <= '0;
      history_ready <= '0;
      for (int j = 0; j < DEPTH; j++) history_cell[j] <= '0;
    end else if (!running) begin
      write_select <= '0;
      history_valid <= '0;
      history_ready <= '0;
    end else begin
      pointer <= next_cell;
      write_select <= 16'b1 << next_cell;
      history_cell[0] <= next_cell;
      history_valid[0] <= 1'b1;
      history_ready[0] <= ready;
      for (int j = 1; j < DEPTH; j++) begin
        history_cell[j] <= history_cell[j-1];
        history_valid[j] <= history_valid[j-1] && (history_cell[j-1] != next_cell);
        history_ready[j] <= history_ready[j-1];
      end
    end

  // trigger acceptance: after the falling edge at T-1/2, history_cell[j] holds s(T+1-j)
  logic [3:0] pre_j, peak_j, post_j;
  logic take;
  always_comb begin
    post_j = latency;
    peak_j = latency + 4'd1;
    pre_j = latency + 4'd2;
    take = running && ready && !busy_held && (rsel_tail == '0)
        && history_valid[pre_j] && history_valid[peak_j] && history_valid[post_j]
        && history_ready[pre_j] && history_ready[peak_j] && history_ready[post_j];
  end

  // Read slots. Cycle 0 of a slot starts at a rising edge with rd_en high; rsel rises at the
  // rising edge of cycle 1, while ro_rst is still on and the read phase is still open, and falls
  // half a cycle after the slot, together with ro_rst coming back on.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy_held <= 1'b0;
      slot_active <= 1'b0;
      slot_cycle <= '0;
      slot <= '0;
      hold_left <= '0;
      rsel_lead <= '0;
      rd_addr <= '0;
      rd_idx <= '0;
      trig_lost <= 1'b0;
      for (int i = 0; i < 3; i++) hold_cell[i] <= '0;
    end else if (!run) begin
      busy_held <= 1'b0;
      slot_active <= 1'b0;
      slot_cycle <= '0;
      slot <= '0;
      hold_left <= '0;
      rsel_lead <= '0;
      trig_lost <= trig;
    end else begin
      trig_lost <= trig && !take;
      if (trig && take) begin
        busy_held <= 1'b1;
        hold_cell[0] <= history_cell[pre_j];
        hold_cell[1] <= history_cell[peak_j];
        hold_cell[2] <= history_cell[post_j];
        hold_left <= 3'b111;
        slot <= 2'd0;
        slot_cycle <= 2'd0;
        slot_active <= rd_en;
      end else if (busy_held) begin
        if (!slot_active) begin
          slot_cycle <= 2'd0;
          slot_active <= rd_en;
        end else if (slot_cycle == 2'd0) begin
          slot_cycle <= 2'd1;
          rsel_lead <= 16'b1 << hold_cell[slot];
          rd_addr <= hold_cell[slot];
          rd_idx <= slot;
        end else if (slot_cycle != 2'd3) begin
          slot_cycle <= slot_cycle + 2'd1;
        end else begin
          rsel_lead <= '0;
          hold_left[slot] <= 1'b0;
          slot_cycle <= 2'd0;
          if (slot == 2'd2) begin
            busy_held <= 1'b0;
            slot_active <= 1'b0;
          end else begin
            slot <= slot + 2'd1;
            slot_active <= rd_en;
          end
        end
      end
    end

  // half-cycle edges of the slot
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      rsel_tail <= '0;
      readout_reset <= 1'b1;
      valid_window <= 1'b0;
    end else begin
      rsel_tail <= rsel_lead;
      readout_reset <= !(slot_active && slot_cycle != 2'd0);
      valid_window <= slot_active && slot_cycle == 2'd3;
    end

  // SLEEP takes the selects away at the same edge as pd
  assign wsel = write_select & {16{running}};
  assign rsel = (rsel_lead | rsel_tail) & {16{running}};
  assign ro_rst = readout_reset || !running;
  assign rd_valid = valid_window && slot_active && slot_cycle == 2'd3;
  assign busy = running && (busy_held || rsel_tail != '0);

endmodule
