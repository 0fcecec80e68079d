# QUARC datasheet

QUARC is an 8-bit, 2 MS/s single-ended SAR ADC macro on the sky130 kit.
The last whole sign-off run is the one that section 7 names, with its
verdicts. signoff/quarc.toml holds every row of the specification, and
signoff/cdac_core.toml the drawn core's DRC, LVS and its own row. The project's own open items stand on its
pending list (section 7, "Not met"), and none of them is a row of the
specification. Every figure below says what it was simulated on (its view)
and which run made it.

`make datasheet` (tools/datasheet.py) writes the figures table of section 7
and the plots of section 8 from a sign-off run's folder. The rest of this
sheet is written by hand.

## 1. What QUARC is

QUARC converts one analog input, 0 to VREF = 1.2 V, to an 8-bit code at up
to 2 MS/s (one conversion every ten cycles of a 20 MHz clock), for the
general-purpose analog inputs of a microcontroller. It samples the input on
the bottom plates of a 4+4 split capacitor array whose bridge is exactly two
unit capacitors, with a 14-unit compensation capacitor on the LSB side, so
that the weights are binary without a fractional bridge or any trim (QUARC
specification, "The technique"). A PMOS-input preamplifier with resistor
loads and a StrongARM latch compare the MSB top plate X with its mirror xr.
The successive-approximation register is synthesisable SystemVerilog
(rtl/sar.sv). The macro (blocks/quarc.sp) holds the sampler, the bottom-plate
drivers, the drawn core cdac_core with the array, the top-plate resets and
X's mirror, the preamplifier and the latch. The register sits outside it on
the digital supply. No block is trimmed, and there is no feedback amplifier
and no self-biased block (section 10).

## 2. Pins

### 2.1 The macro (subcircuit quarc)

The table below gives the macro's pins. Logic levels of the macro's control
inputs are those of VDDA. In every run they come from the register through
the kit's sky130_fd_sc_hd__buf_2 on VDDD, with VDDD = VDDA. Other VDDD and
VDDA pairings were not run.

| pin | direction | domain | meaning |
|---|---|---|---|
| vin | in | analog, 0 ... VREF | The input. Its source charges the 31 sampled units (31 C0: 1.07 pF typical, 1.19 pF at cap high) and the sampler's junctions from h2 to h4 (50 ns). Its source resistance must not exceed 1 kOhm, the value that every figure is run with. |
| vref | in | analog, 1.2 V | The reference: the drivers pull each bottom plate to VREF or VSSA at every trial. The macro has no decoupling; every figure is run with a 50 Ohm source. |
| vcm | in | analog, 0.6 V | Mid-scale: the top-plate resets hold X, Y and xr at VCM from h1 to h3 (Y) or h4 (X, xr); xr then floats as the preamplifier's reference. Every figure is run with a 1 kOhm source. |
| clk | in | CLK, 2 to 20 MHz | The latch evaluates while CLK is high and holds CMP while it is low; one NMOS gate of the latch's clock buffer loads the pin. The same CLK clocks the register. |
| en | in | register output | High: the comparator is on, from the h2 that begins a frame to the h2 after the last frame's h1. Low: the preamplifier's bias and tail are off and the latch's clock is held at its buffer's first stage, so CMP keeps its last value and the macro draws leakage (section 4). |
| samp | in | register output | Sampler on, h2 to h4. The sampler's own interlock opens its gates only after DRV_EN has been low for a delay, and closes them only after RST_TOP has been low for a delay (QUARC architecture, section 4). |
| rst_top | in | register output | High: X and xr held at VCM. Its fall at h4 is the sampling instant. |
| rst_y | in | register output | High: Y (the LSB top plate, inside cdac_core) held at VCM. Falls at h3, one half cycle before rst_top. |
| drv_en | in | register output | High: the drivers hold every bottom plate at VREF or VSSA (h5 to the next h2); low: all driver outputs off. |
| b7 ... b0 | in | register output | The trial code, MSB first: bK = 1 puts group K's bottom plates at VREF (8 4 2 1 units on X for b7..b4, on Y for b3..b0). |
| cmp | out | VDDA logic | The decision, set while CLK is high and held by a NOR SR latch until the next decision: 1 when X < VCM (keep the trial bit). |
| vdda, vssa | supply | analog | 1.7 to 1.9 V. Supplies the sampler's and drivers' logic, the resets' gate inverters, the preamplifier and the latch. |

### 2.2 The register (module sar, rtl/sar.sv)

The register's pins follow.

| pin | direction | domain | meaning |
|---|---|---|---|
| clk | in | CLK | 2 to 20 MHz, 50 % duty; half cycles h0 ... h19, h0 a rising edge (25 ns each at 20 MHz). |
| rst_n | in | CLK (release) | Asynchronous reset, active low: parks the register (EN 0, RST_TOP 1, RST_Y 1, DRV_EN 0, SAMP 0, B 0, DOUT 0, EOC 0). Its release must come from logic clocked by CLK and meet recovery to a CLK rising edge. |
| start | in | CLK | Synchronous to CLK: read at the CLK rising edge that would be h2. High there: a conversion begins (back to back while it stays high); low: the register parks and reads START again at every rising edge. |
| cmp | in | from the macro | The latch's decision, read at the CLK falling edges h7 ... h19 and h1. |
| en, samp, rst_top, rst_y, drv_en, b[7:0] | out | to the macro | As in 2.1; each comes straight from a flip-flop or from a two-input gate of two flip-flops clocked on opposite edges (one clean transition an edge). EN is the register's frame flag: it rises at the h2 that begins a frame and falls at the h2 that parks. |
| dout[7:0] | out | to the host | The last converted code; changes at h1 with EOC and then holds until the next EOC. |
| eoc | out | to the host | High for one clock cycle (50 ns) from h1: DOUT is new. Every h1 of a running register posts a whole conversion. |
| vddd, vssd | supply | digital | The register and its output buffers, 1.7 to 1.9 V; not in the power figure. |

## 3. Timing

A conversion takes ten cycles of the 20 MHz CLK, in half cycles h0 to h19 of
25 ns (QUARC architecture, section 3). It begins at h2 and posts its code at
the next conversion's h1, here called h21, 425 ns after its sampling instant
h4. With START held high the register converts back to back at 2 MS/s. The
table below gives each edge.

| edge | what happens |
|---|---|
| h0, CLK rising | the latch decides the previous conversion's last trial (B0) |
| h1, CLK falling | the register reads it: DOUT and EOC (high for one cycle) change; RST_TOP and RST_Y rise while the drivers still hold the bottom plates |
| h2, CLK rising | START is read; DRV_EN falls, SAMP rises; the sampler's gates open after its interlock delay: the bottom plates track VIN |
| h3, CLK falling | RST_Y falls (Y floats); the first trial code 1000_0000 is set, drivers still off |
| h4, CLK rising | RST_TOP falls: the sampling instant; SAMP falls, and the sampler opens after its interlock delay |
| h5, CLK falling | DRV_EN rises with the trial 1000_0000 |
| h6, h8, ... h20, CLK rising | the latch evaluates while CLK is high; the NOR SR latch holds CMP through the low half |
| h7, h9, ... h19, CLK falling | the register reads CMP (keep the trial bit when 1) and sets the next trial |

START and rst_n are synchronous to CLK (QUARC design review of the plan,
"Review of the first whole circuit"). The register reads START at the CLK
rising edge that would be h2, and the release of rst_n must meet recovery to
a CLK rising edge. After the release, the first rising edge that finds START
high is h2 of the first conversion, whose EOC is the first posted. START
falling inside a conversion lets it finish through h1 and post its EOC, so a
START pulse one conversion long gives one conversion.

EOC is high for one clock cycle from h1, a CLK falling edge, and DOUT is
valid from that edge until the next EOC. A host clocked by CLK reads DOUT at
the rising edge h2 while EOC is high.

The register's own timing comes from its stock OpenROAD flow (flow/run), and
flow/sar.sdc gives each constraint's reason. START and rst_n may change up to
10 ns after a CLK rising edge, and rst_n's release keeps its recovery and
removal checks. DOUT and EOC are valid 10 ns before the CLK rising edge after
h1. CMP may settle up to 4.34 ns after CLK rises. B settles within 5 ns of
its edge, and DRV_EN, SAMP, RST_TOP and RST_Y within 3 ns of theirs. The
figures table gives the slack at the slow and fast Liberty corners with a
5 % derate (rows flow_setup and flow_hold).

In the converter benches the register runs in d_cosim with bridge delays and
the kit's output buffers. There EOC and DOUT change 0.36 ns after the CLK
falling edge and RST_TOP falls 0.5 ns after the CLK rising edge (run:
convert, tt). These are bench delays, not the synthesised register's.

## 4. Supply, temperature and references

The table below gives the operating range and the conditions of every run.

| quantity | range or value | as run |
|---|---|---|
| VDDA (analog), VDDD (register) | 1.7 to 1.9 V | VDDD = VDDA at every corner |
| temperature | -40 to 85 C | the corners of section 6 |
| VREF | 1.2 V | through 50 Ohm, no decoupling |
| VCM | 0.6 V | through 1 kOhm |
| VIN source | 1 kOhm at most | 1 kOhm |
| CLK | 2 to 20 MHz, 0 to VDDA | 20 MHz, 1 ns edges through 50 Ohm; the slow clock of section 4 as it says |

VREF must not exceed VDDA, at power-up too, because the drivers' PMOS
sources are on VREF and their n-wells on VDDA.

Power (rows power and converter_power, section 7) is the average that
VDDA, VREF and VCM deliver at 2 MS/s, the register excluded. The rows judge
tt alone. The table below gives it at each corner with the energy a
conversion, from the convert bench of the CI run of 0e854d6 on a clean clone
(extracted core).

| corner | power at 2 MS/s | energy a conversion |
|---|---|---|
| tt | 38.8 uW | 19.4 pJ |
| ss_cold | 25.1 uW | 12.6 pJ |
| ff_hot | 57.5 uW | 28.7 pJ |

At tt and an ENOB of 7.95 (the model's SNDR, section 5) the energy a
conversion is a Walden figure of merit of 78 fJ a conversion step.

### Modes

The register sets the macro's mode through EN, SAMP, RST_TOP, RST_Y and
DRV_EN, and the host sets START and the clock. The table below gives the
modes (QUARC architecture, section 9) with the rows that judge them.

| mode | how | figure |
|---|---|---|
| running | START high: frames back to back at fCLK/10 | the power above; every row of section 7 |
| parked | START low at h2: the register parks and lowers EN; the preamplifier's bias and tail are off, the latch's clock is held, CMP keeps its last value | supply current with CLK running, row parked_current (tt) and parked_current_corners (printed at every corner) |
| single conversion | a START pulse of one clock cycle at h2; EN rises at that h2, and X and xr stay held by the resets until h4 while the preamplifier turns on | row single_conversions: three conversions, after reset, after a 10.1 us park and after a park of one cycle, each within +-1 LSB at every corner |
| slow clock | fCLK from 2 to 20 MHz (0.2 to 2 MS/s) | `make slow-clock`, not CI (below) |

Parked, SAMP and DRV_EN are low and RST_TOP and RST_Y high (section 3), so
X, Y and xr sit at VCM and the bottom plates float. The first frame after a
park tracks VIN for its 50 ns from wherever leakage left them.

The power stays near its 2 MS/s value at a slower clock, since the
preamplifier's bias runs for the whole frame. At a low sample rate the
energy a conversion is lowest with START pulses at the rate wanted and the
clock at 20 MHz, so that the macro parks between conversions.

The clock range is 2 to 20 MHz. `make slow-clock` converts the convert
bench's sixteen inputs at ff_hot, where leakage is largest, with every time
of the bench scaled to the clock period (convert_slow). Every code is its
predicted one at 2 MHz and at every slower clock run down to 45.5 kHz, and
a code is 8 LSB off at 31.25 kHz (QUARC design notes, section 13.6, commit
74e7056's blocks, with the equaliser then on the latch's gated clock). The
power at 2 MHz was 38.7 uW at ff_hot, so a conversion cost 194 pJ there,
against 28.4 pJ at 20 MHz on those blocks.

## 5. Input range and transfer

The input runs from 0 to VREF, single-ended against VSSA. The code is

    D = floor(256 VIN / VREF), clipped to 0 ... 255

with LSB = VREF/256, transition k (code k-1 to k) at k VREF/256 and a
derived full-scale gain of exactly 1 (QUARC architecture, section 2). The
figures table gives the measured gain error, the offset as mean +- 3 sigma
of 30 mismatch samples, and the DNL. The dc_inputs row converts sixteen
inputs, some beside the 16-code carries, each within +-1 LSB of D at every
corner. The offset is untrimmed.

A transistor run of every transition is too long for CI, so full linearity
comes from the behavioural model (QUARC design notes, section 10). The table
below is the model bench of the CI run of commit 3ea8bd6 (the same
figures as the run of 304dbca), with the model's
capacitances from the extracted core at each corner.

| model, endpoint LSB | tt | ss_cold | ff_hot |
|---|---|---|---|
| DNL, largest over the 254 transitions 2 ... 255, nominal | 0.037 | 0.033 | 0.042 |
| INL, largest over transitions 1 ... 255, nominal | 0.032 | 0.028 | 0.037 |
| DNL, largest over 30 mismatch seeds | 0.260 | 0.259 | 0.261 |
| INL, largest over 30 mismatch seeds | 0.131 | 0.130 | 0.131 |
| worst carry, mean and mean -/+ 3 sigma of 30 seeds | +0.080, -0.133 ... +0.293 | +0.072, -0.159 ... +0.303 | +0.088, -0.110 ... +0.285 |

The model's seeds draw every unit of the array on its own with the kit's
sigma. The specification's mismatch row (carry_dnl_mismatch, section 7) is
judged on the transistors.

## 6. Corners

The corners in the table below are those of the locked limits. Every row
holds at each of them unless the row names fewer. Gain, power, sine_tt,
converter_power and parked_current are judged at tt, and the register's
rows at no corner. parked_current_corners prints the parked current at
every corner and gates nothing.

| corner | process | VDDA | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal |
| ss_cold | ss | 1.7 V | -40 C | high, high |
| ff_hot | ff | 1.9 V | 85 C | low, low |

Mismatch rows run 30 fixed-seed samples at tt. The block benches and
convert were also run at six crossings of these corners, with the drawn
core from its extraction (`make crossings`, QUARC design notes, section 8);
those runs are not rows. Every conversion was right at all nine corners,
and the power at 2 MS/s ran from 25.1 uW (ss_cold) to 57.5 uW (ff_hot).
The preamplifier's gain falls to 5.28 at ss_passives_low (ss, 1.7 V,
-40 C, resistors and capacitors low), under its design budget of 6, with
every decision still right there.

## 7. Figures

tools/datasheet.py writes the table below from a sign-off run's values table
and report, so it is not edited by hand. The view "extracted core, other
blocks schematic" is the drawn cdac_core simulated from its extraction
(capacitance only), with the sampler, drivers, preamplifier, latch and the
kit's buffers from their transistor schematics with estimated wire loads.

<!-- figures: written by tools/datasheet.py -->

From the CI run of commit 0e854d6 (clean clone). Each figure is the sign-off's own (its values table); "view" says what was simulated: since cdac_core is drawn, every deck that holds it simulates its extraction (capacitance only) with the other blocks from their schematics, whatever signoff's netlist label says. Values are given at each corner of the group in the order of the corner(s) column; "worst" is the one nearest its limit.

| row | limit | value(s) | corner(s) | worst | unit | view | run, bench | status |
|---|---|---|---|---|---|---|---|---|
| cdac_dnl | <= 0.3 | 0.03016 / 0.026 / 0.03419 | tt / ss_cold / ff_hot | 0.03419 at ff_hot | LSB | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench dnl | met |
| carry_dnl_mismatch | mean +- 3 sigma of 30 samples within +-0.5 | -0.142 ... +0.2336 | tt, 3sigma of 30 samples | +0.2336 at tt | LSB | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench carries | met |
| carry_dnl_mismatch_stretch (stretch) | mean +- 3 sigma of 30 samples within +-0.3 (stretch: gates nothing) | -0.142 ... +0.2336 | tt, 3sigma of 30 samples | +0.2336 at tt | LSB | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench carries | met (stretch) |
| offset_mismatch | mean +- 3 sigma of 30 samples within +-12 | -7.479 ... +5.969 | tt, 3sigma of 30 samples | -7.479 at tt | mV | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench offset | met |
| gain | within +-0.5 | -0.0246 | tt | -0.0246 at tt | % | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench gain | met |
| dc_inputs | <= 1 | 0 / 0 / 0 | tt / ss_cold / ff_hot | 0 at tt | LSB | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench convert | met |
| sine_tt | >= 46 | 50.13 | tt | 50.13 at tt | dB | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench sine | met |
| sndr_model | >= 46 | 49.63 / 49.64 / 49.58 | tt / ss_cold / ff_hot | 49.58 at ff_hot | dB | model | signoff run signoff/quarc.toml, bench model | met |
| sndr_model_stretch (stretch) | >= 48 (stretch: gates nothing) | 49.63 / 49.64 / 49.58 | tt / ss_cold / ff_hot | 49.58 at ff_hot | dB | model | signoff run signoff/quarc.toml, bench model | met (stretch) |
| power | <= 300 | 38.8 | tt | 38.8 at tt | uW | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench convert | met |
| model_agreement | <= 0.1 | 0.01068 / 0.02773 / 0.01758 | tt / ss_cold / ff_hot | 0.02773 at ss_cold | LSB | model | signoff run signoff/quarc.toml, bench model | met |
| logic_bench | <= 0 | 0 | no corner (command) | 0 | - | RTL (Icarus) | signoff run signoff/quarc.toml, bench logic | met |
| logic_reset | <= 0 | 0 | no corner (command) | 0 | - | RTL (Icarus) | signoff run signoff/quarc.toml, bench logic | met |
| flow_setup | >= 0 | 0.7281 | no corner (command) | 0.7281 | ns | RTL/flow | signoff run signoff/quarc.toml, bench flow | met |
| flow_hold | >= 0 | 0.2642 | no corner (command) | 0.2642 | ns | RTL/flow | signoff run signoff/quarc.toml, bench flow | met |
| flow_violations | <= 0 | 0 | no corner (command) | 0 | - | RTL/flow | signoff run signoff/quarc.toml, bench flow | met |
| sampling_order (project's own row) | <= 0 | 0 / 0 / 0 | tt / ss_cold / ff_hot | 0 at tt | - | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench order | met |
| tracking_error (project's own row) | <= 0.1 | 0.0007192 / 0.00568 / 0.0004492 | tt / ss_cold / ff_hot | 0.00568 at ss_cold | LSB | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench sampler_blk | met |
| comparator_decisions (project's own row) | <= 0 | 0 / 0 / 0 | tt / ss_cold / ff_hot | 0 at tt | - | schematic | signoff run signoff/quarc.toml, bench comparator | met |
| latch_decisions (project's own row) | >= 15 | 15 / 15 / 15 | tt / ss_cold / ff_hot | 15 at tt | - | schematic | signoff run signoff/quarc.toml, bench latch_blk | met |
| latch_glitches (project's own row) | <= 0 | 0 / 0 / 0 | tt / ss_cold / ff_hot | 0 at tt | - | schematic | signoff run signoff/quarc.toml, bench latch_blk | met |
| comparator_float_decisions (project's own row) | <= 0 | 0 / 0 / 0 | tt / ss_cold / ff_hot, full=0 | 0 at tt | - | schematic | signoff run signoff/quarc.toml, bench comparator_float | met |
| comparator_memory (project's own row) | <= 0.05 | 0 / 0 / 0.01562 | tt / ss_cold / ff_hot, full=0 | 0.01562 at ff_hot | LSB | schematic | signoff run signoff/quarc.toml, bench comparator_float | met |
| comparator_core_decisions (project's own row) | <= 0 | 0 / 0 / 0 | tt / ss_cold / ff_hot | 0 at tt | - | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench comparator_core | met |
| comparator_core_memory (project's own row) | <= 0.05 | 0 / 0.01562 / 0.01562 | tt / ss_cold / ff_hot | 0.01562 at ss_cold | LSB | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench comparator_core | met |
| converter_power (project's own row) | <= 44 | 38.8 | tt | 38.8 at tt | uW | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench convert | met |
| parked_current (project's own row) | <= 100 | 9.133 | tt | 9.133 at tt | nA | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench parked_blk | met |
| parked_current_corners (stretch) (project's own row) | <= 100 (stretch: gates nothing) | 9.133 / 0.3372 / 1743 | tt / ss_cold / ff_hot | 1743 at ff_hot | nA | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench parked_blk | not met (stretch) |
| single_conversions (project's own row) | <= 1 | 0 / 0 / 0 | tt / ss_cold / ff_hot | 0 at tt | LSB | extracted core, other blocks schematic | signoff run signoff/quarc.toml, bench modes | met |
| model_carry_dnl (project's own row) | within +-0.3 | +0.03739 / +0.03256 / +0.04246 | tt / ss_cold / ff_hot | +0.04246 at ff_hot | LSB | model | signoff run signoff/quarc.toml, bench model | met |

Verdict of that run: SIGNOFF PASS.

Not met, or not built yet (the project's pending list, each item with its reason):

- drivers-settling-x (the project's own item): drivers_blk's settling figure on X misses its 20 ns budget (architecture, section 4: 0.05 LSB in 20 ns) at tt, 3.28 LSB at 20 ns and 89.3 ns to settle, and meets it at ss_cold, 0.010 LSB and 13.2 ns (schematic blocks, extracted core, the lower-power preamplifier). The worst step is the one to 0000_0000, which leaves X at 0.09 V: the X-side input device then carries the whole 13 uA tail into its 114 kOhm load, its drain and the tail leave saturation, and their slow recovery reaches floating X through the gate. The bench holds CLK low, so the equaliser that shorts the preamplifier's outputs while the plates move in a conversion is off there. No decision is affected in the runs made (convert and comparator_core at tt, ss_cold and ff_hot, each after saturating trials). Not mended: the bench with CLK running as in a conversion, or a clamp on the preamplifier's swing, are the candidates (design notes, section 13.2). At the six crossings (make crossings, section 8) it misses at all but ss_passives_low, worst 2.98 LSB at 20 ns at tt_hot and 87.8 ns to settle at ss_cold_hv, while convert is right at all nine corners
- comparator-recovery (the project's own item): The comparator bench's recovery figure (design review R4: 0.05 LSB at the strobe after a 64 LSB step) reads 0.076 / 0.122 / 0.044 LSB at tt / ss_cold / ff_hot with the equaliser on CLK (schematic), and 0.214 at ff_passives_high, its worst of the crossings (make crossings, design notes, section 8); every decision is right at all nine corners, as are comparator_float's and comparator_core's after saturating trials (memory 0 to 0.016 LSB). Split on the bench's waveforms (design notes, section 13.2): the residual is a shift toward the previous decision, from X's settling through the bench's 4.3 kOhm (tau_X 2.8 ns, the drivers' budget) that the preamplifier amplifies after eq opens about 11 ns after CLK falls at tt, X then 1.1 LSB from its final value. Three attempts recorded, none meets ss_cold: eq released at xca L = 0.7 and 1.0 (0.23 and 0.173 LSB at ss_cold), then later at L = 1.8 and 2.4 (0.081 and 0.085 at ss_cold, in-circuit gain there 5.05 and 2.97; 0.052 and 0.028 at tt). Best figure at ss_cold 0.081 LSB (L = 1.8, not landed); the landed L = 1.4 reads 0.122. Not tried: drivers faster than their budget, or a shorter R_L x C_out at the same gain
- preamp-gain-ss_passives_low (the project's own item): The preamplifier's gain (architecture, section 9: >= 6) reads 5.28 at the crossing ss_passives_low (ss, 1.7 V, -40 C, res and cap low), where its output level V_R is 0.25 V (preamp_blk, make crossings, design notes, section 8); 6.21 at ss_cold and 8.8 or more at the other crossings. The comparator decides right there (comp_errors 0, in-circuit gain 5.19) and convert puts every code right. Not mended: attempt 1 (loads of 250 squares, 6.21 at ss_cold) was made for the locked corners only
- sampler-tau-ss_cold (the project's own item): The sampler's tau_VIN (architecture, section 5: <= 6 ns at ss_cold, cap high) reads 6.05 ns at ss_cold with the drawn core's bottom-plate parasitics (sampler_blk, extracted core; 5.27 ns on the schematic with estimated loads; design notes, section 6). What the budget protects, the tracking error after full-scale steps, reads 0.0057 LSB there against the own row's 0.1 LSB (tracking_error). Not mended: the sampler is still a schematic, and when it is drawn (architecture, section 10) its switches can widen by the few per cent needed
- drawn-blocks (the project's own item): The sampler, drivers, preamplifier and latch are schematics with estimated wire loads, not drawn, and the macro is not assembled, so it has no GDS or LEF (architecture, section 10): not built yet
- quarc10 (the project's own item): The differential 10-bit version (architecture, section 11) is not built yet

<!-- end of figures -->

## 8. Plots

Each plot carries a caption that names the run, bench, corners and view it
was made from. The table below lists them.

| plot | what it shows |
|---|---|
| docs/plots/dnl_inl.png | DNL and INL against code at tt, ss_cold and ff_hot, from the dnl bench of the run that section 7 names (extracted core). DNL is the cdac_dnl figure's own. INL is its running sum, which closes at 0. |
| docs/plots/conversion.png | One conversion at tt (input 127.5 LSB, code 127) with X and xr, the trial code, CLK, CMP and the register's controls, half cycles h0 to h21 marked, from the convert bench of the run that section 7 names (extracted core, the register in d_cosim). |
| docs/plots/spectrum.png | The model's output spectrum at tt (bench model of the run that section 7 names). It holds 4096 conversions of a coherent sine of 409 periods, with the comparator's noise (a .noise estimate), kT/C and leakage drawn with fixed seeds. |
| docs/plots/cdac_core.png | The drawn core (`make plots`). |

The DNL is taken against the mean of the 255 unit steps, each read within
16 LSB of VCM, where the converter decides. The bench's direct 0 -> 255 step
takes X a volt from VCM, where the preamplifier's input capacitance is
smaller, and reads a few LSB more than 255 of those steps (the plot's
caption gives it at each corner; QUARC design notes, section 13.7).

## 9. Noise

ngspice has no periodic noise analysis, and its devices are silent in a
transient run. No transient figure here, whether sine_tt's SNDR, the DNL or
the decisions, contains device noise or kT/C noise. The noise figures are
estimates from .noise. The preamplifier's input-referred noise is 131, 141
and 144 uV rms at tt, ss_cold and ff_hot (run: preamp_noise, schematic;
QUARC design notes, section 8), against an architecture budget of 0.4 mV rms
(QUARC architecture, section 4). The clocked latch's own noise is not in it.
kT/C of the 31-unit sampled array is about 0.06 mV rms at 27 C by hand
(sqrt(kT/1.07 pF)).

The behavioural model (row sndr_model) carries both. It draws the
preamplifier's .noise figure with a seed at each decision, and kT/C of each
floating node's sampled charge from its capacitance in the extracted core's
AC run. Its SNDR is therefore the only figure here with noise in it, and its
noise part is an estimate.

## 10. Stability and start-up

The specification asks each feedback amplifier's stability and each
self-biased block's start-up to be shown. QUARC has neither, so no such row
applies (QUARC specification, "The specification table", and QUARC
architecture, section 4). The table below goes block by block, from each
block's schematic.

| block | why it needs no stability or start-up figure |
|---|---|
| sampler (blocks/sampler.sp) | Nine transmission gates and their interlock, built of static CMOS gates and inverters with long-channel delays. It has no bias and no amplifier, and every node is set by its logic inputs. |
| cdac_core (blocks/cdac_core.sp, cdac.sp, topsw.sp) | MIM capacitors and three complementary reset switches, each with one gate inverter. It is passive but for the switches, with no bias and no loop. |
| drivers (blocks/drivers.sp) | Tri-state inverters with a break-before-make predrive, a NAND3 and a NOR3 whose third inputs are the other device's gate, inverted. That loop is logic, not an amplifier. For each value of bK and DRV_EN it has one state (bK = 1 turns the PMOS on, bK = 0 the NMOS, and DRV_EN low turns both off), with no second stable state to start from. |
| preamp (blocks/preamp.sp) | Open loop, with no feedback. Its tail mirrors a diode whose current a res_high_po resistor to VSSA sets, I = (VDDA - Vsg) / R_B, through an NMOS switch that EN closes. This resistor-referenced bias has one operating point and flows as soon as EN and VDDA are high. It is not self-biased, so it has no zero-current state and needs no start-up circuit. The equaliser's timing is two current-starved inverters in a chain, logic with no loop. |
| latch (blocks/latch.sp) | A StrongARM, regenerative on purpose and reset every cycle. While CLK is low both outputs, both input-pair drains and the tail are pulled to VSSA, so each decision starts from the same state. The NOR SR latch after it is storage, written at every decision. The clock buffer is a NAND of CLK and the strobe gate (EN, DRV_EN and not RST_Y) and two inverters. None of it is a bias. |
| register (rtl/sar.sv) | Digital. rst_n puts it in its parked reset state, and every flip-flop resets to 0. |
