// =============================================================================
// tsearch_cosim.sv
// Register and transitions input search, one d_cosim library
// =============================================================================
// one d_cosim library a run, so the search sits beside the register
// (design notes, section 7)
module tsearch_cosim (
    input  logic [3:0]  din,     // {start, rst_n, cmp, clk}, as sar_cosim
    // Two outputs: ngspice's Verilator shim loses a port's bits above 32
    // (design notes, section 7). The Makefile checks vlnggen's port order.
    output logic [16:0] srch_v,  // {done, k, idx}
    output logic [21:0] dout_v   // sar_cosim's vector, bit for bit
);
  logic [21:0] reg_v;  // sar_cosim's output vector: {en, eoc, dout[7:0], ...}

  sar_cosim u_reg (
      .din   (din),
      .dout_v(reg_v)
  );

  tsearch u_search (
      .din   (reg_v[20:12]),  // {eoc, dout[7:0]}
      .dout_v(srch_v)
  );

  assign dout_v = reg_v;
endmodule
