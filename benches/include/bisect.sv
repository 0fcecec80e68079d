// =============================================================================
// bisect.sv
// Bench equipment: the input searches' shared bisection
// =============================================================================
module bisect #(
    parameter int NPHASE = 2
) (
    input  logic       eoc,
    input  logic       at_or_above,
    output logic [7:0] idx,
    output logic [3:0] phase,
    output logic       done
);
  logic [8:0] lo, hi;       // interval ends, in window steps 0 .. 256
  logic [2:0] step;         // conversions taken in this phase, 0 .. 7
  wire  [8:0] mid = (lo + hi) >> 1;
  assign idx = mid[7:0];    // the next input's step, never above 255

  initial begin
    lo = 9'd0; hi = 9'd256; phase = 4'd0; done = 1'b0; step = 3'd0;
  end

  // at each posted conversion: keep the half that holds the transition
  always @(posedge eoc) begin
    if (!done) begin
      if (step == 3'd7) begin
        // the eighth conversion only closes the bracket: next phase
        lo <= 9'd0;
        hi <= 9'd256;
        step <= 3'd0;
        if (phase == 4'(NPHASE - 1)) done <= 1'b1;
        else phase <= phase + 4'd1;
      end else begin
        if (at_or_above) hi <= mid;
        else lo <= mid;
        step <= step + 3'd1;
      end
    end
  end
endmodule
