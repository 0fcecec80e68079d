// sar: QUARC's successive-approximation register.
//
// Timing (the architecture, section 3): CLK at 20 MHz, one conversion in ten
// clock cycles, half cycles h0..h19 of 25 ns (h0 is a CLK rising edge, odd
// half cycles begin at CLK falling edges). A conversion frame, as this
// register runs it, begins at h2 and ends at the next h1:
//
//   edge        outputs after the edge
//   h2  CLK up  DRV_EN 0, SAMP 1 (the sampler's own interlock orders them)
//   h3  CLK dn  B = 1000_0000 (drivers are off: no bottom plate moves), EOC 0,
//               RST_Y 0 (Y floats: what the h2 kick left on it cancels)
//   h4  CLK up  RST_TOP 0 (the sampling instant), SAMP 0
//   h5  CLK dn  DRV_EN 1 with the trial 1000_0000
//   h7  CLK dn  read CMP: B7 = CMP, B6 = 1 (next trial)
//   ...         one bit every clock cycle, MSB first
//   h19 CLK dn  read CMP: B1 = CMP, B0 = 1
//   h0  CLK up  (the latch decides the B0 trial)
//   h1  CLK dn  read CMP: DOUT = {B7..B1, CMP}, EOC 1, RST_TOP 1 and RST_Y 1
//               while the drivers still hold the bottom plates
//
// Two top-plate resets: RST_TOP resets X (the comparator's input) and opens
// at the sampling instant, h4; RST_Y resets Y, the LSB section's top plate,
// and opens 25 ns earlier, at h3. A minimum-size Y switch is still pulling Y
// back from the h2 bottom-plate kick at h4 (slowest at ss_cold), and that
// decay current flows through the input's source resistance and the sampler
// into the sample: memory of the previous conversion. Opened at h3, the Y
// switch lets Y float before the sampling instant; an error left on Y itself
// cancels in the charge equations.
//
// CMP = 1 means X < VCM: keep the trial bit. B holds its last trial until h3
// (the drivers hold the bottom plates with it through the top-plate reset).
//
// START is read at the CLK rising edge that would be h2: high, a new frame
// begins there (back-to-back conversions); low, the register parks with
// RST_TOP = 1, RST_Y = 1, DRV_EN = 0, SAMP = 0, and reads START again at every
// CLK rising edge; the first one that finds it high is h2. A START change
// inside a frame is never seen, so START falling mid-conversion lets the
// conversion finish through h1 and post its EOC, and a START low pulse inside a
// frame loses nothing. START and the release of rst_n come from logic clocked
// by CLK (setup and recovery to the CLK rising edge are the host's).
//
// EOC: high for one clock cycle from h1 (DOUT changes at the same edge and
// then holds until the next EOC). EOC is posted at every h1 and at no other
// edge; every h1 ends a frame that began at h2 with a sampling instant and
// eight trials, because a frame only starts at h2 and neither reset nor park
// can pass through an h1. So no h1 without a completed conversion behind it
// exists here, and no EOC needs suppressing: the first EOC after reset or
// after START rises belongs to the first whole conversion, and a single
// conversion started by a START pulse one conversion long posts its EOC.
//
// Reset (rst_n low, asynchronous): RST_TOP 1, RST_Y 1, DRV_EN 0, SAMP 0, B 0,
// DOUT 0, EOC 0, parked. Every flip-flop resets to 0 and the all-zero state is
// the reset state, so a two-state simulator (Verilator in d_cosim) that starts
// every variable at 0 also starts parked.
//
// Glitch-free outputs: SAMP, B, DOUT and EOC come straight from flip-flops;
// RST_Y, which changes at falling edges only (h1 and h3), is the inverse of one
// falling-edge flip-flop (Y reset open), so that it resets to 1 while the
// flip-flop resets to 0. RST_TOP and DRV_EN must change on both clock edges, so
// each is the XOR (XNOR) of one flip-flop clocked on the rising edge and one
// clocked on the falling edge. Those two never change at the same edge (their
// clocks' edges are 25 ns apart), so at any edge the gate sees one input change
// while the other is steady, and a two-input XOR or XNOR gives one clean
// transition for a single input change. A flip-flop that does not need to
// change keeps its value, so the gate's output moves only at the edges of the
// table above.
module sar (
    input  logic       clk,      // 20 MHz; the latch evaluates while it is high
    input  logic       rst_n,    // asynchronous reset, active low
    input  logic       start,    // convert back to back while high
    input  logic       cmp,      // 1: X < VCM, keep the trial bit
    output logic       samp,     // sampler on (h2 to h4)
    output logic       rst_top,  // top plates to VCM (h1 to h4, and parked)
    output logic       rst_y,    // Y top plate to VCM (h1 to h3, and parked)
    output logic       drv_en,   // drivers on (h5 to h2)
    output logic [7:0] b,        // trial code to the drivers, MSB first
    output logic [7:0] dout,     // last converted code, valid from EOC
    output logic       eoc       // one clock cycle from h1: DOUT is new
);
  // Clock cycle inside a frame, counted at CLK rising edges: 1 from h2,
  // 2 from h4, ..., 9 from h18, 0 from h20 (the next frame's h0).
  localparam logic [3:0] CYC_SAMPLE = 4'd1;  // h2..h3: tracking
  localparam logic [3:0] CYC_FIRST  = 4'd2;  // h4..h5: sampled; DRV_EN at h5
  localparam logic [3:0] CYC_LAST   = 4'd9;  // h18..h19: B0 trial set at h19
  localparam logic [3:0] CYC_END    = 4'd0;  // h0..h1: DOUT and EOC at h1

  // --- rising-edge flip-flops ---------------------------------------------
  logic       run_q;   // a frame is in progress (0: parked)
  logic [3:0] cyc_q;   // clock cycle in the frame
  logic       samp_q;  // SAMP
  logic       rt_p_q;  // RST_TOP = ~(rt_p_q ^ rt_n_q)
  logic       de_p_q;  // DRV_EN  =   de_p_q ^ de_n_q

  // --- falling-edge flip-flops --------------------------------------------
  logic       rt_n_q;
  logic       de_n_q;
  logic       yo_q;    // Y reset open: RST_Y = ~yo_q
  logic [7:0] b_q;
  logic [7:0] dout_q;
  logic       eoc_q;

  // The rising edge that would be h2: parked, or at the end of a frame.
  logic at_h2;
  assign at_h2 = !run_q || cyc_q == CYC_END;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_q  <= 1'b0;
      cyc_q  <= CYC_END;
      samp_q <= 1'b0;
      rt_p_q <= 1'b0;
      de_p_q <= 1'b0;
    end else if (at_h2) begin
      // h2: a new frame if START is high, else park. Either way DRV_EN goes
      // (or stays) low and RST_TOP stays high (set at h1, or by reset).
      run_q  <= start;
      cyc_q  <= start ? CYC_SAMPLE : CYC_END;
      samp_q <= start;
      de_p_q <= de_n_q;   // DRV_EN = 0
      rt_p_q <= rt_n_q;   // RST_TOP = 1
    end else begin
      cyc_q <= (cyc_q >= CYC_LAST) ? CYC_END : cyc_q + 4'd1;
      if (cyc_q == CYC_SAMPLE) begin
        // h4: the sampling instant; the sampler opens after the top plates
        samp_q <= 1'b0;
        rt_p_q <= !rt_n_q;  // RST_TOP = 0
      end
    end
  end

  // Next trial code at a falling edge h7..h19 (cycle 3..9): the bit tried in
  // the previous cycle, bit 10 - cycle, takes CMP; the bit below it is tried.
  logic [7:0] b_next;
  always_comb begin
    b_next = b_q;
    for (int i = 1; i < 8; i++) begin
      if (cyc_q == 4'(10 - i)) begin
        b_next[i]     = cmp;
        b_next[i - 1] = 1'b1;
      end
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rt_n_q <= 1'b0;
      de_n_q <= 1'b0;
      yo_q   <= 1'b0;
      b_q    <= 8'd0;
      dout_q <= 8'd0;
      eoc_q  <= 1'b0;
    end else begin
      eoc_q <= 1'b0;
      if (run_q) begin
        case (cyc_q)
          CYC_END: begin
            // h1: the latch decided the B0 trial at h0
            dout_q <= {b_q[7:1], cmp};
            eoc_q  <= 1'b1;
            rt_n_q <= rt_p_q;     // RST_TOP = 1
            yo_q   <= 1'b0;       // RST_Y = 1
          end
          CYC_SAMPLE: begin
            // h3: first trial, drivers off; the Y reset opens
            b_q  <= 8'b1000_0000;
            yo_q <= 1'b1;         // RST_Y = 0
          end
          CYC_FIRST:  de_n_q <= !de_p_q;    // h5: DRV_EN = 1
          default:    b_q <= b_next;        // h7..h19
        endcase
      end
    end
  end

  assign samp    = samp_q;
  assign rst_top = !(rt_p_q ^ rt_n_q);
  assign rst_y   = !yo_q;
  assign drv_en  = de_p_q ^ de_n_q;
  assign b       = b_q;
  assign dout    = dout_q;
  assign eoc     = eoc_q;
endmodule
