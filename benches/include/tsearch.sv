// =============================================================================
// tsearch.sv
// Bench equipment: the transitions bench's input search
// =============================================================================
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

  // targets: the endpoints, then three about each of the carries 16, 128, 240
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
  wire       at_or_above = (code >= k);   // transition k at or below the input

  bisect #(.NPHASE(NPHASE)) bisection (.eoc, .at_or_above, .idx, .phase, .done);

  // the deck's input: (k - 2 + idx/64) LSB
  assign dout_v = {done, k, idx};
endmodule
