// search_cosim: the register (rtl/sar.sv in its own wrapper rtl/sar_cosim.sv,
// the product's) and the offset
// and gain benches' input search (benches/include/search.sv, bench
// equipment) in one library for ngspice's d_cosim, built by `make` with
// `ngspice vlnggen` (Verilator). One ngspice run loads one d_cosim library
// only (two instances, of either simulator, crash it), so the search lives
// beside the register here and reads EOC and DOUT digitally.
//
// d_cosim maps the k-th node of an instance's input (or output) list to bit
// (msb - k) of the vector: the lists are written MSB first.
//   din[3:0]     = {start, rst_n, cmp, clk}, as sar_cosim
//                  instance input list: [start rst_n cmp clk]
//   dout_v[30:0] = {done, phase, idx[7:0],
//                   eoc, dout[7:0], b[7:0], drv_en, rst_y, rst_top, samp}
//                  instance output list: [done phase idx7 .. idx0 eoc
//                  dout7 .. dout0 b7 .. b0 drv_en rst_y rst_top samp]
// The low 21 bits are sar_cosim's output vector, bit for bit.
// benches/include/register_search.sp holds the instance with these lists.
//
// The search steps at each rising edge of EOC and reads DOUT there. DOUT
// and EOC are flip-flops of the same falling-edge process of the register,
// and DOUT's nonblocking update is made before EOC's, so the search reads
// the code that EOC posts (checked in Icarus and in Verilator).
module search_cosim (
    input  logic [3:0]  din,
    output logic [30:0] dout_v
);
  logic [20:0] reg_v;  // sar_cosim's output vector: {eoc, dout[7:0], ...}
  logic [9:0]  srch;   // {done, phase, idx[7:0]}

  sar_cosim u_reg (
      .din   (din),
      .dout_v(reg_v)
  );

  search u_search (
      .din   (reg_v[20:12]),  // {eoc, dout[7:0]}
      .dout_v(srch)
  );

  assign dout_v = {srch, reg_v};
endmodule
