// =============================================================================
// sar_cosim.sv
// The register with one vector a direction, for d_cosim
// =============================================================================
// vlnggen orders ports its own way: one input and one output vector only
module sar_cosim (
    input  logic [3:0]  din,     // {start, rst_n, cmp, clk}
    output logic [21:0] dout_v
);
  logic       en, samp, rst_top, rst_y, drv_en, eoc;
  logic [7:0] b, dout;

  sar u_sar (
      .clk    (din[0]),
      .cmp    (din[1]),
      .rst_n  (din[2]),
      .start  (din[3]),
      .en     (en),
      .samp   (samp),
      .rst_top(rst_top),
      .rst_y  (rst_y),
      .drv_en (drv_en),
      .b      (b),
      .dout   (dout),
      .eoc    (eoc)
  );

  // d_cosim maps an instance list's k-th node to bit msb - k, so
  // benches/include/register.sp lists both vectors MSB first
  assign dout_v = {en, eoc, dout, b, drv_en, rst_y, rst_top, samp};
endmodule
