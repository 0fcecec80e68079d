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

RESULTS_TABLE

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
