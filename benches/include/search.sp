* vin_search: the input search of the offset and gain benches; bench
* equipment beside the macro, not part of QUARC.
* Ports: eoc, dout7..dout0 (the register's outputs, on vddd), vins (the
* search's input voltage, ahead of the bench's 1 kOhm source resistance),
* vddd, vssd.
* benches/include/search.sv runs in d_cosim (built by `make`); it reads DOUT
* at each rising EOC and sets {done, phase, idx[7:0]}. The voltage is
*   phase 0: -20 mV + idx * 50 mV/256              (about transition 1)
*   phase 1: 254 * VREF/256 - 20 mV + idx * 50 mV/256 (about transition 255)
* EOC's bridge is 1 ns slower than DOUT's, so DOUT is settled when EOC rises.
.subckt vin_search eoc dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vins vddd vssd
aeoc [eoc] [d_eoc] srch_eoc_in
adout [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] [d7 d6 d5 d4 d3 d2 d1 d0] srch_in
.model srch_eoc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model srch_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
* din[8:0] = {eoc, dout[7:0]}: listed MSB first
asrch [d_eoc d7 d6 d5 d4 d3 d2 d1 d0] [s_done s_ph s7 s6 s5 s4 s3 s2 s1 s0] srch_cosim
.model srch_cosim d_cosim(simulation="$ROOT/build/bench/search.so")
aout [s_ph s7 s6 s5 s4 s3 s2 s1 s0] [a_ph a7 a6 a5 a4 a3 a2 a1 a0] srch_out
.model srch_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n)
bvs vins vssd v = {-0.020} + u(v(a_ph)-0.5)*{254*vref/256}
+ + {0.05/256}*(128*u(v(a7)-0.5) + 64*u(v(a6)-0.5) + 32*u(v(a5)-0.5) + 16*u(v(a4)-0.5)
+ + 8*u(v(a3)-0.5) + 4*u(v(a2)-0.5) + 2*u(v(a1)-0.5) + u(v(a0)-0.5))
.ends vin_search
