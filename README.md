# QUARC

QUARC is an 8-bit, 2 MS/s single-ended successive-approximation ADC macro for
the analog inputs of a SKY130 microcontroller. Its capacitor DAC is a 4+4
split array with an integer 2C bridge and a 14-unit compensation capacitor
(chi) on the LSB side, so that the LSB side totals fifteen bridges and the
weights are binary without a fractional bridge or trimming. Inputs run from
0 to VREF = 1.2 V (LSB 4.6875 mV); supply 1.7 to 1.9 V, -40 to 85 C.

Everything here is transistors on the sky130 kit (nfet_01v8, pfet_01v8,
cap_mim_m3_1, res_high_po), benches in plain ngspice, and the register in
SystemVerilog run inside ngspice through d_cosim with Verilator.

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
   | register rtl/sar.sv (d_cosim): SAMP RST_TOP RST_Y DRV_EN B7..B0 -> buf_2 on VDDD;        |<-------+
   |                                DOUT7..0, EOC to the host                                 |
   +------------------------------------------------------------------------------------------+
```

The array with X's mirror and the three resets is cdac_core, the drawn core
(docs/plots/cdac_core.png); the preamplifier compares X with xr.

Files, one view a folder:
- blocks/: the schematics, one .subckt a file (sampler, drivers, cdac, topsw,
  cdac_core, preamp, latch, and quarc, the wiring-only top);
- layout/: the drawn core, `cdac_core.py` (klayout.db; its floorplan and the
  reasons for it in its docstring) with the reset cell `topsw.py`; `make
  layout` writes build/layout/cdac_core.gds (never committed), which
  signoff extracts; docs/plots/cdac_core.png is its picture (`make plots`);
- rtl/: the register and its d_cosim wrapper;
- model/: the behavioural model, `quarc.py` (the charge equations over the
  extracted core's capacitance matrix; SNDR, linearity, carries, mismatch)
  with its parameters' checks, `quarc_params.py`;
- flow/: the register through the stock OpenROAD flow (`flow/run`, its
  config.mk and constraints with their reasons);
- benches/: converter decks (written by tools/gen_benches.py), block benches,
  the logic bench, the model bench (benches/model/run.py: the block runs that
  feed the model, and the transistors' side it is compared with),
  benches/crossings.toml (the corners' crossings) and
  benches/model/agreement.toml (the model on 30 mismatch samples);
- tools/: the bench generator, measurement code (quarc_meas.py), the core's
  capacitance matrix (capmatrix.py), bench times, the crossings' table, the
  flow's figures, the datasheet's generator (datasheet.py), the layout plot;
  tests/ (with tests/faults/, the planted faults, and tests/cases/);
- signoff/: quarc.toml (every row; the drawn core simulated from its
  extraction), cdac_core.toml (the drawn core alone: DRC, LVS, its row),
  the locked limits, pending;
- docs/: datasheet.md (pins, timing, figures with their views and runs,
  plots), design-notes.md (budgets, the drawn core, design failures, the
  crossings, the comparator in its real configuration, the model and its
  agreement, the register's flow), review.md (every finding of the design
  review and its test or run), plots/.

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 304dbca
on this machine (empty HOME, CI=true: exit 0, 1350 s on 8 cores; both
configurations SIGNOFF PASS). "view" says what was simulated: since the core
is drawn, every converter and CDAC row simulates the extracted cdac_core
(Magic, capacitance only) with the other blocks as schematics (transistors;
their wire loads are estimates; signoff's table calls such a run "met on the
schematic", and its notes list the blocks taken from their SPICE); the
model's rows run model/quarc.py on parameters from block runs of that same
extracted core at the corner. Bench time: processor seconds over the bench's
runs in that CI run (one ngspice thread a run), from tools/bench_times.py.

| row | requirement | figure | corner | run (bench) | view | met | bench time |
|---|---|---|---|---|---|---|---|
| cdac_dnl | DNL <= 0.3 LSB | 0.027 / 0.018 / 0.022 LSB | tt / ss_cold / ff_hot | quarc: dnl | extracted core | yes | 464 s, 3 runs |
| core_carry_dnl (own row, cdac_core.toml) | worst carry DNL within +-0.3 LSB | +0.031 / +0.025 / +0.025 LSB | tt / ss_cold / ff_hot | cdac_core: core_carries | extracted core | yes | 143 s, 3 runs |
| drawn core: DRC, LVS | zero errors in both decks, match | 0 errors, match | - | cdac_core: drc, lvs | layout | yes (SIGNOFF PASS) | 114 s, whole run |
| carry_dnl_mismatch | 3 sigma within +-0.5 LSB | -0.142 ... +0.239 LSB | tt, 30 samples | quarc: carries | extracted core | yes | 1100 s, 30 runs |
| carry_dnl_mismatch_stretch | 3 sigma within +-0.3 LSB (stretch) | -0.142 ... +0.239 LSB | tt, 30 samples | quarc: carries | extracted core | yes | (same runs) |
| offset_mismatch | mean +- 3 sigma within +-12 mV | -9.79 ... +8.54 mV | tt, 30 samples | quarc: offset | extracted core | yes | 1762 s, 30 runs |
| gain | within +-0.5 % | -0.038 % | tt | quarc: gain | extracted core | yes | 117 s |
| dc_inputs | every input within +-1 LSB | 0 LSB (all sixteen on their predicted code) | tt, ss_cold, ff_hot | quarc: convert | extracted core | yes | 337 s, 3 runs |
| sine_tt | SNDR >= 46 dB | 49.8 dB | tt | quarc: sine | extracted core | yes | 488 s |
| power | <= 300 uW | 101.2 uW | tt | quarc: convert | extracted core | yes | (convert) |
| sndr_model | SNDR >= 46 dB (4096 points) | 49.63 / 49.67 / 49.57 dB | tt / ss_cold / ff_hot | quarc: model | model (parameters from the extracted core and the preamplifier's runs) | yes | 258 s, 3 runs |
| sndr_model_stretch | >= 48 dB (stretch) | 49.63 / 49.67 / 49.57 dB | tt / ss_cold / ff_hot | quarc: model | model | yes | (same runs) |
| model_agreement | \|model - transistors\| <= 0.1 LSB (worst of 31 transitions, carry by carry) | 0.007 / 0.009 / 0.019 LSB | tt / ss_cold / ff_hot | quarc: model | model and extracted core | yes | (same runs) |
| model_carry_dnl (own row) | model's worst carry within +-0.3 LSB | +0.037 / +0.033 / +0.042 LSB | tt / ss_cold / ff_hot | quarc: model | model | yes | (same runs) |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0, 0 | no corner | quarc: logic (Icarus) | RTL | yes | under 1 s |
| flow_setup, flow_hold | slack >= 0 at slow and fast, 5 % derate | 0.707 ns, 0.272 ns | no corner (slow, fast Liberty) | quarc: flow | RTL through the stock flow | yes | 78 s |
| flow_violations | no routed DRC or antenna violation | 0 | no corner | quarc: flow | routed | yes | (same run) |
| sampling_order (own row) | 0 order violations | 0 / 0 / 0 | tt / ss_cold / ff_hot | quarc: order | extracted core | yes | 160 s, 3 runs |
| tracking_error (own row) | <= 0.1 LSB | 0.0008 / 0.0058 / 0.0004 LSB | tt / ss_cold / ff_hot | quarc: sampler_blk | extracted core | yes | 290 s, 3 runs |
| comparator_decisions (own row) | 0 wrong of 16 | 0 / 0 / 0 | tt / ss_cold / ff_hot | quarc: comparator | schematic | yes | 16 s, 3 runs |
| latch_decisions, latch_glitches (own rows) | 15 right reads, 0 glitches | 15, 0 at each | tt / ss_cold / ff_hot | quarc: latch_blk | schematic | yes | 14 s, 3 runs |
| comparator_float_decisions (own row) | 0 wrong of 16, inputs floating, C_X = C_xr | 0 / 0 / 0 | tt / ss_cold / ff_hot | quarc: comparator_float | schematic | yes | 105 s, 3 runs |

Y's range over the convert runs (design review R1): 0.018 ... 1.091 V at
tt, 0.216 ... 1.121 V at ss_cold, -0.014 ... 1.112 V at ff_hot, inside
-0.04 ... 1.17 V. Power at the other corners (convert, not a row): 64.7 uW
at ss_cold, 149.9 uW at ff_hot. The planted faults are caught in the same
run: in quarc.toml the register's trial bits in the wrong order (logic),
chi drawn with 13 units (cdac_dnl, and through the model's own AC run of the
extracted core, model_carry_dnl: -0.457 LSB at tt) and chi drawn on the
sampled plate (gain), 4 of 4 in 287 s; in cdac_core.toml the bridge's nodes
swapped in the layout script's legend (lvs), 1 of 1.

The model (docs/design-notes.md, section 10): its worst carry split into
its sources at tt (pY +0.114 LSB, X's units 0.5 % smaller than the LSB
side's -0.078, the rest under 0.004), its full linearity over 30 mismatch
seeds (datasheet, section 5), and `make model-agreement` (not in CI; run on
earlier states of this tree, between 1c88ea4 and 250946d: the bench's later
additions print more figures and change none of these): chi drawn with 13 units
(model -0.457 LSB, agreement 0.0075), a 0.01 C0 probe from X to bp3
(-0.130 at the carries, +0.150 at 16k+8, agreement 0.0072), and 30 mismatch
samples, each model reading that sample's unit values (transistors' worst
carry -0.140 ... +0.164 LSB; agreement 0.0047 ... 0.0085, all 30 within
0.1). The drawn core's capacitance matrix (tools/capmatrix.py, nominal cap):
pY 0.211 C0 (budget 0.3), X-Y coupling -0.0007 C0 (budget 0.01), X to
switched plates beyond each unit's own 0.0005 C0 (budget 0.003), C_X 0.29 %
above C_xr; section 6. Block figures (preamplifier gain, noise as a .noise
estimate and current, latch delay, driver settling, gate orderings, switch
resistances and leakage), at the three corners and six crossings of them,
are in section 8, with the command that made each (`make corners`, `make
crossings`: on the schematic core, before the drawn core joined); the
comparator with both inputs floating and the converter's own transitions
against the DNL bench (`make transitions`) in section 9.

The verdicts of that run: cdac_core SIGNOFF PASS; quarc SIGNOFF PASS. Only
SIGNOFF PASS is signed off. signoff/pending, which CI prints, holds three
checks of the project's own, no row of the specification: the drivers
bench's settling figure on X at three corners, the converter's transitions
against the DNL bench at ff_hot (0.158 LSB at code 128 against 0.1; attempt
1 of 3 recorded), and comparator_float's stand-in for the drivers. The
datasheet (docs/datasheet.md) gives every figure with its view and run
(`make datasheet` wrote its table and plots from the run of 304dbca).

## Tools this project needs

- `signoff`, the machine's sign-off command (`signoff help`). It is the
  project's sign-off: `signoff run signoff/quarc.toml` judges every row of
  the specification. Its last line is the verdict, and only SIGNOFF PASS is
  signed off; SIGNOFF OPEN means that everything that failed stands in
  signoff/pending with its reason.
- ngspice 45 with XSPICE d_cosim and its `vlnggen` script, Verilator 5,
  Icarus Verilog (iverilog 13), GNU make, a C++ compiler, Python 3 with
  numpy (and matplotlib for the datasheet's plots), a Python with the
  klayout module for the layout scripts ($PYTHON_EXE, else the klayout
  package: make reads KLAYOUT_PYTHON), the sky130A kit under $PDK_ROOT, and
  the stock OpenROAD flow in $FLOW_HOME with openroad and yosys (the
  register's flow). signoff runs KLayout, Magic and netgen for the drawn
  core's DRC, LVS and extraction.

## Two commands from a fresh clone

    make convert      # builds the register and the drawn core, then one conversion
                      # run at typical: signoff sim signoff/quarc.toml convert --corner tt
    make test         # the project's tests: measurement code, the model, the capacitance
                      # matrix, the flow's figures, the datasheet's generator, the
                      # crossings' table, the reset cell's bench, the logic bench

Longer runs, not in CI, whose results are recorded in docs/design-notes.md:
`make crossings` and `make corners` (block benches at the corners and their
crossings), `make transitions` (about 14 minutes), `make topsw-layout` (the
reset cell alone: DRC, LVS, its tp capacitance), `make model-agreement` (the
model against the transistors on 30 mismatch samples, chi drawn with 13
units and a coupling probe). Also `make model` (the model bench at one
corner), `make flow` (the register's flow alone, about 80 s) and `make
datasheet` (the datasheet's plots and figures table from a sign-off run's
folder, RUN=build/signoff/quarc by default).

CI (`.ci/run`) installs what it uses, runs `make all` and `make test`, then
`signoff run` on every configuration in signoff/ (cdac_core.toml with
KLayout on one thread), and prints signoff/pending and the time of each
bench.
