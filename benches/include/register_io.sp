* ==============================================================================
* register_io.sp
* The register's analog side: bridges and output buffers
* ==============================================================================
* shared by register.sp, register_search.sp and register_tsearch.sp
.subckt sar_io clk rst_n start cmp en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vddd vssd
+ d_start d_rst_n d_cmp d_clk d_en d_eoc d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_drv_en d_rst_y d_rst_top d_samp
* inputs, at vdd/2
ain [start rst_n cmp clk] [d_start d_rst_n d_cmp d_clk] sar_io_in
.model sar_io_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
* outputs, 0 to vdd
aout [d_en d_samp d_rst_top d_rst_y d_drv_en d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ [p_en p_samp p_rst_top p_rst_y p_drv_en p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0] sar_io_out
aobs [d_eoc d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [eoc dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] sar_io_out
.model sar_io_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=0.2n t_fall=0.2n)
* output buffers to the macro, on vddd
xben   p_en      vssd vssd vddd vddd en      sky130_fd_sc_hd__buf_2
xbsamp p_samp    vssd vssd vddd vddd samp    sky130_fd_sc_hd__buf_2
xbrst  p_rst_top vssd vssd vddd vddd rst_top sky130_fd_sc_hd__buf_2
xbrsty p_rst_y   vssd vssd vddd vddd rst_y   sky130_fd_sc_hd__buf_2
xbdrv  p_drv_en  vssd vssd vddd vddd drv_en  sky130_fd_sc_hd__buf_2
xbb7   p_b7      vssd vssd vddd vddd b7      sky130_fd_sc_hd__buf_2
xbb6   p_b6      vssd vssd vddd vddd b6      sky130_fd_sc_hd__buf_2
xbb5   p_b5      vssd vssd vddd vddd b5      sky130_fd_sc_hd__buf_2
xbb4   p_b4      vssd vssd vddd vddd b4      sky130_fd_sc_hd__buf_2
xbb3   p_b3      vssd vssd vddd vddd b3      sky130_fd_sc_hd__buf_2
xbb2   p_b2      vssd vssd vddd vddd b2      sky130_fd_sc_hd__buf_2
xbb1   p_b1      vssd vssd vddd vddd b1      sky130_fd_sc_hd__buf_2
xbb0   p_b0      vssd vssd vddd vddd b0      sky130_fd_sc_hd__buf_2
.ends sar_io
