// =============================================================================
// search.sv
// Bench equipment: offset and gain benches' input search
// =============================================================================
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
  wire        second = (phase == 4'd1);   // transition 255 (gain only)
  wire        at_or_above = second ? (code == 8'd255) : (code != 8'd0);

  bisect #(.NPHASE(2)) bisection (.eoc, .at_or_above, .idx, .phase, .done);

  // the deck turns {phase, idx} into the input voltage
  assign dout_v = {done, second, idx};
endmodule
