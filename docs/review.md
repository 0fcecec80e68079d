# QUARC review table

This table names every finding of the design reviews with the test or run
in this project that covers it. The findings are those of the QUARC design
review of the plan (R1 to R10), of its review of the first whole circuit (R11
to R13 and the smaller findings), of the second review (cases S1 to S3,
told in full below the table) and of the review of the modes and the drawn
macro (R14 to R17; R15 and R16 belong to the drawn macro, which is not built
yet). A run names a bench of signoff/quarc.toml,
run as `signoff sim signoff/quarc.toml BENCH --corner C`, or a command.
Where a row says "pending", the part stands on signoff/pending.

| # | finding | covered by | state |
|---|---|---|---|
| R1 | Y swings below VSSA when chi samples VIN | blocks/cdac.sp ties chi's bottom plate to VSSA. The convert bench prints y_min_v and y_max_v over its sixteen conversions, one of them at 255.6 LSB, within an LSB of VREF. The planted fault chi_sampled wires chi to the sampler. | Built and run (README results). The planted fault (tests/faults/chi_sampled.patch) moves gain to +5.37 % and fails the gain row. |
| R2 | Tracking too short, and the settling budget left out the top-plate switches and VCM | rtl/sar.sv keeps the register timing of the architecture, section 3. Convert orders its inputs to jump across the range, largest step first. sampler_blk measures tracking at ss_cold, topsw_blk the switch resistances at ss_cold and ff_hot, and order the gate orderings at ss_cold and ff_hot with skewed register outputs. | Built. Every convert input lands on its predicted code at tt, ss_cold and ff_hot, and the own row tracking_error holds sampler_blk within 0.1 LSB at every corner. |
| R3 | A NAND SR latch cannot hold a PMOS-input StrongARM's decision | blocks/latch.sp uses a NOR SR latch. latch_blk reads CMP mid-way through the CLK-low half after both decisions. | Built and run. |
| R4 | Preamplifier settling left decision memory | The comparator bench decides +64 LSB, then +0.25 LSB and -0.25 LSB, at ss_cold, and prints the residual at the strobe; comparator_core holds the memory on the real drivers and core. | Built and run, all decided right at all nine corners (design notes, section 8). The residual figure misses 0.05 LSB: pending as comparator-recovery. |
| R5 | Leakage of the floating top plates in no budget | topsw_blk at ff_hot measures the off current at 0.6 V and the leakage it integrates over 400 ns (leak_lsb). The dnl and carries decks reset the top plates at least once every 17 codes, so no window floats longer than a conversion. | Built and run. |
| R6 | START and reset changes corrupted outputs or left the top plates floating | rtl/sar.sv finishes through h1 when START falls and parks with RST_TOP = 1 and DRV_EN = 0. No EOC can post a stale DOUT, since every h1 closes a whole conversion (S3). The logic bench (benches/logic/run, Icarus) runs a reset mid-conversion, START rising, START falling mid-conversion, back-to-back conversions and the first EOC after reset. | Built and run. The register also goes through the stock OpenROAD flow (flow/run), with rows flow_setup, flow_hold and flow_violations. |
| R7 | The two carry budgets contradicted each other | The unit is 4 x 4 um (design notes, section 1). The carries bench runs 30 samples (row carry_dnl_mismatch). The model splits its worst carry into its sources (carry_split in model/quarc.py, with its tests), and the model bench prints the split at every corner (design notes, section 10). | Built and run. |
| R8 | X-Y capacitance adds to the bridge | The drawn core (layout/cdac_core.py) puts the bridge among vssa-bottomed units and a dummy row between the halves. tools/capmatrix.py reads the extracted core. The model bench's AC run of the extracted core gives delta at every corner, and cdac_dnl runs on the extracted core. | Built and run. Delta is 0.107 C0 beyond the kit's unit at tt, +0.003 LSB in the carry split. |
| R9 | Offset budget left out the array's attenuation | The offset budget with pX (design notes, section 4) and the offset bench on 30 samples. | Built. |
| R10 | Benches did not fit CI's time | One conversion was timed first (design notes, section 5), and each bench has its budget in conversions. CI prints the time of each bench. | Built. |
| R11 | X's coupling to any switched plate costs about 16 LSB of carry DNL per C0, unbudgeted | The floorplan is drawn for couplings (design notes, section 6). Uniform units have arms that reach into the gap alike, X and xr share one half over a vssa met2 sheet, a dummy row lies between the halves, the bridge sits among vssa-bottomed units and the LSB side has met2 skirts. tools/capmatrix.py (tested) prints every pair of {x, xr, y, bp7..bp0, bpt, vssa} and pY, delta, pX and X's and xr's couplings to switched plates from the extracted core. cdac_dnl, carries and the core's own row core_carry_dnl (signoff/cdac_core.toml) run on the extracted core. | Built and run. capmatrix on the extracted core at the nominal cap gives X to switched plates 0.0005 C0 (budget 0.003), delta -0.0007 C0 and pY 0.21 C0. |
| R12 | The model's agreement can be met by a wrong model | The model bench (benches/model/run.py) takes its parameters from AC and operating-point runs of the extracted core with Y brought out and from the preamplifier's block benches (offset, .noise), never from the transistors' DNL. Its transistors' side is a transient of the macro on the extracted core. Signed DNL is compared at the fifteen carries and at the sixteen 16k+7 to 16k+8 transitions (row model_agreement, every corner). tests/test_model.py holds the model's known answers. `make model-agreement` runs chi drawn with 13 units, a 0.01 C0 probe from X to bp3 and 30 mismatch samples (design notes, section 10). The planted fault chi13_model fails the model's own row. | Built and run. |
| R13 | The comparator's accuracy in its real input configuration is shown nowhere, and drawing breaks the X/xr symmetry | xr's capacitance moved from the preamplifier into cdac_core as X's mirror (17 units in the same surroundings), with a twin of the bridge's route. capmatrix prints C_X against C_xr. comparator_float leaves both inputs floating on kit MIMs behind the real resets, opened at the strobe edge, and sweeps C_X - C_xr by +-10 % at tt, ss_cold and ff_hot (design notes, section 9). Its own row comparator_float_decisions judges the matched point. `make transitions` runs the converter's own bisection at codes near 16, 128 and 240 against the DNL bench at ss_cold and ff_hot. | Run. C_X is 0.29 % above C_xr on the extracted core. No decision is wrong at the matched point at any corner. Before the modes the sweep had wrong decisions at +10 % at tt and at +5 and +10 % at ff_hot, and a 0.17 to 0.31 LSB memory; the memory is now at most 0.016 LSB at every corner (design notes, section 13). comparator_core runs the same decisions on the real drivers and the drawn core (rows comparator_core_decisions and comparator_core_memory), which closes the stand-in. With the equaliser clocked by CLK while EN is high (attempt 3, now the product's) `make transitions` holds both corners, worst 0.021 LSB at ss_cold and 0.034 at ff_hot (design notes, section 13.9). |
| R14 | The lower-power preamplifier cannot meet its recovery, memory and gain budgets together | blocks/preamp.sp shorts its outputs (xeq) from about 2.5 ns after each CLK rise while EN is high until the bottom plates have settled, so each trial starts from balance; blocks/latch.sp strobes only from h6 to h0 and resets its tail. comparator_float's memory row (comparator_memory), comparator_core on the real drivers and the drawn core (rows comparator_core_decisions and comparator_core_memory), the comparator bench at every corner, offset on 30 samples, and convert's power at tt (row converter_power) hold it (design notes, section 13). | Built and run. Power 38.8 uW at tt (the CI run of 0e854d6), memory at most 0.016 LSB at every corner in both benches. The comparator bench's recovery figure is over R4's 0.05 LSB at tt and ss_cold (0.076 and 0.122 LSB) with every decision right, split as X's settling through the bench's stand-in after eq opens, three attempts recorded: pending as comparator-recovery (design notes, section 13.2). make transitions within 0.1 LSB at ss_cold and ff_hot (section 13.9). |
| R15 | RST_TOP cannot reach the landed core without crossing X or xr | The drawn macro's routing and its capacitance matrix. | Not built: the drawn macro is the next issue's. |
| R16 | A SystemVerilog model that holds the register does not fit the macro it models | A model with exactly the LEF's pins, paired with rtl/sar.sv. | Not built: the next issue's, with the LEF. |
| R17 | A 2 MHz convert row breaks CI's 30 minutes | convert_slow scales every time and the time step with the clock period (benches/convert_slow.sp from tools/gen_benches.py), in no row; `make slow-clock` runs it at ff_hot, one thread a clock. CI prints every bench's time. | Built and run: see the design notes, section 13.6, for the clocks run and their codes. |
| R-small | Smaller findings of the first whole circuit's review | Design notes section 2 now says that the whole input is sampled at h4. blocks/topsw.sp now says that the PMOS's Vsg is 0.6 V, so the switch is mostly its NMOS at ss_cold. The README now points to the block figures in the design notes with their runs. The reviews share one folder (docs/). The dnl and carries decks (through the generator) and topsw_blk set num_threads=1. The datasheet's pins and timing say that START and rst_n are synchronous to CLK. | Corrected. |
| S1 | Sampling order depends on the register's output skew | blocks/sampler.sp interlocks SAMP with RST_TOP and DRV_EN, so that it turns on only after DRV_EN is low and off only after RST_TOP is low. The order bench skews the register outputs by 3 ns the wrong way at ss_cold and ff_hot and counts order violations. rtl/sar.sv drives each output from a flop. | Fixed. |
| S2 | The Y reset time constant omits chi and the bridge | The charge equations show that an error left on Y cancels exactly, but the current of Y's slow decay through the input's and VCM's resistances does not (design notes, section 2). It measured 2.19 LSB (sampler_blk, ss_cold) and 2 LSB of memory (convert, ss_cold). The fix is at the cause. The Y reset opens at h3 on its own register output RST_Y, and the switch stays minimum. The logic bench checks RST_Y's edges. | Fixed. sampler_blk gives 0.0029 LSB at ss_cold, and convert holds at every corner. The unit stays 4 x 4 um, since the case's remedy was not needed. |
| S3 | The EOC suppression rule discards a single conversion's valid result | rtl/sar.sv suppresses EOC only at an h1 with no completed conversion behind it, and no such h1 exists. A conversion starts only at h2, where START rising resumes, and reset and park never pass an h1. The logic bench holds the cases "START pulse one conversion long" and "START low pulse within a conversion". | Fixed. |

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

The fix interlocks the sampler's gates with RST_TOP and DRV_EN. They turn on
only after DRV_EN is low and off only after RST_TOP is low. The register
drives each output from a flop, and the order bench skews the register's
outputs the wrong way by 3 ns at ss_cold and ff_hot and counts order
violations.

### S2. The Y reset was still settling at the sampling instant

The plan budgeted the Y reset with 16 units where Y carries 32 (the binary
units, the terminating unit, chi and the bridge), and the minimum switch
gives a time constant near 60 ns at ss_cold. The case reasoned that the
error left on Y enters the input divided by 8; in fact that error cancels
in the charge equations. What does not cancel is the current of Y's decay
at the sampling instant, which leaves IR drops on the bottom plates and on
X: 2.19 LSB after a full-scale step at ss_cold.

The fix drives the Y reset from its own register output, RST_Y, which falls
at h3, 25 ns before the sampling instant. From then on Y floats and no
current flows. The switch stays minimum and the unit stays 4 x 4 um.

### S3. The EOC suppression rule lost a single conversion's result

The plan suppressed the first EOC after START rising. The register parks just
after h1 and resumes at h2, so a START pulse one conversion long converts once
and reaches an h1 whose EOC is that first one. The valid result was dropped,
and a host waiting for EOC waited for ever. A START low pulse within a
conversion dropped that conversion's EOC too.

The fix suppresses EOC only at an h1 with no completed conversion behind it,
and the register is built so that no such h1 exists. A conversion starts only
at h2, where START rising resumes, and neither reset nor the parked state
passes through an h1, so every EOC posts a whole conversion. The logic bench
holds both cases, a START pulse one conversion long and a START low pulse
within a conversion.
