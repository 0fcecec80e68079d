offset: converter offset at transition 1, by bisection (written by tools/gen_benches.py: edit the generator, not this deck)
* The input comes from benches/include/search.sv, bench equipment built
* into one d_cosim library with the register (benches/include/register_search.sp):
* eight bisection steps over -20 ... +30 mV for transition 1, then (gain only)
* eight over 255 LSB - 80 mV ... +80 mV for transition 255; it sets the next
* input at each EOC, 75 ns before the next sampling instant.
* The register runs in d_cosim with START high from reset: it converts
* back to back, one conversion every 500 ns; its outputs reach the macro
* through dac_bridge and the kit's buf_2 on VDDD. Bench conditions of the
* architecture, section 6: sources through their resistances, 1 ns clock edges.
* tools/quarc_meas.py offset reads offset.dat and prints the figures.
.include blocks/quarc.sp
.include benches/include/register_io.sp
.include benches/include/register_search.sp
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 50 $ the reference's source resistance
vcms vcms 0 {vcm}
rcm vcms vcm 1k $ the mid-scale source's resistance
rin vins vin 1k $ the input source's resistance
vclks clks 0 pulse(0 {vdd} 99.500n 1n 1n 24n 50n)
rclk clks clk 50 $ the clock source's resistance
vrstn rst_n 0 pwl(0 0 60n 0 61n {vdd})
vstart start 0 {vdd}
xreg clk rst_n start cmp samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vins vddd 0 sar_reg_search
xq vin vref vcm clk samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 cmp vdda 0 quarc
.tran 0.5n 4105n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vins) v(eoc) v(rst_top) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run
wrdata offset.dat v(vins) v(eoc) v(rst_top) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
