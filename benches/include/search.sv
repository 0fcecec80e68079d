// search: the offset and gain benches' input search, run beside the macro
// through d_cosim in one library with the register
// (benches/include/search_cosim.sv). It is bench equipment, not part of QUARC.
//
// Two bisections, one after the other, each of eight steps over 256 input
// window steps (0.195 mV a step for transition 1, 0.625 mV for 255), by the
// shared bisection (benches/include/bisect.sv):
//   phase 0: transition 1   (code 0 to 1),     window -20 ... +30 mV
//   phase 1: transition 255 (code 254 to 255), window 255 LSB - 80 mV ... + 80 mV
// The deck turns {phase, idx} into the input voltage; at each rising edge of
// EOC (a posted conversion) the search reads DOUT, keeps the half of its
// interval in which the transition lies and sets the next input, which the
// sampler tracks from the next h2 on (25 ns after EOC) and samples at h4,
// 75 ns after EOC.
//
// One input vector and one output vector, as search_cosim connects them:
//   din[8:0]  = {eoc, dout[7:0]}
//   dout_v[9:0] = {done, phase, idx[7:0]}
module search (
    input  logic [8:0] din,
    output logic [9:0] dout_v
);
  logic       eoc;
  logic [7:0] code;
  assign {eoc, code} = din;

  logic [7:0] idx;
  logic [3:0] phase;
  logic       done;
  wire        second = (phase == 4'd1);   // transition 255
  wire        at_or_above = second ? (code == 8'd255) : (code != 8'd0);

  bisect #(.NPHASE(2)) bisection (.eoc, .at_or_above, .idx, .phase, .done);

  assign dout_v = {done, second, idx};
endmodule
