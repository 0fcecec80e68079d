`timescale 1ns / 1ps
// =============================================================================
// tb_sar.sv
// Self-checking logic bench of the register
// =============================================================================
module tb_sar;
  localparam real HALF = 25.0;          // ns, half a 20 MHz cycle
  localparam int  PARK = -1;            // model phase: parked
  localparam int  MAX_CYCLES = 4000;    // bound of the run, in clock cycles
  localparam int  MAX_MSGS = 30;        // failure messages printed

  logic       clk = 1'b0;
  logic       rst_n, start, cmp;
  logic       en, samp, rst_top, rst_y, drv_en, eoc;
  logic [7:0] b, dout;

  sar dut (
      .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .en(en),
      .samp(samp), .rst_top(rst_top), .rst_y(rst_y), .drv_en(drv_en),
      .b(b), .dout(dout), .eoc(eoc)
  );

  always #(HALF) clk = ~clk;            // rising edges at 25 ns + k x 50 ns

  int failures = 0;
  int reset_unknowns = 0;
  int checks = 0;
  int cycles = 0;
  int seed = 32'h51A7_C0DE;             // the one fixed seed
  bit reset_seen = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_MSGS) $display("FAIL at %0t ps: %s", $time, what);
  endtask

  // --- reference model -------------------------------------------------------
  // ph: the half cycle of the frame that the last edge began, 2 (h2) to 21
  // (h1 of the next frame, written 21), or PARK.
  int         ph = PARK;
  logic [7:0] m_b = 8'd0, m_dout = 8'd0;
  logic       m_eoc = 1'b0;

  function automatic logic m_samp();    return ph == 2 || ph == 3; endfunction
  function automatic logic m_rst_top(); return ph == PARK || ph == 21 || ph == 2 || ph == 3; endfunction
  function automatic logic m_rst_y();   return ph == PARK || ph == 21 || ph == 2; endfunction
  function automatic logic m_drv_en();  return ph >= 5 && ph <= 21; endfunction
  function automatic logic m_en();      return ph != PARK; endfunction

  task automatic model_reset();
    ph = PARK;
    m_b = 8'd0;
    m_dout = 8'd0;
    m_eoc = 1'b0;
  endtask

  always @(negedge rst_n) model_reset();

  always @(posedge clk) begin
    cycles++;
    if (rst_n !== 1'b1) model_reset();
    else if (ph == PARK || ph == 21) ph = (start === 1'b1) ? 2 : PARK;
    else ph = ph + 1;                    // h3..h19 to h4..h20
  end

  always @(negedge clk) begin
    if (rst_n !== 1'b1) model_reset();
    else begin
      m_eoc = 1'b0;
      if (ph != PARK) begin
        ph = ph + 1;                     // h2..h20 to h3..h21
        if (ph == 3) m_b = 8'b1000_0000;
        else if (ph >= 7 && ph <= 19) begin
          // h7 reads the B7 trial and tries B6, ..., h19 reads B1, tries B0
          int k;
          k = 10 - (ph - 1) / 2;
          m_b[k] = cmp;
          m_b[k-1] = 1'b1;
        end else if (ph == 21) begin
          m_dout = {m_b[7:1], cmp};
          m_eoc = 1'b1;
        end
      end
    end
  end

  // --- comparator model and input codes --------------------------------------
  int vin_code = 0;     // the input, as the code it converts to
  bit cmp_rand = 0;     // 1: CMP random bits, 0: CMP from vin_code
  int n_codes = 0;      // codes handed out
  int edge_codes[18] = '{0, 255, 1, 254, 127, 128, 8'h55, 8'hAA, 15, 16,
                          239, 240, 2, 253, 64, 191, 8'h0F, 8'hF0};

  always @(posedge clk) begin
    if (cmp_rand) cmp <= #2 $random(seed) & 1;
    else cmp <= #2 (b <= vin_code);
  end

  // A new input code 5 ns after each h2 (tracking): it holds through the
  // conversion that samples it at h4.
  always @(posedge clk) begin
    #5;
    if (ph == 2) begin
      vin_code = (n_codes < 18) ? edge_codes[n_codes] : ($random(seed) & 255);
      n_codes++;
    end
  end

  // Codes sampled at h4, in order, for the EOC that posts each one.
  int q_code[$];
  bit q_rand[$];
  always @(posedge clk) begin
    #1;
    if (ph == 4) begin
      q_code.push_back(vin_code);
      q_rand.push_back(cmp_rand);
    end
  end

  // --- checks one ns after every edge ----------------------------------------
  task automatic check_outputs();
    logic [21:0] got, want;
    int nx;
    got  = {en, samp, rst_top, rst_y, drv_en, b, dout, eoc};
    want = {m_en(), m_samp(), m_rst_top(), m_rst_y(), m_drv_en(), m_b, m_dout, m_eoc};
    checks++;
    nx = 0;
    for (int i = 0; i < 22; i++) if (got[i] !== 1'b0 && got[i] !== 1'b1) nx++;
    if (reset_seen) reset_unknowns += nx;
    if (got !== want) begin
      string s;
      s = $sformatf("phase %0d: got en %b samp %b rst_top %b rst_y %b drv_en %b b %b dout %b eoc %b; want %b %b %b %b %b %b %b %b",
                    ph, en, samp, rst_top, rst_y, drv_en, b, dout, eoc,
                    want[21], want[20], want[19], want[18], want[17], want[16:9], want[8:1], want[0]);
      fail(s);
    end
  endtask

  always @(clk) begin
    #1;
    if (reset_seen) check_outputs();
  end

  always @(negedge rst_n) begin
    reset_seen = 1;
    #0.5;
    check_outputs();
  end

  // The posted code against the input code that its conversion sampled.
  int n_eoc = 0;        // rising EOC edges seen
  realtime t_eoc = 0;
  always @(posedge eoc) begin
    n_eoc++;
    t_eoc = $realtime;
    #1;
    if (q_code.size() == 0) fail("EOC with no sampled conversion behind it");
    else begin
      int code;
      bit rnd;
      code = q_code.pop_front();
      rnd  = q_rand.pop_front();
      if (!rnd && dout !== code[7:0])
        fail($sformatf("posted DOUT %0d for input code %0d", dout, code));
    end
  end
  // A reset drops the conversions that it aborted.
  always @(negedge rst_n) begin
    q_code.delete();
    q_rand.delete();
  end

  // --- outputs move only at edges, once a step -------------------------------
  realtime t_edge = -1;
  always @(clk or rst_n) t_edge = $realtime;

  realtime t_chg[8] = '{-1, -1, -1, -1, -1, -1, -1, -1};
  task automatic changed(input int idx, input string name);
    if (!reset_seen) return;
    if ($realtime != t_edge) fail({name, " changed away from a clock or reset edge"});
    if ($realtime == t_chg[idx]) fail({name, " changed twice in one time step (glitch)"});
    t_chg[idx] = $realtime;
  endtask
  always @(samp)    changed(0, "samp");
  always @(rst_top) changed(1, "rst_top");
  always @(drv_en)  changed(2, "drv_en");
  always @(b)       changed(3, "b");
  always @(dout)    changed(4, "dout");
  always @(eoc)     changed(5, "eoc");
  always @(rst_y)   changed(6, "rst_y");
  always @(en)      changed(7, "en");

  // --- EN's own edges --------------------------------------------------------
  // EN rises only at a CLK rising edge with SAMP (h2 of a frame), and falls
  // only at a CLK rising edge that parks (RST_TOP already high, DRV_EN low)
  // or at reset; one rise and one fall a run of frames.
  int n_en_rise = 0, n_en_fall = 0;
  always @(posedge en) begin
    if (reset_seen) begin
      n_en_rise++;
      #0.5;
      if (!(clk === 1'b1 && $realtime - 0.5 == t_edge)) fail("en rose away from a CLK rising edge");
      if (samp !== 1'b1) fail("en rose without SAMP (not at h2)");
    end
  end
  // x to 0 at power-up is no fall
  always @(negedge en) begin
    if (reset_seen && n_en_rise > n_en_fall) begin
      n_en_fall++;
      #0.5;
      if (rst_n === 1'b1 && !(clk === 1'b1 && $realtime - 0.5 == t_edge))
        fail("en fell away from a CLK rising edge");
      if (rst_top !== 1'b1 || drv_en !== 1'b0 || samp !== 1'b0) fail("en fell while not parked");
    end
  end

  // --- the Y reset's own edges -----------------------------------------------
  // RST_Y rises with RST_TOP (h1, or reset), falls at a CLK falling edge
  // while SAMP is high (h3), and RST_TOP falls 25 ns after it (h4); one fall
  // of each a frame.
  int      n_ry_fall = 0, n_rt_fall = 0;
  realtime t_ry_fall = -1;
  always @(posedge rst_y) begin
    if (reset_seen) begin
      #0.5;
      if (rst_top !== 1'b1) fail("rst_y rose without rst_top high");
      if (rst_n === 1'b1 && !(clk === 1'b0 && $realtime - 0.5 == t_edge))
        fail("rst_y rose away from a CLK falling edge");
    end
  end
  always @(negedge rst_y) begin
    if (reset_seen) begin
      n_ry_fall++;
      t_ry_fall = $realtime;
      if (clk !== 1'b0) fail("rst_y fell away from a CLK falling edge");
      if (rst_top !== 1'b1 || samp !== 1'b1) fail("rst_y fell outside tracking (h3)");
    end
  end
  always @(negedge rst_top) begin
    if (reset_seen) begin
      n_rt_fall++;
      if ($realtime - t_ry_fall != HALF)
        fail($sformatf("rst_top fell %0.1f ns after rst_y, not %0.1f (h3 to h4)",
                       $realtime - t_ry_fall, HALF));
    end
  end

  // --- helpers ---------------------------------------------------------------
  // Wait for the model to reach phase p at an edge; bounded by edges.
  task automatic wait_ph(input int p, input string why);
    int n;
    n = 0;
    do begin
      @(clk);
      #0.2;
      n++;
    end while (ph != p && n < 60);
    if (ph != p) fail({"phase not reached: ", why});
  endtask

  // Wait for n more EOCs, at most max_cycles clock cycles.
  task automatic wait_eocs(input int n, input int max_cycles, input string why);
    int target, c;
    target = n_eoc + n;
    c = 0;
    while (n_eoc < target && c < max_cycles) begin
      @(posedge clk);
      c++;
    end
    if (n_eoc < target) fail({"EOC missing: ", why});
  endtask

  task automatic expect_eocs(input int n0, input int n, input string why);
    if (n_eoc - n0 != n)
      fail($sformatf("%s: %0d EOCs, expected %0d", why, n_eoc - n0, n));
  endtask

  // START low from 3 ns after half cycle p for len_ns, then 30 clock cycles:
  // three EOCs must post in them (no conversion lost, none parked for long)
  task automatic start_low_pulse(input int p, input real len_ns, input string why);
    int n0;
    wait_ph(p, why);
    #3 start = 1'b0;
    n0 = n_eoc;
    #(len_ns) start = 1'b1;
    repeat (30) @(posedge clk);
    expect_eocs(n0, 3, why);
  endtask

  task automatic expect_parked(input string why);
    if (!(rst_top === 1'b1 && rst_y === 1'b1 && drv_en === 1'b0 && samp === 1'b0 && en === 1'b0))
      fail({"not parked: ", why});
  endtask

  // --- the cases -------------------------------------------------------------
  int e0;
  realtime t_h2;
  initial begin
    // power-up: every input unknown, then reset asserted (X to 0 is a
    // falling edge) while the clock runs
    rst_n = 1'bx;
    start = 1'bx;
    #3 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #10 start = 1'b0;
    @(negedge clk);
    #10 rst_n = 1'b1;

    // parked after reset: no EOC, DOUT 0
    e0 = n_eoc;
    repeat (6) @(posedge clk);
    expect_eocs(e0, 0, "parked after reset");
    expect_parked("after reset with START low");
    if (dout !== 8'd0) fail("DOUT not 0 after reset");

    // START rising from park: the next CLK rising edge is h2; the first EOC
    // after reset comes from that whole conversion, 475 ns after h2
    #12 start = 1'b1;
    @(posedge clk);
    #1;
    if (ph != 2 || samp !== 1'b1) fail("START rising: the next CLK rising edge is not h2");
    t_h2 = $realtime - 1;
    e0 = n_eoc;
    wait_eocs(1, 12, "first conversion after reset");
    if (t_eoc - t_h2 != 19 * HALF) fail("first EOC after START rising not at h1 of its conversion");

    // back to back, edge codes then random codes (42 conversions in all)
    wait_eocs(41, 42 * 10 + 2, "back to back");
    expect_eocs(e0, 42, "back to back");

    // random CMP: the register follows whatever the latch decides
    cmp_rand = 1;
    wait_eocs(16, 16 * 10 + 2, "random CMP");
    cmp_rand = 0;
    wait_eocs(2, 22, "code CMP again");

    // START falling mid-conversion (at h9): it finishes, posts EOC, parks
    wait_ph(9, "START falling");
    #7 start = 1'b0;
    e0 = n_eoc;
    repeat (30) @(posedge clk);
    expect_eocs(e0, 1, "START falling mid-conversion");
    expect_parked("after START falling");

    // START pulses one conversion long (500 ns) from park, rising at four
    // phases of the clock: one conversion, one EOC with its code, each
    for (int k = 0; k < 4; k++) begin
      @(posedge clk);
      #(5.0 + 12.0 * k) start = 1'b1;
      e0 = n_eoc;
      #(20 * HALF) start = 1'b0;
      repeat (25) @(posedge clk);
      expect_eocs(e0, 1, $sformatf("START pulse one conversion long, phase %0d", k));
      expect_parked("after a START pulse one conversion long");
    end

    // START low pulses within a conversion (h7 to h11, and h12 to h19):
    // no EOC lost, no park, back to back throughout
    #3 start = 1'b1;
    wait_eocs(1, 12, "restart");
    wait_ph(7, "START low pulse");
    #3 start = 1'b0;
    #100 start = 1'b1;
    start_low_pulse(12, 6 * HALF, "START low pulses within conversions");

    // START low across h2: the conversion before it posts; the register
    // parks for that h2 and starts at the next CLK rising edge with START
    start_low_pulse(20, 4 * HALF, "START low across h2");

    // reset mid-conversion (h11 + 7 ns): outputs at their reset values at
    // once, no EOC for the aborted conversion, DOUT cleared; the first EOC
    // after it comes from a whole conversion
    wait_ph(11, "reset mid-conversion");
    #7 rst_n = 1'b0;
    e0 = n_eoc;
    #20;
    expect_parked("in reset");
    if (dout !== 8'd0 || eoc !== 1'b0 || b !== 8'd0) fail("DOUT, EOC or B not cleared by reset");
    repeat (3) @(posedge clk);
    expect_eocs(e0, 0, "reset mid-conversion");
    #13 rst_n = 1'b1;      // START still high: h2 at the next CLK rising edge
    @(posedge clk);
    #1 t_h2 = $realtime - 1;
    if (ph != 2) fail("after reset with START high, the next CLK rising edge is not h2");
    wait_eocs(1, 12, "first conversion after a reset mid-conversion");
    if (t_eoc - t_h2 != 19 * HALF) fail("first EOC after reset not at h1 of a whole conversion");
    wait_eocs(3, 32, "back to back after reset");

    // reset while parked, then START
    wait_ph(14, "park before reset");
    #3 start = 1'b0;
    repeat (30) @(posedge clk);
    #7 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    e0 = n_eoc;
    repeat (4) @(posedge clk);
    expect_eocs(e0, 0, "reset while parked");
    #9 start = 1'b1;
    wait_eocs(4, 42, "after reset while parked");

    repeat (3) @(posedge clk);
    if (n_ry_fall != n_rt_fall)
      fail($sformatf("rst_y fell %0d times, rst_top %0d", n_ry_fall, n_rt_fall));
    if (n_en_rise - n_en_fall != (en === 1'b1 ? 1 : 0))
      fail($sformatf("en rose %0d times and fell %0d times", n_en_rise, n_en_fall));
    $display("logic bench: %0d checks, %0d EOCs, %0d clock cycles, %0d Y reset openings, %0d EN rises",
             checks, n_eoc, cycles, n_ry_fall, n_en_rise);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // the bound: a run that does not finish prints no figure
  always @(posedge clk) begin
    if (cycles > MAX_CYCLES) begin
      $display("logic bench: not finished after %0d clock cycles", MAX_CYCLES);
      $fatal(1);
    end
  end
endmodule
