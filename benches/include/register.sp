* sar_reg: QUARC's successive-approximation register (rtl/sar.sv) in a deck.
* The register runs in ngspice's d_cosim from build/rtl/sar_cosim.so (built
* by `make`, Verilator), found through $ROOT, the project's root, which
* signoff writes in when it runs a deck in its own folder.
* Ports: clk rst_n start cmp (analog inputs, read at vdd/2), samp rst_top
* rst_y drv_en b7..b0 (to the macro; rst_y is the Y top plate's own reset,
* which opens at h3, one half cycle before rst_top), dout7..dout0 eoc (to
* the bench), vddd vssd (the register's own supply, which the output
* buffers draw from).
* The analog side (bridges and output buffers) is sar_io, in
* benches/include/register_io.sp, which decks include beside this file.
* Inputs: adc_bridge at vdd/2 with 0.1 ns delays, the list in the order of
* the wrapper's din[3:0] = {start, rst_n, cmp, clk} (d_cosim takes the
* first node of a list as the vector's MSB).
* Outputs: dout_v[20:0] = {eoc, dout[7:0], b[7:0], drv_en, rst_y, rst_top,
* samp}, d_cosim's output delay 0.1 ns, then dac_bridge from 0 to vdd with
* 0.2 ns edges. The outputs that drive the macro leave through the kit's
* sky130_fd_sc_hd__buf_2 on vddd, the register's own output stage; dout
* and eoc go to the bench through dac_bridge alone.
* Start: every flip-flop of rtl/sar.sv starts at 0 in Verilator, which is
* the reset state (parked: rst_top 1, rst_y 1, drv_en 0, samp 0); decks hold
* rst_n low over at least one clock cycle.
.subckt sar_reg clk rst_n start cmp samp rst_top rst_y drv_en
+ b7 b6 b5 b4 b3 b2 b1 b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vddd vssd
xio clk rst_n start cmp samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vddd vssd
+ d_start d_rst_n d_cmp d_clk d_eoc d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_drv_en d_rst_y d_rst_top d_samp sar_io
areg [d_start d_rst_n d_cmp d_clk]
+ [d_eoc d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_drv_en d_rst_y d_rst_top d_samp] sar_reg_rtl
.model sar_reg_rtl d_cosim(simulation="$ROOT/build/rtl/sar_cosim.so" delay=0.1n)
.ends sar_reg
