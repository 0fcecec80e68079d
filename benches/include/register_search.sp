* ==============================================================================
* register_search.sp
* Register with the offset and gain input search
* ==============================================================================
* One d_cosim library a run: two in one ngspice run crash (design notes,
* section 7), so the register and the search share search_cosim.so.
.subckt sar_reg_search clk rst_n start cmp en samp rst_top rst_y drv_en
+ b7 b6 b5 b4 b3 b2 b1 b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vins vddd vssd
* bridges and output buffers
xio clk rst_n start cmp en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vddd vssd
+ d_start d_rst_n d_cmp d_clk d_en d_eoc d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_drv_en d_rst_y d_rst_top d_samp sar_io
* d_cosim takes a list's first node as the vector's MSB.
areg [d_start d_rst_n d_cmp d_clk]
+ [s_done s_ph s7 s6 s5 s4 s3 s2 s1 s0
+ d_en d_eoc d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_drv_en d_rst_y d_rst_top d_samp] srg_rtl
.model srg_rtl d_cosim(simulation="$ROOT/build/bench/search_cosim.so" delay=0.1n)
* --- the search's input voltage (bench equipment) -----------------------------
* phase 0 about transition 1, phase 1 about transition 255
asrch [s_ph s7 s6 s5 s4 s3 s2 s1 s0] [a_ph a7 a6 a5 a4 a3 a2 a1 a0] srg_srch
.model srg_srch dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n)
bvs vins vssd v = (1-u(v(a_ph)-0.5))*({-0.020} + {0.05/256}*(128*u(v(a7)-0.5) + 64*u(v(a6)-0.5)
+ + 32*u(v(a5)-0.5) + 16*u(v(a4)-0.5) + 8*u(v(a3)-0.5) + 4*u(v(a2)-0.5) + 2*u(v(a1)-0.5) + u(v(a0)-0.5)))
+ + u(v(a_ph)-0.5)*({255*vref/256-0.080} + {0.16/256}*(128*u(v(a7)-0.5) + 64*u(v(a6)-0.5)
+ + 32*u(v(a5)-0.5) + 16*u(v(a4)-0.5) + 8*u(v(a3)-0.5) + 4*u(v(a2)-0.5) + 2*u(v(a1)-0.5) + u(v(a0)-0.5)))
.ends sar_reg_search
