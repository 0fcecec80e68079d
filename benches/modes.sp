* ==============================================================================
* modes.sp
* Single conversions after parks, parked current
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
* parks before the frames: from reset, 10.1 us, 50 ns (the shortest)
vins vins 0 pwl( 0 {37.4*vref/256} 10650n {37.4*vref/256} 10651n {200.6*vref/256} 11200n
+ {200.6*vref/256} 11201n {128.4*vref/256})
rin   vins  vin  1k $ the input source's resistance
vclks clks 0 pulse(0 {vdd} 99.500n 1n 1n 24n 50n)
rclk  clks  clk  50 $ the clock source's resistance

* --- register -----------------------------------------------------------------
vrstn rst_n 0 pwl(0 0 60n 0 61n {vdd})
vstart start 0 pwl( 0 0 70n 0 71n {vdd} 120n {vdd} 121n 0 10670n 0 10671n {vdd} 10720n {vdd} 10721n 0
+ 11220n 0 11221n {vdd} 11270n {vdd} 11271n 0)
xreg clk rst_n start cmp en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vddd 0 sar_reg

* --- macro --------------------------------------------------------------------
xq vin vref vcm clk en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 cmp vdda 0 quarc

* --- analysis -----------------------------------------------------------------
* waveforms for tools/quarc_meas.py modes (modes.dat)
.tran 0.5n 11780n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vins) v(eoc) v(rst_top) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(en) v(clk) v(cmp) v(vdda) v(vrefs) v(vcms) i(vdda) i(vrefs) i(vcms)
run
let p_vdda = -v(vdda)*i(vdda)
let p_vref = -v(vrefs)*i(vrefs)
let p_vcm = -v(vcms)*i(vcms)
let i_vdda = -i(vdda)
let i_vref = -i(vrefs)
let i_vcm = -i(vcms)
wrdata modes.dat v(vins) v(eoc) v(rst_top) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(en) v(clk) v(cmp) p_vdda p_vref p_vcm i_vdda i_vref i_vcm
.endc
.end
