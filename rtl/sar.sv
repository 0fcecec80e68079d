// =============================================================================
// sar.sv
// QUARC's successive-approximation register
// =============================================================================
module sar (
    input  logic       clk,      // 20 MHz; the latch evaluates while it is high
    input  logic       rst_n,    // asynchronous reset, active low
    input  logic       start,    // convert back to back while high
    input  logic       cmp,      // 1: X < VCM, keep the trial bit
    output logic       en,       // comparator on: h2 of a frame to the h2 after its last h1
    output logic       samp,     // sampler on (h2 to h4)
    output logic       rst_top,  // top plates to VCM (h1 to h4, and parked)
    output logic       rst_y,    // Y top plate to VCM (h1 to h3, and parked)
    output logic       drv_en,   // drivers on (h5 to h2)
    output logic [7:0] b,        // trial code to the drivers, MSB first
    output logic [7:0] dout,     // last converted code, valid from EOC
    output logic       eoc       // one clock cycle from h1: DOUT is new
);
  // clock cycle in a frame, counted at CLK rising edges: 1 from h2, 0 from h20
  localparam logic [3:0] CYC_SAMPLE = 4'd1;  // h2..h3: tracking
  localparam logic [3:0] CYC_FIRST  = 4'd2;  // h4..h5: sampled; DRV_EN at h5
  localparam logic [3:0] CYC_LAST   = 4'd9;  // h18..h19: B0 trial set at h19
  localparam logic [3:0] CYC_END    = 4'd0;  // h0..h1: DOUT and EOC at h1

  // --- rising-edge flip-flops ------------------------------------------------
  logic       run_q;   // a frame is in progress (0: parked)
  logic [3:0] cyc_q;   // clock cycle in the frame
  logic       samp_q;  // SAMP
  logic       rt_p_q;  // RST_TOP = ~(rt_p_q ^ rt_n_q)
  logic       de_p_q;  // DRV_EN  =   de_p_q ^ de_n_q

  // --- falling-edge flip-flops -----------------------------------------------
  logic       rt_n_q;
  logic       de_n_q;
  logic       yo_q;    // Y reset open: RST_Y = ~yo_q
  logic [7:0] b_q;
  logic [7:0] dout_q;
  logic       eoc_q;

  // --- frame: rising-edge process --------------------------------------------
  // A frame starts only at h2 and neither reset nor park passes through an h1,
  // so every h1 closes a whole conversion and no EOC needs suppressing.
  logic at_h2;
  assign at_h2 = !run_q || cyc_q == CYC_END;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      // Every flip-flop resets to 0, so a two-state simulator (Verilator in
      // d_cosim) that starts every variable at 0 also starts parked.
      run_q  <= 1'b0;
      cyc_q  <= CYC_END;
      samp_q <= 1'b0;
      rt_p_q <= 1'b0;
      de_p_q <= 1'b0;
    end else if (at_h2) begin
      // h2: a new frame if START is high, else park; START is not read again
      // inside a frame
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

  // --- trial code: falling-edge process --------------------------------------
  // at h7..h19 (cycle 3..9) bit 10 - cycle takes CMP, the bit below is tried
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
            // h1: the latch decided the B0 trial at h0; B is kept, so the
            // drivers hold the bottom plates through the top-plate reset
            dout_q <= {b_q[7:1], cmp};
            eoc_q  <= 1'b1;
            rt_n_q <= rt_p_q;     // RST_TOP = 1
            yo_q   <= 1'b0;       // RST_Y = 1
          end
          CYC_SAMPLE: begin
            // h3: first trial, drivers off; the Y reset opens a half cycle
            // before RST_TOP (design notes, section 2)
            b_q  <= 8'b1000_0000;
            yo_q <= 1'b1;         // RST_Y = 0
          end
          CYC_FIRST:  de_n_q <= !de_p_q;    // h5: DRV_EN = 1
          default:    b_q <= b_next;        // h7..h19
        endcase
      end
    end
  end

  // --- outputs ---------------------------------------------------------------
  // RST_TOP and DRV_EN move on both edges: each is the XOR of a rising- and a
  // falling-edge flop, which never change at the same edge, so the gate makes
  // one clean transition an edge. RST_Y inverts a flop to reset high.
  // EN is the frame flag itself: it rises at the h2 that begins a frame and
  // falls at the h2 that parks, after the latch's last decision at h0.
  assign en      = run_q;
  assign samp    = samp_q;
  assign rst_top = !(rt_p_q ^ rt_n_q);
  assign rst_y   = !yo_q;
  assign drv_en  = de_p_q ^ de_n_q;
  assign b       = b_q;
  assign dout    = dout_q;
  assign eoc     = eoc_q;
endmodule
