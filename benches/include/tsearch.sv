// tsearch: the transitions bench's input search, run beside the macro
// through d_cosim in one library with the register
// (benches/include/tsearch_cosim.sv). It is bench equipment, not part of
// QUARC.
//
// Eleven bisections, one after the other, each of eight conversions over a
// window of 256 steps of 1/64 LSB about the ideal transition k (code k-1 to
// k, at k LSB): inputs from k - 2 LSB to k + 2 - 1/64 LSB. The targets, in
// order: 1 and 255 (the endpoints), then 15 16 17, 127 128 129, 239 240 241.
// The deck turns {k, idx} into the input voltage (k - 2 + idx/64) LSB; at
// each rising edge of EOC (a posted conversion) the search reads DOUT, keeps
// the half of its interval in which transition k lies (code >= k: the
// transition is at or below the input) and sets the next input, which the
// sampler tracks from the next h2 on and samples at h4, 75 ns after EOC. The
// eighth conversion of a phase only closes its bracket (the measurement
// takes the bracket from all eight), and the next phase starts: the shared
// bisection, benches/include/bisect.sv.
//
// One input vector and one output vector, as tsearch_cosim connects them:
//   din[8:0]     = {eoc, dout[7:0]}
//   dout_v[16:0] = {done, k[7:0], idx[7:0]}
module tsearch (
    input  logic [8:0]  din,
    output logic [16:0] dout_v
);
  localparam int NPHASE = 11;
  logic       eoc;
  logic [7:0] code;
  assign {eoc, code} = din;

  logic [7:0] idx;
  logic [3:0] phase;        // 0 .. NPHASE-1
  logic       done;

  function automatic logic [7:0] target(input logic [3:0] p);
    case (p)
      4'd0:    target = 8'd1;
      4'd1:    target = 8'd255;
      4'd2:    target = 8'd15;
      4'd3:    target = 8'd16;
      4'd4:    target = 8'd17;
      4'd5:    target = 8'd127;
      4'd6:    target = 8'd128;
      4'd7:    target = 8'd129;
      4'd8:    target = 8'd239;
      4'd9:    target = 8'd240;
      default: target = 8'd241;
    endcase
  endfunction

  wire [7:0] k = target(phase);
  wire       at_or_above = (code >= k);

  bisect #(.NPHASE(NPHASE)) bisection (.eoc, .at_or_above, .idx, .phase, .done);

  assign dout_v = {done, k, idx};
endmodule
