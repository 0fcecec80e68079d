* ==============================================================================
* convert.sp
* Sixteen DC inputs: code error, power, range of Y
* ==============================================================================
* Written by tools/gen_benches.py; edit the generator, not this deck
.include blocks/comparator.sp
.include blocks/quarc.sp
* the register in d_cosim, its bridges and the kit's buf_2 on VDDD
.include benches/include/register_io.sp
.include benches/include/register.sp

* --- supplies and sources -----------------------------------------------------
vdda  vdda  0    {vdd}
vddd  vddd  0    {vdd}
vrefs vrefs 0    {vref}
rref  vrefs vref 50 $ the reference's source resistance
vcms  vcms  0    {vcm}
rcm   vcms  vcm  1k $ the mid-scale source's resistance
* DC inputs in LSB, each from mid-way through the conversion before its own
vins vins 0 pwl( 0 {0.4*vref/256} 400n {0.4*vref/256} 401n {255.6*vref/256} 900n {255.6*vref/256}
+ 901n {15.5*vref/256} 1400n {15.5*vref/256} 1401n {239.5*vref/256} 1900n {239.5*vref/256} 1901n
+ {16.5*vref/256} 2400n {16.5*vref/256} 2401n {240.5*vref/256} 2900n {240.5*vref/256} 2901n
+ {63.3*vref/256} 3400n {63.3*vref/256} 3401n {191.7*vref/256} 3900n {191.7*vref/256} 3901n
+ {127.5*vref/256} 4400n {127.5*vref/256} 4401n {31.2*vref/256} 4900n {31.2*vref/256} 4901n
+ {128.5*vref/256} 5400n {128.5*vref/256} 5401n {223.8*vref/256} 5900n {223.8*vref/256} 5901n
+ {96.4*vref/256} 6400n {96.4*vref/256} 6401n {160.6*vref/256} 6900n {160.6*vref/256} 6901n
+ {4.2*vref/256} 7400n {4.2*vref/256} 7401n {200.2*vref/256})
rin   vins  vin  1k $ the input source's resistance
vclks clks 0 pulse(0 {vdd} 99.500n 1n 1n 24n 50n)
rclk  clks  clk  50 $ the clock source's resistance

* --- register -----------------------------------------------------------------
vrstn rst_n 0 pwl(0 0 60n 0 61n {vdd})
vstart start 0 {vdd} $ START high: back to back from reset
xreg clk rst_n start cmp en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vddd 0 sar_reg

* --- macro --------------------------------------------------------------------
xq vin vref vcm clk en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 cmp vdda 0 quarc

* --- analysis -----------------------------------------------------------------
* waveforms for tools/quarc_meas.py convert (convert.dat)
.tran 0.5n 8105n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vins) v(eoc) v(rst_top) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xq.xcore.y) v(xq.x) v(xq.xr) v(clk) v(cmp) v(samp) v(rst_y) v(drv_en) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(vdda) v(vrefs) v(vcms) i(vdda) i(vrefs) i(vcms)
run
let p_vdda = -v(vdda)*i(vdda)
let p_vref = -v(vrefs)*i(vrefs)
let p_vcm = -v(vcms)*i(vcms)
wrdata convert.dat v(vins) v(eoc) v(rst_top) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xq.xcore.y) v(xq.x) v(xq.xr) v(clk) v(cmp) v(samp) v(rst_y) v(drv_en) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) p_vdda p_vref p_vcm
.endc
.end
