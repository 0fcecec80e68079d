// tsearch_cosim: the register (rtl/sar.sv in its own wrapper rtl/sar_cosim.sv,
// the product's) and the transitions bench's input search
// (benches/include/tsearch.sv, bench equipment) in one library for ngspice's
// d_cosim, built by `make` with `ngspice vlnggen` (Verilator). One ngspice run
// loads one d_cosim library only, so the search lives beside the register
// here and reads EOC and DOUT digitally, as in search_cosim.
//
// d_cosim maps the k-th node of an instance's input (or output) list to bit
// (msb - k) of the vector: the lists are written MSB first.
//   din[3:0]     = {start, rst_n, cmp, clk}, as sar_cosim
//   dout_v[20:0] = {eoc, dout[7:0], b[7:0], drv_en, rst_y, rst_top, samp},
//                  sar_cosim's output vector, bit for bit
//   srch_v[16:0] = {done, k[7:0], idx[7:0]}
// Two output vectors, not one: ngspice's Verilator shim reads each port
// through a 32-bit int mask (1 << bit), so a port of more than 32 bits
// loses its upper bits (tried: a 38-bit vector scrambled the register's
// outputs). vlnggen lists the ports in the order of Verilator's header,
// which the Makefile checks (outputs.h: srch_v, then dout_v) before the
// library is used; benches/include/register_tsearch.sp holds the instance
// with its nodes in that order.
module tsearch_cosim (
    input  logic [3:0]  din,
    output logic [16:0] srch_v,
    output logic [20:0] dout_v
);
  logic [20:0] reg_v;  // sar_cosim's output vector: {eoc, dout[7:0], ...}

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
