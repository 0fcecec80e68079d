// bisect: the bisection that the offset, gain and transitions benches' input
// searches share (benches/include/search.sv, tsearch.sv). Bench equipment, not
// part of QUARC.
//
// NPHASE bisections, one after the other, each of eight conversions over a
// window of 256 steps: idx is the step that the deck turns into the next input
// (the middle of the interval, never above 255).
// At each rising edge of EOC (a posted conversion) it keeps the half of its
// interval in which the transition lies (at_or_above: the code is at or above
// the phase's target, so the transition is at or below the input); the eighth
// conversion of a phase only closes its bracket, and the next phase starts.
// done rises after the last phase's eighth conversion.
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
  assign idx = mid[7:0];

  initial begin
    lo = 9'd0; hi = 9'd256; phase = 4'd0; done = 1'b0; step = 3'd0;
  end

  always @(posedge eoc) begin
    if (!done) begin
      if (step == 3'd7) begin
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
