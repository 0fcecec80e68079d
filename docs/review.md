# QUARC review table

Every finding of the plan's design review (QUARC design review of the plan,
R1 to R10) and of its second review (cases S1 to S3), with the test or run in
this project that covers it, or the later work that will. "Runs" name a
bench of signoff/quarc.toml (`signoff sim signoff/quarc.toml BENCH --corner C`)
or a command. Where a row says "pending", the part is on signoff/pending.

| # | finding | covered by | state |
|---|---|---|---|
| R1 | Y swings below VSSA when chi samples VIN | blocks/cdac.sp ties chi's bottom plate to VSSA; the convert bench prints y_min_v and y_max_v over its sixteen conversions, one at 255.6 LSB (within an LSB of VREF); the planted fault "chi wired to the sampler" against gain | convert: built and run (README results); the planted fault chi_sampled (tests/faults/chi_sampled.patch) moves gain to +5.37 % and fails the gain row |
| R2 | Tracking too short; settling budget left out the top-plate switches and VCM | register timing of the architecture, section 3 (rtl/sar.sv); convert orders its inputs to jump across the range, largest step first; sampler_blk (tracking at ss_cold), topsw_blk (switch resistances, ss_cold and ff_hot), order (gate orderings at ss_cold and ff_hot with skewed register outputs) | built; every convert input on its predicted code at tt, ss_cold and ff_hot; the own row tracking_error holds sampler_blk within 0.1 LSB at every corner |
| R3 | A NAND SR latch cannot hold a PMOS-input StrongARM's decision | blocks/latch.sp uses a NOR SR latch; latch_blk reads CMP mid-way through the CLK-low half after both decisions | built and run |
| R4 | Preamplifier settling left decision memory | comparator bench: +64 LSB then +0.25 LSB and -0.25 LSB, decided right, at ss_cold | built and run |
| R5 | Leakage of the floating top plates in no budget | topsw_blk at ff_hot: off current at 0.6 V and the leakage it integrates over 400 ns (leak_lsb); the dnl and carries decks reset the top plates at least once every 17 codes (no window floats longer than a conversion) | built and run |
| R6 | START and reset changes corrupted outputs or left the top plates floating | rtl/sar.sv finishes through h1 on START falling and parks with RST_TOP = 1, DRV_EN = 0; no EOC can post a stale DOUT, since every h1 closes a whole conversion (see S3). The logic bench (benches/logic/run, Icarus): reset mid-conversion, START rising, START falling mid-conversion, back-to-back conversions, first EOC after reset | built and run; the OpenROAD flow of the register: pending (`flow`) |
| R7 | The two carry budgets contradicted each other | unit 4 x 4 um (design notes, error budget); carries bench, 30 samples; the model's split of the carry DNL: pending (`model`) | carries built; model pending |
| R8 | X-Y capacitance adds to the bridge | estimated wire loads in blocks/cdac.sp; the drawn core with its shield and the model's delta from the extracted core: pending (`layout-cdac_core`, `model`) | pending |
| R9 | Offset budget left out the array's attenuation | design notes, offset budget with pX; offset bench (30 samples) | built |
| R10 | Benches did not fit CI's time | one conversion timed first (design notes, bench budgets); each bench's budget in conversions; CI prints the time of each bench | built |
| S1 | Sampling order depends on the register's output skew | blocks/sampler.sp interlocks SAMP with RST_TOP and DRV_EN (turns on only after DRV_EN is low, off only after RST_TOP is low); the order bench skews the register outputs by 3 ns the wrong way at ss_cold and ff_hot and counts order violations; rtl/sar.sv drives each output from a flop | fixed |
| S2 | The Y reset time constant omits chi and the bridge | the charge equations show that an error left on Y cancels exactly, but the current of Y's slow decay through the input's and VCM's resistances does not (design notes, section 2): measured 2.19 LSB (sampler_blk, ss_cold) and 2 LSB of memory (convert, ss_cold). Fixed at the cause with the Y reset opening at h3 on its own register output RST_Y, the switch kept minimum: sampler_blk 0.0029 LSB at ss_cold; convert at every corner; the logic bench checks RST_Y's edges | fixed (the unit stays 4 x 4 um: the case's remedy was not needed) |
| S3 | The EOC suppression rule discards a single conversion's valid result | rtl/sar.sv suppresses EOC only at an h1 with no completed conversion behind it, and no such h1 exists (a conversion starts only at h2, where START rising resumes; reset and park never pass an h1); the logic bench's cases "START pulse one conversion long" and "START low pulse within a conversion" | fixed |
