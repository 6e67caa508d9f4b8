// Reset test of sca_ctrl: from an unknown power-up state, rst_n alone must define every output,
// and they must stay defined through reset release and a wake-up. Prints "x_outputs = N".
`timescale 1ns / 1ps

module sca_ctrl_reset_tb;

  logic clk, rst_n, run = 1'b0, trig = 1'b0, rd_en = 1'b1;
  logic [3:0] lat = 4'd6;
  logic [15:0] wsel, rsel;
  logic ro_rst, pd, rd_valid, busy, ready, trig_lost;
  logic [3:0] rd_addr;
  logic [1:0] rd_idx;

  sca_ctrl dut (.*);

  int x_outputs = 0;
  task automatic count(input string when);
    logic [47:0] all;
    all = {wsel, rsel, ro_rst, pd, rd_valid, busy, ready, trig_lost, rd_addr, rd_idx};
    for (int i = 0; i < 48; i++)
      if ($isunknown(all[i])) x_outputs++;
    if ($isunknown(all)) $display("unknown output bits %b %s", all, when);
  endtask

  initial begin
    // clock stopped and unknown, reset asserted: the asynchronous reset alone
    clk = 1'bx;
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #1 count("with reset asserted and no clock");
    clk = 1'b0;
    repeat (4) #12.5 clk = !clk;
    count("after clocks in reset");
    rst_n = 1'b1;
    repeat (4) #12.5 clk = !clk;
    count("after reset release");
    run = 1'b1;
    repeat (200) begin
      #12.5 clk = !clk;
      if (clk) count("in RUN");
    end
    trig = 1'b1;
    repeat (2) #12.5 clk = !clk;
    trig = 1'b0;
    repeat (40) begin
      #12.5 clk = !clk;
      if (clk) count("reading");
    end
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
