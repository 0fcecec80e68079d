// =============================================================================
// search_cosim.sv
// Register and offset/gain input search, one d_cosim library
// =============================================================================
// one d_cosim library a run, so the search sits beside the register
// (design notes, section 7)
module search_cosim (
    input  logic [3:0]  din,     // {start, rst_n, cmp, clk}, as sar_cosim
    output logic [31:0] dout_v
);
  logic [21:0] reg_v;  // sar_cosim's output vector: {en, eoc, dout[7:0], ...}
  logic [9:0]  srch;   // {done, phase, idx[7:0]}

  sar_cosim u_reg (
      .din   (din),
      .dout_v(reg_v)
  );

  // The search reads DOUT at EOC's rising edge: both are flops of one
  // falling-edge process, DOUT's update made first (Icarus and Verilator).
  search u_search (
      .din   (reg_v[20:12]),  // {eoc, dout[7:0]}
      .dout_v(srch)
  );

  // MSB first in benches/include/register_search.sp (d_cosim maps the k-th
  // node to bit msb - k); the low 22 bits are sar_cosim's vector, 32 in all
  assign dout_v = {srch, reg_v};
endmodule
