# QUARC review table

Every finding of the plan's design review (QUARC design review of the plan,
R1 to R10, and its review of the first whole circuit, R11 to R13 with the
smaller findings) and of the second review (cases S1 to S3, below the table),
with the test or run in this project that covers it, or the later work that
will. "Runs" name a
bench of signoff/quarc.toml (`signoff sim signoff/quarc.toml BENCH --corner C`)
or a command. Where a row says "pending", the part is on signoff/pending.

| # | finding | covered by | state |
|---|---|---|---|
| R1 | Y swings below VSSA when chi samples VIN | blocks/cdac.sp ties chi's bottom plate to VSSA; the convert bench prints y_min_v and y_max_v over its sixteen conversions, one at 255.6 LSB (within an LSB of VREF); the planted fault "chi wired to the sampler" against gain | convert: built and run (README results); the planted fault chi_sampled (tests/faults/chi_sampled.patch) moves gain to +5.37 % and fails the gain row |
| R2 | Tracking too short; settling budget left out the top-plate switches and VCM | register timing of the architecture, section 3 (rtl/sar.sv); convert orders its inputs to jump across the range, largest step first; sampler_blk (tracking at ss_cold), topsw_blk (switch resistances, ss_cold and ff_hot), order (gate orderings at ss_cold and ff_hot with skewed register outputs) | built; every convert input on its predicted code at tt, ss_cold and ff_hot; the own row tracking_error holds sampler_blk within 0.1 LSB at every corner |
| R3 | A NAND SR latch cannot hold a PMOS-input StrongARM's decision | blocks/latch.sp uses a NOR SR latch; latch_blk reads CMP mid-way through the CLK-low half after both decisions | built and run |
| R4 | Preamplifier settling left decision memory | comparator bench: +64 LSB then +0.25 LSB and -0.25 LSB, decided right, at ss_cold | built and run |
| R5 | Leakage of the floating top plates in no budget | topsw_blk at ff_hot: off current at 0.6 V and the leakage it integrates over 400 ns (leak_lsb); the dnl and carries decks reset the top plates at least once every 17 codes (no window floats longer than a conversion) | built and run |
| R6 | START and reset changes corrupted outputs or left the top plates floating | rtl/sar.sv finishes through h1 on START falling and parks with RST_TOP = 1, DRV_EN = 0; no EOC can post a stale DOUT, since every h1 closes a whole conversion (see S3). The logic bench (benches/logic/run, Icarus): reset mid-conversion, START rising, START falling mid-conversion, back-to-back conversions, first EOC after reset | built and run; the register also goes through the stock OpenROAD flow (flow/run: rows flow_setup, flow_hold, flow_violations) |
| R7 | The two carry budgets contradicted each other | unit 4 x 4 um (design notes, error budget); carries bench, 30 samples (row carry_dnl_mismatch); the model's split of its worst carry into its sources (`carry_split` in model/quarc.py with its tests, printed by the model bench at every corner: design notes, section 10: systematic +0.037 LSB at tt, pY's share +0.114) | built and run |
| R8 | X-Y capacitance adds to the bridge | the drawn core (layout/cdac_core.py: the bridge among vssa-bottomed units, a dummy row between the halves); tools/capmatrix.py on the extracted core; the model bench's AC run of the extracted core gives delta at every corner (0.107 C0 beyond the kit's unit at tt, +0.003 LSB in the carry split); cdac_dnl on the extracted core | built and run |
| R9 | Offset budget left out the array's attenuation | design notes, offset budget with pX; offset bench (30 samples) | built |
| R10 | Benches did not fit CI's time | one conversion timed first (design notes, bench budgets); each bench's budget in conversions; CI prints the time of each bench | built |
| R11 | X's coupling to any switched plate costs about 16 LSB of carry DNL per C0, unbudgeted | floorplan for couplings (design notes, "The drawn core"): uniform units with arms that reach into the gap alike, X and xr in one half over a vssa met2 sheet, a dummy row between the halves, the bridge among vssa-bottomed units, the LSB side's met2 skirts; `tools/capmatrix.py` (tested) prints every pair of {x, xr, y, bp7..bp0, bpt, vssa} and pY, delta, pX, X's and xr's couplings to switched plates from the extracted core; cdac_dnl, carries and the core's own row core_carry_dnl (signoff/cdac_core.toml) on the extracted core | built and run: X to switched plates 0.0005 C0 (budget 0.003), delta -0.0007 C0, pY 0.21 C0 (capmatrix on the extracted core at the nominal cap) |
| R12 | The model's agreement can be met by a wrong model | the model bench (benches/model/run.py): parameters from AC and operating-point runs of the extracted core (Y brought out), the preamplifier's block benches (offset, .noise), never from the transistors' DNL; the transistors' side a transient of the macro on the extracted core; signed DNL compared at the fifteen carries and at the sixteen 16k+7 to 16k+8 transitions (row model_agreement, every corner); the model's known answers (tests/test_model.py); `make model-agreement`: chi of 13 units drawn, a 0.01 C0 probe from X to bp3 and 30 mismatch samples (design notes, section 10); the planted fault chi13_model on the model's own row | built and run |
| R13 | The comparator's accuracy in its real input configuration is shown nowhere; drawing breaks the X/xr symmetry | xr's capacitance moved from the preamplifier into cdac_core as X's mirror (17 units, same surroundings) with a twin of the bridge's route; capmatrix prints C_X against C_xr (+0.29 % on the extracted core); comparator_float (both inputs floating on kit MIMs behind the real resets, opened at the strobe edge) with C_X - C_xr swept +-10 % at tt, ss_cold, ff_hot (design notes, section 9) and its own row comparator_float_decisions at the matched point; `make transitions` (the converter's own bisection at codes near 16, 128, 240 against the DNL bench at ss_cold and ff_hot) | run: no wrong decision at the matched point at any corner; wrong decisions at +10 % (tt) and +5, +10 % (ff_hot); a 0.17 to 0.31 LSB memory of the first decision; transitions within 0.1 LSB at ss_cold (0.066), not at ff_hot (0.158 at code 128): pending (transitions-ff_hot), attempt 1 of 3 recorded |
| R-small | Smaller findings of the first whole circuit's review | design notes section 2: the whole input is sampled at h4 (corrected); blocks/topsw.sp: the PMOS's Vsg is 0.6 V, the switch mostly its NMOS at ss_cold (corrected); README: block figures now in the design notes with their runs; one review folder (docs/); `set num_threads=1` in the dnl and carries decks (generator) and in topsw_blk; START and rst_n synchronous to CLK: the datasheet says so (docs/datasheet.md, pins and timing) | corrected |
| S1 | Sampling order depends on the register's output skew | blocks/sampler.sp interlocks SAMP with RST_TOP and DRV_EN (turns on only after DRV_EN is low, off only after RST_TOP is low); the order bench skews the register outputs by 3 ns the wrong way at ss_cold and ff_hot and counts order violations; rtl/sar.sv drives each output from a flop | fixed |
| S2 | The Y reset time constant omits chi and the bridge | the charge equations show that an error left on Y cancels exactly, but the current of Y's slow decay through the input's and VCM's resistances does not (design notes, section 2): measured 2.19 LSB (sampler_blk, ss_cold) and 2 LSB of memory (convert, ss_cold). Fixed at the cause with the Y reset opening at h3 on its own register output RST_Y, the switch kept minimum: sampler_blk 0.0029 LSB at ss_cold; convert at every corner; the logic bench checks RST_Y's edges | fixed (the unit stays 4 x 4 um: the case's remedy was not needed) |
| S3 | The EOC suppression rule discards a single conversion's valid result | rtl/sar.sv suppresses EOC only at an h1 with no completed conversion behind it, and no such h1 exists (a conversion starts only at h2, where START rising resumes; reset and park never pass an h1); the logic bench's cases "START pulse one conversion long" and "START low pulse within a conversion" | fixed |

## The second review's cases, in this project's words

The second review of the plan raised three cases, by reading the plan and the
specification. Each was checked here by the shortest run that shows it (rows
S1 to S3 above name the runs). All three held for the plan, S2 in a different
form from the one raised.

### S1. Sampling order rested on the register's output skew

The plan made the sampling instant (RST_TOP falling at h4) precede SAMP
falling, and the drivers' release (DRV_EN falling at h2) precede SAMP rising,
only by the register's timing. RST_TOP changes on both clock edges and can
leave the routed register later than SAMP; the sampler would then open while
the top plates are still held, capturing signal-dependent charge, and no deck
would show it because d_cosim changes the outputs together.

Fix: the sampler interlocks its gates with RST_TOP and DRV_EN (on only after
DRV_EN is low, off only after RST_TOP is low), the register drives each
output from a flop, and the order bench skews the register's outputs the
wrong way by 3 ns at ss_cold and ff_hot and counts order violations.

### S2. The Y reset was still settling at the sampling instant

The plan budgeted the Y reset with 16 units where Y carries 32 (the binary
units, the terminating unit, chi and the bridge), and the minimum switch
gives a time constant near 60 ns at ss_cold. The case reasoned that the
error left on Y enters the input divided by 8; in fact that error cancels
in the charge equations. What does not cancel is the current of Y's decay
at the sampling instant, which leaves IR drops on the bottom plates and on
X: 2.19 LSB after a full-scale step at ss_cold.

Fix: the register drives the Y reset with its own output, RST_Y, which
falls at h3, 25 ns before the sampling instant; from then Y floats and no
current flows. The switch stays minimum and the unit stays 4 x 4 um.

### S3. The EOC suppression rule lost a single conversion's result

The plan suppressed the first EOC after START rising. The register parks just
after h1 and resumes at h2, so a START pulse one conversion long converts once
and reaches an h1 whose EOC is that first one: the valid result was dropped
and a host waiting for EOC waited for ever. A START low pulse within a
conversion dropped that conversion's EOC too.

Fix: EOC is suppressed only at an h1 with no completed conversion behind it,
and the register is built so that no such h1 exists: a conversion starts
only at h2 (START rising resumes there), and neither reset nor the parked
state passes through an h1, so every EOC posts a whole conversion. The logic bench holds both cases: a START pulse
one conversion long, and a START low pulse within a conversion.
