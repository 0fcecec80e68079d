* ==============================================================================
* transitions.sp
* Bisected transitions near codes 16, 128, 240, both ends
* ==============================================================================
* Written by tools/gen_benches.py; edit the generator, not this deck
.include blocks/comparator.sp
.include blocks/quarc.sp
* the register in d_cosim, its bridges and the kit's buf_2 on VDDD
.include benches/include/register_io.sp
.include benches/include/register_tsearch.sp

* --- supplies and sources -----------------------------------------------------
vdda  vdda  0    {vdd}
vddd  vddd  0    {vdd}
vrefs vrefs 0    {vref}
rref  vrefs vref 50 $ the reference's source resistance
vcms  vcms  0    {vcm}
rcm   vcms  vcm  1k $ the mid-scale source's resistance
* no input source: the search beside the register drives vins (tsearch.sv)
rin   vins  vin  1k $ the input source's resistance
vclks clks 0 pulse(0 {vdd} 99.500n 1n 1n 24n 50n)
rclk  clks  clk  50 $ the clock source's resistance

* --- register -----------------------------------------------------------------
vrstn rst_n 0 pwl(0 0 60n 0 61n {vdd})
vstart start 0 {vdd} $ START high: back to back from reset
xreg clk rst_n start cmp en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vins vddd 0 sar_reg_tsearch

* --- macro --------------------------------------------------------------------
xq vin vref vcm clk en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 cmp vdda 0 quarc

* --- analysis -----------------------------------------------------------------
* waveforms for tools/quarc_meas.py transitions (transitions.dat)
.tran 0.5n 44105n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vins) v(eoc) v(rst_top) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run
wrdata transitions.dat v(vins) v(eoc) v(rst_top) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
