* sar_reg_search: QUARC's successive-approximation register (rtl/sar.sv)
* with the offset and gain benches' input search beside it, in a deck.
* Both run in one d_cosim instance from build/bench/search_cosim.so (built by
* `make`, Verilator, from benches/include/search_cosim.sv): one ngspice run
* loads one d_cosim library only. The library is found through $ROOT, the
* project's root, which signoff writes in when it runs a deck in its own
* folder. The search is bench equipment, not part of QUARC.
* Ports: as sar_reg (benches/include/register.sp), clk rst_n start cmp,
* samp rst_top rst_y drv_en b7..b0, dout7..dout0 eoc, then vins (the
* search's input voltage, ahead of the bench's 1 kOhm source resistance),
* vddd vssd.
* The analog side (bridges and output buffers) is sar_io, in
* benches/include/register_io.sp, which decks include beside this file.
* Inputs: adc_bridge at vdd/2 with 0.1 ns delays, the list in the order of
* the wrapper's din[3:0] = {start, rst_n, cmp, clk} (d_cosim takes the
* first node of a list as the vector's MSB).
* Outputs: dout_v[30:0] = {done, phase, idx[7:0], eoc, dout[7:0], b[7:0],
* drv_en, rst_y, rst_top, samp}, d_cosim's output delay 0.1 ns. The
* register's bits leave as in sar_reg: dac_bridge from 0 to vdd with 0.2 ns
* edges, and the kit's sky130_fd_sc_hd__buf_2 on vddd for those that drive
* the macro. The search reads EOC and DOUT inside the library (it steps at
* each rising EOC); its {phase, idx} leave through a dac_bridge from 0 to
* 1 V into the B-source that makes vins:
*   phase 0: -20 mV + idx * 50 mV/256                   (about transition 1)
*   phase 1: 255 * VREF/256 - 80 mV + idx * 160 mV/256 (about transition 255:
*            +-6.7 % of gain error in 0.625 mV steps, wide enough to measure
*            a gain error far outside the row's +-0.5 %)
* The input moves at h1 (EOC), 75 ns before the next sampling instant (h4).
* Start: every variable starts at 0 in Verilator: the register parked (its
* reset state), the search at phase 0 over its whole window (its initial
* block); decks hold rst_n low over at least one clock cycle.
.subckt sar_reg_search clk rst_n start cmp samp rst_top rst_y drv_en
+ b7 b6 b5 b4 b3 b2 b1 b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vins vddd vssd
xio clk rst_n start cmp samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vddd vssd
+ d_start d_rst_n d_cmp d_clk d_eoc d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_drv_en d_rst_y d_rst_top d_samp sar_io
areg [d_start d_rst_n d_cmp d_clk]
+ [s_done s_ph s7 s6 s5 s4 s3 s2 s1 s0
+ d_eoc d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_drv_en d_rst_y d_rst_top d_samp] srg_rtl
.model srg_rtl d_cosim(simulation="$ROOT/build/bench/search_cosim.so" delay=0.1n)
* --- the search's input voltage (bench equipment) --------------------------
asrch [s_ph s7 s6 s5 s4 s3 s2 s1 s0] [a_ph a7 a6 a5 a4 a3 a2 a1 a0] srg_srch
.model srg_srch dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n)
bvs vins vssd v = (1-u(v(a_ph)-0.5))*({-0.020} + {0.05/256}*(128*u(v(a7)-0.5) + 64*u(v(a6)-0.5)
+ + 32*u(v(a5)-0.5) + 16*u(v(a4)-0.5) + 8*u(v(a3)-0.5) + 4*u(v(a2)-0.5) + 2*u(v(a1)-0.5) + u(v(a0)-0.5)))
+ + u(v(a_ph)-0.5)*({255*vref/256-0.080} + {0.16/256}*(128*u(v(a7)-0.5) + 64*u(v(a6)-0.5)
+ + 32*u(v(a5)-0.5) + 16*u(v(a4)-0.5) + 8*u(v(a3)-0.5) + 4*u(v(a2)-0.5) + 2*u(v(a1)-0.5) + u(v(a0)-0.5)))
.ends sar_reg_search
