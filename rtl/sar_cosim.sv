// sar_cosim: the register with one input vector and one output vector, for
// ngspice's d_cosim (Verilator, built by `make` with `ngspice vlnggen`).
// vlnggen orders ports its own way, so the wrapper has just these two.
//
// d_cosim maps the k-th node of an instance's input (or output) list to bit
// (msb - k) of the vector: the lists are written MSB first.
//   din[3:0]     = {start, rst_n, cmp, clk}
//                  instance input list: [start rst_n cmp clk]
//   dout_v[20:0] = {eoc, dout[7:0], b[7:0], drv_en, rst_y, rst_top, samp}
//                  instance output list: [eoc dout7 .. dout0 b7 .. b0
//                  drv_en rst_y rst_top samp]
// benches/include/register.sp holds the instance with these lists.
module sar_cosim (
    input  logic [3:0]  din,
    output logic [20:0] dout_v
);
  logic       samp, rst_top, rst_y, drv_en, eoc;
  logic [7:0] b, dout;

  sar u_sar (
      .clk    (din[0]),
      .cmp    (din[1]),
      .rst_n  (din[2]),
      .start  (din[3]),
      .samp   (samp),
      .rst_top(rst_top),
      .rst_y  (rst_y),
      .drv_en (drv_en),
      .b      (b),
      .dout   (dout),
      .eoc    (eoc)
  );

  assign dout_v = {eoc, dout, b, drv_en, rst_y, rst_top, samp};
endmodule
