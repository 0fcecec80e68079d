* ==============================================================================
* register.sp
* The register (rtl/sar.sv) in d_cosim, for decks
* ==============================================================================
* analog side in register_io.sp (design notes, section 12.17)
.subckt sar_reg clk rst_n start cmp en samp rst_top rst_y drv_en
+ b7 b6 b5 b4 b3 b2 b1 b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vddd vssd
* bridges and output buffers
xio clk rst_n start cmp en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vddd vssd
+ d_start d_rst_n d_cmp d_clk d_en d_eoc d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_drv_en d_rst_y d_rst_top d_samp sar_io
* d_cosim takes a list's first node as the vector's MSB.
areg [d_start d_rst_n d_cmp d_clk]
+ [d_en d_eoc d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_drv_en d_rst_y d_rst_top d_samp] sar_reg_rtl
* $ROOT: the project's root, which signoff writes in
.model sar_reg_rtl d_cosim(simulation="$ROOT/build/rtl/sar_cosim.so" delay=0.1n)
.ends sar_reg
