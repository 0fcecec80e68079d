* ==============================================================================
* convert_slow.sp
* Sixteen DC inputs at the clock .param tclk: code error
* ==============================================================================
* Written by tools/gen_benches.py; edit the generator, not this deck
* clock period; 50n is the 20 MHz of the other decks
.param tclk = 500n
.csparam tclkv = {tclk}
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
vins vins 0 pwl( 0 {0.4*vref/256} {8*tclk} {0.4*vref/256} {8*tclk + 1n} {255.6*vref/256} {18*tclk}
+ {255.6*vref/256} {18*tclk + 1n} {15.5*vref/256} {28*tclk} {15.5*vref/256} {28*tclk + 1n}
+ {239.5*vref/256} {38*tclk} {239.5*vref/256} {38*tclk + 1n} {16.5*vref/256} {48*tclk}
+ {16.5*vref/256} {48*tclk + 1n} {240.5*vref/256} {58*tclk} {240.5*vref/256} {58*tclk + 1n}
+ {63.3*vref/256} {68*tclk} {63.3*vref/256} {68*tclk + 1n} {191.7*vref/256} {78*tclk}
+ {191.7*vref/256} {78*tclk + 1n} {127.5*vref/256} {88*tclk} {127.5*vref/256} {88*tclk + 1n}
+ {31.2*vref/256} {98*tclk} {31.2*vref/256} {98*tclk + 1n} {128.5*vref/256} {108*tclk}
+ {128.5*vref/256} {108*tclk + 1n} {223.8*vref/256} {118*tclk} {223.8*vref/256} {118*tclk + 1n}
+ {96.4*vref/256} {128*tclk} {96.4*vref/256} {128*tclk + 1n} {160.6*vref/256} {138*tclk}
+ {160.6*vref/256} {138*tclk + 1n} {4.2*vref/256} {148*tclk} {4.2*vref/256} {148*tclk + 1n}
+ {200.2*vref/256})
rin   vins  vin  1k $ the input source's resistance
vclks clks 0 pulse(0 {vdd} {1.99*tclk} 1n 1n {tclk/2 - 1n} {tclk})
rclk  clks  clk  50 $ the clock source's resistance

* --- register -----------------------------------------------------------------
vrstn rst_n 0 pwl(0 0 60n 0 61n {vdd})
vstart start 0 {vdd} $ START high: back to back from reset
xreg clk rst_n start cmp en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vddd 0 sar_reg

* --- macro --------------------------------------------------------------------
xq vin vref vcm clk en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 cmp vdda 0 quarc

* --- analysis -----------------------------------------------------------------
* waveforms for tools/quarc_meas.py convert_slow (convert_slow.dat)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vins) v(eoc) v(rst_top) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xq.x) v(xq.xr) v(xq.xcore.y) v(vdda) v(vrefs) v(vcms) i(vdda) i(vrefs) i(vcms)
let tstepv = tclkv/100
let tstopv = 162.1*tclkv
tran $&tstepv $&tstopv
let p_vdda = -v(vdda)*i(vdda)
let p_vref = -v(vrefs)*i(vrefs)
let p_vcm = -v(vcms)*i(vcms)
wrdata convert_slow.dat v(vins) v(eoc) v(rst_top) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xq.x) v(xq.xr) v(xq.xcore.y) p_vdda p_vref p_vcm
.endc
.end
