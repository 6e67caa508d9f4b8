// sca_ctrl packed into vectors for ngspice's d_cosim. vlnggen lists a vector's bits from the
// most significant down, and Verilator orders ports by width, so the node lists in
// spice/turnstile.spice follow build/cosim/*_obj_dir/outputs.h (checked by the Makefile).
// The shim tests output bits with an int shift, so no vector is wider than 32 bits.
`timescale 1ns / 1ps

module sca_ctrl_cosim (
    input  logic [8:0]  in_vec,
    output logic [11:0] out_status,
    output logic [31:0] out_select
);

  sca_ctrl #(.N_READY(`N_READY)) ctrl (
      .clk      (in_vec[0]),
      .rst_n    (in_vec[1]),
      .run      (in_vec[2]),
      .trig     (in_vec[3]),
      .lat      (in_vec[7:4]),
      .rd_en    (in_vec[8]),
      .wsel     (out_select[15:0]),
      .rsel     (out_select[31:16]),
      .ro_rst   (out_status[0]),
      .pd       (out_status[1]),
      .rd_valid (out_status[2]),
      .rd_addr  (out_status[6:3]),
      .rd_idx   (out_status[8:7]),
      .busy     (out_status[9]),
      .ready    (out_status[10]),
      .trig_lost(out_status[11])
  );

endmodule
