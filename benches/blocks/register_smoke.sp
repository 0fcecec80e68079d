* ==============================================================================
* register_smoke.sp
* The register in d_cosim against an ideal comparator
* ==============================================================================
* the register (design notes, section 12.16)
.include benches/include/register_io.sp
.include benches/include/register.sp
* supply, clock, reset, START, input code
vddd   vddd  0   {vdd}
vclks  clks  0   pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk   clks  clk 50                          $ the clock source's resistance
vrstn  rst_n 0   pwl(0 0 80n 0 81n {vdd})
vstart start 0   pwl(0 0 90n 0 91n {vdd} 700n {vdd} 701n 0)
vcode  vcode 0   pwl(0 165 620n 165 621n 60) $ the input code, in volts for codes
xreg clk rst_n start cmp en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vddd 0 sar_reg
* --- the macro's inputs as loads ----------------------------------------------
csamp samp    0 10f $ sampler interlock NOR inputs and wiring
crst  rst_top 0 30f $ X top-plate switch inverter, sampler NOR, wiring
crsty rst_y   0 15f $ Y top-plate switch inverter (minimum), wiring
cdrv  drv_en  0 20f $ drivers' enable chain and sampler interlock, wiring
cb7   b7      0 10f $ one group's NAND3 and NOR3 inputs, wiring
cb6   b6      0 10f $ same
cb5   b5      0 10f $ same
cb4   b4      0 10f $ same
cb3   b3      0 10f $ same
cb2   b2      0 10f $ same
cb1   b1      0 10f $ same
cb0   b0      0 10f $ same
* --- ideal comparator and latch -----------------------------------------------
* the trial code, from b7..b0
btrial trial 0 v=( (v(b7) > {vdd/2} ? 128 : 0) + (v(b6) > {vdd/2} ? 64 : 0)
+ + (v(b5) > {vdd/2} ? 32 : 0) + (v(b4) > {vdd/2} ? 16 : 0)
+ + (v(b3) > {vdd/2} ? 8 : 0) + (v(b2) > {vdd/2} ? 4 : 0)
+ + (v(b1) > {vdd/2} ? 2 : 0) + (v(b0) > {vdd/2} ? 1 : 0) )
rtrial trial 0 1meg $ a DC path for the B-source's node
* cmp = 1: trial <= input code
bdec dec 0 v=( v(vcode) + 0.5 > v(trial) ? {vdd} : 0 )
rdec dec 0 1meg $ a DC path for the B-source's node
* held from one CLK rise to the next
alin [dec clk] [d_dec d_clk] smoke_in
.model smoke_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
alat d_dec d_clk NULL NULL d_cmp d_cmpn smoke_latch
.model smoke_latch d_dff(clk_delay=2n set_delay=1n reset_delay=1n rise_delay=0.1n fall_delay=0.1n ic=0)
alout [d_cmp] [cmp] smoke_out
.model smoke_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=0.2n t_fall=0.2n)
.tran 0.1n 1200n
.control
set num_threads=1
save v(vddd) v(eoc) v(samp) v(rst_top) v(rst_y) v(drv_en) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
run
* one point every 0.1 ns (the tran step): index k is k/10 ns
linearize v(vddd) v(eoc) v(samp) v(rst_top) v(rst_y) v(drv_en) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* logic threshold, vddd/2
let half = mean(v(vddd))/2
let npts = length(v(eoc))
let codev = 128*(v(dout7) gt half) + 64*(v(dout6) gt half) + 32*(v(dout5) gt half) + 16*(v(dout4) gt half) + 8*(v(dout3) gt half) + 4*(v(dout2) gt half) + 2*(v(dout1) gt half) + (v(dout0) gt half)
let eochi = v(eoc) gt half
let eocup = (eochi[1,npts-1] - eochi[0,npts-2]) gt 0.5
* figures, read at 600 and 1190 ns
let reg_dout_first = codev[6000]
let reg_dout = codev[11900]
let reg_eoc_count = mean(eocup)*(npts-1)
let reg_parked = (v(rst_top)[11900] gt half)*(v(rst_y)[11900] gt half)*(v(drv_en)[11900] lt half)*(v(samp)[11900] lt half)
* Print no figure unless the register ran: a failed d_cosim load does not
* stop the run.
* SAMP rises, once a conversion
let samphi = v(samp) gt half
let sampup = (samphi[1,npts-1] - samphi[0,npts-2]) gt 0.5
let nsamp = mean(sampup)*(npts-1)
* RST_Y falls, once a conversion
let ryhi = v(rst_y) gt half
let ryfall = (ryhi[0,npts-2] - ryhi[1,npts-1]) gt 0.5
let nryfall = mean(ryfall)*(npts-1)
if nsamp = 2 & nryfall = 2
  echo "reg_dout_first = $&reg_dout_first"
  echo "reg_dout = $&reg_dout"
  echo "reg_eoc_count = $&reg_eoc_count"
  echo "reg_parked = $&reg_parked"
else
  echo "register_smoke: SAMP rose $&nsamp times and RST_Y fell $&nryfall times, not 2 each: no figures"
end
.endc
.end
