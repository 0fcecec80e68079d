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
        VIN (1 kOhm)                                              VCM (1 kOhm)
          |                                                          |
   +------+------+  BP7..BP4  +---------------------------+   X   +--+------+ OUTP/N +-------------+  CMP
   | sampler     |----------->| X: 8 4 2 1  + bridge 2     |------>| preamp  |------->| StrongARM   |---+
   | 9 TGs +     |  BP3..BP0  |    (met3 plate on X)       |       | PMOS in |        | + NOR SR    |   |
   | interlock   |----------->| Y: 8 4 2 1, term. 1,       |       +---------+        +------^------+   |
   +--^---^---^--+    BPT     |    chi 14 to VSSA          |                               | CLK      |
      |   |   |               | X reset (RST_TOP), Y reset |                                          |
 SAMP RST_TOP DRV_EN          | (RST_Y, minimum switch)    |                                          |
      |   |   |               +------------^---------------+                                          |
      |   |   |          drivers (VREF / VSSA / off) <- B7..B0, DRV_EN                                 |
   +--+---+---+-----------------------------------------------------------------------------+        |
   | register rtl/sar.sv (d_cosim): SAMP RST_TOP RST_Y DRV_EN B7..B0 -> buf_2 on VDDD;        |<-------+
   |                                DOUT7..0, EOC to the host                                 |
   +------------------------------------------------------------------------------------------+
```

Files: blocks/ (one .subckt a file: sampler, drivers, cdac, topsw, cdac_core,
preamp, latch, and quarc, the wiring-only top), rtl/ (the register and its
d_cosim wrapper), benches/ (converter decks, block benches, the logic bench),
tools/ (bench generator and measurement code), tests/, signoff/, docs/
(design notes, review table), doc/ (second-review cases that held).

## Results

Every figure below comes from `.ci/run` on a clean clone of commit c95e4a2
on this machine (its `signoff run signoff/quarc.toml`: verdict SIGNOFF OPEN,
25 min on 8 cores; the commits after it change documentation only), on the schematic: transistors with estimated wire
loads, no extracted layout yet. "bench" is the bench of signoff/quarc.toml
that printed it; the run's time of each bench is in the last column (one
ngspice thread a run; processor seconds over all its runs).

| row | requirement | figure | corner | run (bench) | view | met | bench time |
|---|---|---|---|---|---|---|---|
| cdac_dnl | DNL <= 0.3 LSB | 0.025 / 0.016 / 0.019 LSB | tt / ss_cold / ff_hot | dnl | schematic | yes (extracted array: pending) | 540 s, 3 runs |
| carry_dnl_mismatch | 3 sigma within +-0.5 LSB | -0.029 ... +0.202 LSB | tt, 30 samples | carries | schematic | yes | 1388 s, 30 runs |
| carry_dnl_mismatch_stretch | 3 sigma within +-0.3 LSB (stretch) | -0.029 ... +0.202 LSB | tt, 30 samples | carries | schematic | yes | (same runs) |
| offset_mismatch | mean +- 3 sigma within +-12 mV | -8.69 ... +6.91 mV | tt, 30 samples | offset | schematic | yes | 2231 s, 30 runs |
| gain | within +-0.5 % | -0.070 % | tt | gain | schematic | yes | 149 s |
| dc_inputs | every input within +-1 LSB | 0 LSB (all sixteen on their predicted code) | tt, ss_cold, ff_hot | convert | schematic | yes | 445 s, 3 runs |
| sine_tt | SNDR >= 46 dB | 49.9 dB | tt | sine | schematic | yes | 599 s |
| power | <= 300 uW | 100.2 uW | tt | convert | schematic | yes | (convert) |
| sndr_model, sndr_model_stretch | >= 46 dB, 48 (stretch) | none | - | model | model | no: not built (pending) | - |
| model_agreement | <= 0.1 LSB | none | - | model | model | no: not built (pending) | - |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0, 0 | no corner | logic (Icarus) | RTL | yes | 1 s |
| flow_setup, flow_hold, flow_violations | slack >= 0, no violations | none | - | flow | - | no: not built (pending) | - |
| sampling_order (own row) | 0 order violations | 0 / 0 / 0 | tt / ss_cold / ff_hot | order | schematic | yes | 187 s, 3 runs |
| tracking_error (own row) | <= 0.1 LSB | 0.0003 / 0.0029 / 0.0002 LSB | tt / ss_cold / ff_hot | sampler_blk | schematic | yes | 336 s, 3 runs |

Y's range over the convert runs (design review R1; convert prints y_min_v
and y_max_v): 0.009 ... 1.099 V at tt, 0.202 ... 1.127 V at ss_cold,
-0.026 ... 1.118 V at ff_hot, inside -0.04 ... 1.17 V. Power at the other
corners (convert, not a row): 63.7 uW at ss_cold, 148.9 uW at ff_hot. Block figures (preamplifier gain and noise,
latch delay, driver settling, gate orderings, switch resistances and
leakage) are in docs/design-notes.md with the runs that made them.

The verdict of that run is SIGNOFF OPEN: what fails is on signoff/pending,
which CI prints (the model, the register's flow, the drawn core, one planted
fault that needs the layout, the datasheet). SIGNOFF OPEN is not a sign-off.
The three planted faults built so far (tests/faults: the register's trial
bits in the wrong order, chi built with 13 units, chi wired to the sampler)
are each caught by their row in the same run.

## Tools this project needs

- `signoff`, the machine's sign-off command (`signoff help`). It is the
  project's sign-off: `signoff run signoff/quarc.toml` judges every row of
  the specification. Its last line is the verdict, and only SIGNOFF PASS is
  signed off; SIGNOFF OPEN means that everything that failed stands in
  signoff/pending with its reason.
- ngspice 45 with XSPICE d_cosim and its `vlnggen` script, Verilator 5,
  Icarus Verilog (iverilog 13), GNU make, a C++ compiler, Python 3 with
  numpy, and the sky130A kit under $PDK_ROOT.

## Two commands from a fresh clone

    make convert      # builds the register, then one conversion run at typical:
                      # signoff sim signoff/quarc.toml convert --corner tt
    make test         # the project's tests: measurement code and the logic bench

CI (`.ci/run`) installs what it uses, runs `make all` and `make test`, then
`signoff run` on every configuration in signoff/, and prints signoff/pending
and the time of each run.
