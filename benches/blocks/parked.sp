* ==============================================================================
* parked.sp
* parked_blk: the macro's supply current parked
* ==============================================================================
.include ../../blocks/comparator.sp
.include ../../blocks/quarc.sp
* --- supplies and sources -----------------------------------------------------
vdda  vdda  0    {vdd}
vrefs vrefs 0    {vref}
rref  vrefs vref 50  $ the reference's source resistance
vcms  vcms  0    {vcm}
rcm   vcms  vcm  1k  $ the mid-scale source's resistance
vins  vins  0    0.3
rin   vins  vin  1k  $ the input source's resistance
vclks clks  0    pulse(0 {vdd} 49.5n 1n 1n 24n 50n)
rclk  clks  clk  50  $ the clock source's resistance
* --- register outputs: one frame's trials, then parked from h2 at 300 ns ------
* the register's table (architecture, sections 3 and 9), ideal edges
ven en     0 pwl(0 {vdd} 300n {vdd} 301n 0)
vst rst_top 0 pwl(0 {vdd} 100n {vdd} 101n 0 275n 0 276n {vdd})
vry rst_y  0 pwl(0 {vdd} 75n {vdd} 76n 0 275n 0 276n {vdd})
vde drv_en 0 pwl(0 0 125n 0 126n {vdd} 300n {vdd} 301n 0)
vsa samp   0 pwl(0 {vdd} 100n {vdd} 101n 0)
vb7 b7     0 pwl(0 0 75n 0 76n {vdd})
vb6 b6     0 0
vb5 b5     0 0
vb4 b4     0 0
vb3 b3     0 0
vb2 b2     0 0
vb1 b1     0 0
vb0 b0     0 0
* --- macro --------------------------------------------------------------------
xq vin vref vcm clk en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 cmp vdda 0 quarc
ccmp cmp 0 5f $ estimated wire to the register's input
* --- analysis -----------------------------------------------------------------
* waveforms for tools/quarc_meas.py parked (parked.dat)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(clk) v(cmp) i(vdda) i(vrefs)
tran 0.5n 3350n
let i_vdda = -i(vdda)
let i_vref = -i(vrefs)
wrdata parked.dat v(en) v(clk) v(cmp) i_vdda i_vref
.endc
.end
