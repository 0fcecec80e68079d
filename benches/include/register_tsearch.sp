* ==============================================================================
* register_tsearch.sp
* Register with the transitions bench's input search
* ==============================================================================
* One d_cosim library a run: two in one ngspice run crash (design notes,
* section 7), so the register and the search share tsearch_cosim.so.
.subckt sar_reg_tsearch clk rst_n start cmp en samp rst_top rst_y drv_en
+ b7 b6 b5 b4 b3 b2 b1 b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vins vddd vssd
* bridges and output buffers
xio clk rst_n start cmp en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vddd vssd
+ d_start d_rst_n d_cmp d_clk d_en d_eoc d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_drv_en d_rst_y d_rst_top d_samp sar_io
* Keep the outputs as two vectors, srch_v then dout_v: a d_cosim port
* wider than 32 bits scrambles its bits (design notes, section 7).
areg [d_start d_rst_n d_cmp d_clk]
+ [s_done k7 k6 k5 k4 k3 k2 k1 k0 s7 s6 s5 s4 s3 s2 s1 s0
+ d_en d_eoc d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_drv_en d_rst_y d_rst_top d_samp] str_rtl
.model str_rtl d_cosim(simulation="$ROOT/build/tbench/tsearch_cosim.so" delay=0.1n)
* --- the search's input voltage (bench equipment) -----------------------------
* vins = (k - 2 + idx/64) VREF/256
asrch [k7 k6 k5 k4 k3 k2 k1 k0 s7 s6 s5 s4 s3 s2 s1 s0]
+ [ak7 ak6 ak5 ak4 ak3 ak2 ak1 ak0 a7 a6 a5 a4 a3 a2 a1 a0] str_srch
.model str_srch dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n)
bvs vins vssd v = {vref/256}*(128*u(v(ak7)-0.5) + 64*u(v(ak6)-0.5) + 32*u(v(ak5)-0.5)
+ + 16*u(v(ak4)-0.5) + 8*u(v(ak3)-0.5) + 4*u(v(ak2)-0.5) + 2*u(v(ak1)-0.5) + u(v(ak0)-0.5) - 2
+ + (128*u(v(a7)-0.5) + 64*u(v(a6)-0.5) + 32*u(v(a5)-0.5) + 16*u(v(a4)-0.5)
+ + 8*u(v(a3)-0.5) + 4*u(v(a2)-0.5) + 2*u(v(a1)-0.5) + u(v(a0)-0.5))/64)
.ends sar_reg_tsearch
