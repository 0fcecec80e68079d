# QUARC

QUARC is an 8-bit, 2 MS/s single-ended successive-approximation ADC macro for
the analog inputs of a SKY130 microcontroller. Its capacitor DAC is a 4+4
split array with an integer 2C bridge and a 14-unit compensation capacitor
(chi) on the LSB side, so that the LSB side totals fifteen bridges and the
weights are binary without a fractional bridge or trimming. Inputs run from
0 to VREF = 1.2 V, so the LSB is 4.6875 mV. The supply runs from 1.7 to
1.9 V and the temperature from -40 to 85 C.

Every block is transistors on the sky130 kit (nfet_01v8, pfet_01v8,
cap_mim_m3_1, res_high_po). The benches are plain ngspice, and the register
is SystemVerilog run inside ngspice through d_cosim with Verilator.

## Block diagram

```
        VIN (1 kOhm)                                     VCM (1 kOhm): to the resets in the core
          |
   +------+------+  BP7..BP4  +---------------------------+   X   +---------+ OUTP/N +-------------+  CMP
   | sampler     |----------->| X: 8 4 2 1  + bridge 2     |------>| preamp  |------->| StrongARM   |---+
   | 9 TGs +     |  BP3..BP0  |    (met3 plate on X)       |       | PMOS in |        | + NOR SR    |   |
   | interlock   |----------->| Y: 8 4 2 1, term. 1,       |       +---------+        +------^------+   |
   +--^---^---^--+    BPT     |    chi 14 to VSSA          |                               | CLK      |
      |   |   |               | xr: X's mirror, 17 units;  |---xr--->^ (preamp's reference input)   |
 SAMP RST_TOP DRV_EN          | resets to VCM: X, replica  |                                          |
      |   |   |               | on xr (RST_TOP), Y (RST_Y) |                                          |
      |   |   |               +------------^---------------+                                          |
      |   |   |          drivers (VREF / VSSA / off) <- B7..B0, DRV_EN                                 |
   +--+---+---+-----------------------------------------------------------------------------+        |
   | register rtl/sar.sv (d_cosim): SAMP RST_TOP RST_Y DRV_EN EN B7..B0 -> buf_2 on VDDD;     |<-------+
   |                                DOUT7..0, EOC to the host; EN to preamp and latch         |
   +------------------------------------------------------------------------------------------+
```

The array with X's mirror and the three resets is cdac_core, the drawn core
(docs/plots/cdac_core.png). The preamplifier compares X with xr, and its
outputs are shorted from each CLK rise until the bottom plates have settled,
so that every trial starts from balance. EN, from the register, turns the
preamplifier's bias off and holds the latch's clock while the converter is
parked, so the macro converts back to back, one conversion at a time, or
draws leakage alone.

Each view of the design has its own folder, as the table below lists.

| folder | what it holds |
|---|---|
| blocks/ | The schematics, one subcircuit a file. These are the sampler, drivers, cdac, topsw, cdac_core, preamp and latch, then comparator, which only wires the preamplifier to the latch for the macro and the block benches, and quarc, the top that only wires the blocks. |
| layout/ | The drawn core, cdac_core.py in klayout.db, with the reset cell topsw.py. `make layout` writes build/layout/cdac_core.gds, which signoff extracts and which is never committed. |
| rtl/ | The register and its d_cosim wrapper. |
| model/ | The behavioural model quarc.py, which solves the charge equations over the extracted core's capacitance matrix, and the checks of its parameters in quarc_params.py. |
| flow/ | The register through the stock OpenROAD flow, with its config.mk and constraints. |
| benches/ | The converter decks that tools/gen_benches.py writes, the block benches, the logic bench, the model bench, the corners' crossings and the model's agreement on 30 mismatch samples. |
| tools/ | The bench generator, the measurement code, the core's capacitance matrix, bench times, the crossings' table, the flow's figures, the datasheet's generator and the layout plot. |
| tests/ | The project's tests, with the planted faults in tests/faults/ and the project's own test inputs in tests/cases/. |
| signoff/ | The two configurations, quarc.toml with every row and cdac_core.toml for the drawn core alone, the locked limits and the pending list. |
| docs/ | The datasheet, the design notes, the review table and the plots. |

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 0e854d6
on this machine. That run had an empty HOME and CI=true, exited 0 after
1224 s on 8 cores, and ended SIGNOFF PASS for both configurations
(quarc.toml 1191 s, its rows 994 s and its faults 197 s, with cdac_core.toml
beside it, 51 s). The column "view" says what was simulated. Since the core
is drawn, every converter and CDAC row simulates the extracted cdac_core
(Magic, capacitance only) with the other blocks as transistor schematics
whose wire loads are estimates. signoff's table calls such a run "met on
the schematic", and its notes list the blocks taken from their SPICE. The
model's rows run model/quarc.py on parameters from block runs of the same
extracted core at the corner. The bench time is the wall time over the
bench's runs in that CI run, one ngspice thread a run with eight at once, as
tools/bench_times.py adds it up. This host ran about three times faster
than the host of the CI run of 3ea8bd6 (3356 s), so times from different
hosts are not comparable (design notes, section 13.8).

| row | requirement | figure | corner | run (bench) | view | met | bench time |
|---|---|---|---|---|---|---|---|
| cdac_dnl | DNL <= 0.3 LSB | 0.030 / 0.026 / 0.034 LSB | tt / ss_cold / ff_hot | quarc: dnl | extracted core | yes | 210 s, 3 runs |
| core_carry_dnl (own row, cdac_core.toml) | worst carry DNL within +-0.3 LSB | 0.027 / 0.006 / 0.026 LSB | tt / ss_cold / ff_hot | cdac_core: core_carries | extracted core | yes | within cdac_core's 51 s |
| drawn core: DRC, LVS | zero errors in both decks, match | 0 errors, match | - | cdac_core: drc, lvs | layout | yes (SIGNOFF PASS) | 51 s, whole run |
| carry_dnl_mismatch | 3 sigma within +-0.5 LSB | -0.142 ... +0.234 LSB | tt, 30 samples | quarc: carries | extracted core | yes | 468 s, 30 runs |
| carry_dnl_mismatch_stretch | 3 sigma within +-0.3 LSB (stretch) | -0.142 ... +0.234 LSB | tt, 30 samples | quarc: carries | extracted core | yes (stretch) | (same runs) |
| offset_mismatch | mean +- 3 sigma within +-12 mV | -7.48 ... +5.97 mV | tt, 30 samples | quarc: offset | extracted core | yes | 2315 s, 30 runs |
| gain | within +-0.5 % | -0.025 % | tt | quarc: gain | extracted core | yes | 149 s, 1 run |
| dc_inputs | every input within +-1 LSB | 0 / 0 / 0 LSB | tt / ss_cold / ff_hot | quarc: convert | extracted core | yes | 447 s, 3 runs |
| sine_tt | SNDR >= 46 dB | 50.1 dB | tt | quarc: sine | extracted core | yes | 602 s, 1 run |
| power | <= 300 uW | 38.8 uW | tt | quarc: convert | extracted core | yes | (convert) |
| sndr_model | SNDR >= 46 dB (4096 points) | 49.63 / 49.64 / 49.58 dB | tt / ss_cold / ff_hot | quarc: model | model (parameters from the extracted core and the preamplifier's runs) | yes | 141 s, 3 runs |
| sndr_model_stretch | >= 48 dB (stretch) | 49.63 / 49.64 / 49.58 dB | tt / ss_cold / ff_hot | quarc: model | model | yes (stretch) | (same runs) |
| model_agreement | \|model - transistors\| <= 0.1 LSB (worst of 31 transitions, carry by carry) | 0.011 / 0.028 / 0.018 LSB | tt / ss_cold / ff_hot | quarc: model | model and extracted core | yes | (same runs) |
| model_carry_dnl (own row) | model's worst carry within +-0.3 LSB | +0.037 / +0.033 / +0.042 LSB | tt / ss_cold / ff_hot | quarc: model | model | yes | (same runs) |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0, 0 | no corner | quarc: logic (Icarus) | RTL | yes | under 1 s |
| flow_setup, flow_hold | slack >= 0 at slow and fast, 5 % derate | 0.728 ns, 0.264 ns | no corner (slow, fast Liberty) | quarc: flow | RTL through the stock flow | yes | 73 s, 1 run |
| flow_violations | no routed DRC or antenna violation | 0 | no corner | quarc: flow | routed | yes | (same run) |
| sampling_order (own row) | 0 order violations | 0 / 0 / 0 | tt / ss_cold / ff_hot | quarc: order | extracted core | yes | 169 s, 3 runs |
| tracking_error (own row) | <= 0.1 LSB | 0.0007 / 0.0057 / 0.0004 LSB | tt / ss_cold / ff_hot | quarc: sampler_blk | extracted core | yes | 312 s, 3 runs |
| comparator_decisions (own row) | 0 wrong of 16 | 0 / 0 / 0 | tt / ss_cold / ff_hot | quarc: comparator | schematic | yes | 35 s, 3 runs |
| latch_decisions, latch_glitches (own rows) | 15 right reads, 0 glitches | 15, 0 at each | tt / ss_cold / ff_hot | quarc: latch_blk | schematic | yes | 20 s, 3 runs |
| comparator_float_decisions (own row) | 0 wrong of 16, inputs floating, C_X = C_xr | 0 / 0 / 0 | tt / ss_cold / ff_hot | quarc: comparator_float | schematic | yes | 208 s, 3 runs |
| comparator_memory (own row) | memory <= 0.05 LSB, inputs floating | 0.000 / 0.000 / 0.016 LSB | tt / ss_cold / ff_hot | quarc: comparator_float | schematic | yes | (same runs) |
| comparator_core_decisions (own row) | 0 wrong of 16 after saturating trials, real drivers and core | 0 / 0 / 0 | tt / ss_cold / ff_hot | quarc: comparator_core | extracted core | yes | 712 s, 3 runs |
| comparator_core_memory (own row) | memory <= 0.05 LSB, real drivers and core | 0.000 / 0.016 / 0.016 LSB | tt / ss_cold / ff_hot | quarc: comparator_core | extracted core | yes | (same runs) |
| converter_power (own row) | <= 44 uW at 2 MS/s | 38.8 uW | tt | quarc: convert | extracted core | yes | (convert) |
| parked_current (own row) | <= 100 nA parked, CLK running | 9.13 nA | tt | quarc: parked_blk | extracted core | yes | 39 s, 3 runs (all corners) |
| parked_current_corners (own row, printed) | the same, printed at every corner (stretch) | 9.13 / 0.34 / 1743 nA | tt / ss_cold / ff_hot | quarc: parked_blk | extracted core | over 100 nA at ff_hot (stretch, gates nothing) | (same runs) |
| single_conversions (own row) | three single conversions within +-1 LSB | 0 / 0 / 0 LSB | tt / ss_cold / ff_hot | quarc: modes | extracted core | yes | 250 s, 3 runs |

Y stays inside its range of -0.04 to 1.17 V over the convert runs (design
review R1). It spans 0.017 to 1.092 V at tt, 0.216 to 1.120 V at ss_cold and
-0.015 to 1.113 V at ff_hot. The energy a conversion at 2 MS/s is 19.4 /
12.6 / 28.7 pJ at tt / ss_cold / ff_hot. The datasheet gives the power and
the energy at the other corners (section 4), the modes and the slow clock
(section 4) and the model's full linearity (section 5).

The planted faults are caught in the same run. In quarc.toml five faults
fail their rows. The register's trial bits in the wrong order fail logic.
Chi drawn with 13 units fails cdac_dnl and, through the model's own AC run of
the extracted core, model_carry_dnl. Chi drawn on the sampled plate fails
gain. The preamplifier's bias switch tied on, so that EN no longer turns the
bias off, fails parked_current. In cdac_core.toml the bridge's nodes swapped
in the layout script's legend fail lvs.

The design notes hold the figures behind these rows. Section 6 gives the
drawn core's capacitance matrix against its budgets, section 8 the block
figures and convert at the three corners and six crossings (`make
crossings`, extracted core), section 9 the comparator with both inputs
floating and the converter's own transitions, section 10 the model's split
of its worst carry and its agreement on planted cases and mismatch samples,
and section 13 the modes and the power: the comparator's memory split and
mended, the lower-power preamplifier, the parked current, single
conversions, the slow clock, the DNL bench's LSB, the time step and the
converter's own transitions within 0.1 LSB of the DNL bench at ss_cold and
ff_hot (`make transitions`).

Only SIGNOFF PASS is signed off. signoff/pending, which CI prints, holds the
project's own open items, none of them a row of the specification: the
drivers bench's settling figure on X, the comparator bench's recovery
figure (three attempts recorded), the preamplifier's gain at one crossing
of the corners, the sampler's tau at ss_cold against its design budget, and
the parts not built yet (the four undrawn blocks with the assembled macro,
and the 10-bit version). The datasheet (docs/datasheet.md) gives every
figure with its view and run, and each pending item with its reason.

## Tools this project needs

The project needs `signoff`, the machine's sign-off command (`signoff
help`). It is the project's sign-off, and `signoff run signoff/quarc.toml`
judges every row of the specification. Its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending with its reason.

The project also needs the tools in the table below. signoff itself runs
KLayout, Magic and netgen for the drawn core's DRC, LVS and extraction.

| tool | used for |
|---|---|
| ngspice 45 with XSPICE d_cosim and its vlnggen script | every bench, with the register inside |
| Verilator 5 | the register in d_cosim |
| Icarus Verilog (iverilog 13) | the logic bench |
| GNU make and a C++ compiler | the build |
| Python 3 with numpy, and matplotlib for the plots | measurements, model, tests, datasheet |
| a Python with the klayout module ($PYTHON_EXE, else the klayout package, read by make as KLAYOUT_PYTHON) | the layout scripts |
| the sky130A kit under $PDK_ROOT | every device |
| the stock OpenROAD flow in $FLOW_HOME with openroad and yosys | the register's flow |

## Two commands from a fresh clone

    make convert      # builds the register and the drawn core, then one conversion
                      # run at typical: signoff sim signoff/quarc.toml convert --corner tt
    make test         # the project's tests: measurement code, the model, the capacitance
                      # matrix, the flow's figures, the datasheet's generator, the
                      # crossings' table, the reset cell's bench, the logic bench

The longer runs below are not in CI. Their results are recorded in the
design notes, and `make help` lists every target.

| target | what it runs |
|---|---|
| make corners, make crossings | the block benches at the corners and at their crossings |
| make transitions | the converter's own transitions against the DNL bench (about 16 minutes here, beside other runs) |
| make slow-clock | convert at slower clocks at ff_hot, one thread a clock (SLOW_TCLK, the clock periods in seconds) |
| make topsw-layout | the reset cell alone, with its DRC, LVS and tp capacitance |
| make model-agreement | the model against the transistors on 30 mismatch samples, chi drawn with 13 units and a coupling probe |
| make model | the model bench at one corner |
| make flow | the register's flow alone (about 80 s) |
| make datasheet | the datasheet's plots and figures table from a sign-off run's folder (RUN=build/signoff/quarc by default) |

CI (`.ci/run`) installs what it uses and runs `make all` and `make test`.
It then runs `signoff run` on every configuration in signoff/. cdac_core.toml
runs beside quarc.toml with KLayout on one thread. CI prints signoff/pending
and the time of each bench.
