# QUARC design notes

The error budget comes first, then the sizes that follow from it, then each
design failure met on the way (symptom, cause, fix). Numbers marked
"(run: BENCH, CORNER)" come from `signoff sim signoff/quarc.toml BENCH
--corner CORNER` on the schematic; others are hand arithmetic shown here.
Sources: QUARC architecture (sections 2, 3 and 5) and Osipov et al.,
"Linearity analysis of single-ended SAR ADC with split capacitive DAC"
(equations (1) to (4), the split array with its compensation capacitor).

## 1. Unit capacitor: between the mismatch floor and the tracking ceiling

cap_mim_m3_1 gives 2 fF/um2 with the plate edge grown by 0.15 um, and a
mismatch of 0.47 % / sqrt(area in um2) (kit model file).

- Mismatch floor (design review R7). The carry 127/128 is the worst; its
  sigma is about 62 sigma_u LSB. 4 x 4 um: area 4.15^2 = 17.2 um2,
  sigma_u = 0.113 %, 3 sigma = 0.21 LSB; 3 x 3 um: 0.149 %, 0.28 LSB. With
  the 0.2 LSB systematic allowance the total must stay within 0.5 LSB, and
  0.41 LSB leaves margin: the unit is 4 x 4 um, C0 = 34.4 fF (38.4 fF cap
  high, 30.6 fF cap low).
- Tracking ceiling (R2), ss_cold, cap high, 50 ns of tracking, 0.1 LSB left
  needs about 8 tau:
  - VIN path: tau_VIN = (1 kOhm + R_TG) * 31 C0 = (1 k + R_TG) * 1.19 pF
    <= 6 ns, so R_TG <= 4.0 kOhm over 0 ... 1.2 V at ss_cold. The sampler's
    gates are sized to this (blocks/sampler.sp).
  - X path: tau_X = (1 kOhm + R_X) * (17 C0 + pX). The X reset at w = 3 um
    is 5.4 kOhm at ss_cold (run: topsw_blk, ss_cold); 17 C0 = 0.65 pF plus
    the preamplifier's gate (about 0.1 pF): 4.8 ns <= 6 ns.
  - Y path: no ceiling from Y's own error, which cancels (section 2); its
    decay current is kept out of the sampled charge by opening Y at h3.
  A larger unit would need proportionally wider switches; 4 um is both
  the floor and comfortably inside the ceiling, so it stays.

## 2. Y's reset error cancels; its decay current does not (case S2)

With x, y the top plates less VCM, and ex, ey what is left on them at the
sampling instant, the charge on each plate from the sampling instant on is

    X:  (15 + Cb + pX) x - Cb y = S_M - 15 VIN + (15 + Cb + pX) ex - Cb ey
    Y:  (30 + Cb + pY) y - Cb x = S_L - 16 VIN + (30 + Cb + pY) ey - Cb ex

Solving Y for y and putting it into X, the terms in ey are - Cb ey on each
side: they cancel exactly, for any pY and Cb. Y sampled with an error is a
Y whose reference moved; the bridge carries the same difference at the
decision as at the sampling instant. ex does not cancel: it reaches the
input as ex (17 + pX - Cb^2/(32 + pY))/16, which is why X has a wider reset.

What the plan's tau_Y budget missed, and the second review's case S2 only
half caught, is the current. tau_Y = (1 kOhm + R_Y) * 32 C0 is 61 ns at
ss_cold with the minimum switch's 50 kOhm (run: topsw_blk, ss_cold), so at
h4 Y is still falling back from the h2 kick (up to 0.6 V) at several mV/ns.
That current flows from the input source through its 1 kOhm, the sampler
and the array into Y, and through the bridge into the X reset: the IR drops
it leaves on the bottom plates and on X at the sampling instant are errors
that do not cancel. Measured with one reset signal for both plates (run:
sampler_blk, ss_cold): 2.19 LSB input-referred after a full-scale step, and
the whole converter read 2 LSB low after each large upward step (run:
convert, ss_cold: inputs after small ones -2, after large ones +1).

The specification wants the reset switch minimum-size, so the switch stays
and the timing changes: the register drives Y's reset with its own output,
RST_Y, which falls at h3, 25 ns before RST_TOP (the X reset and the
sampling instant) at h4. From h3 on Y floats, no current flows through the
sources at h4, and the charge that Y holds (Q_Y, fixed at h3) carries only
what cancels. The whole input is still sampled at h4: between h3 and h4 the
LSB side's plates keep tracking VIN and floating Y follows them, so at h4
y = (Q_Y + 16 VIN(h4) + Cb x)/(32 + pY) with x = 0 (X still held). X's
charge taken at h4 is -15 VIN(h4) - Cb y(h4); put into the conversion's two
equations, Q_Y cancels as ey did above and VIN enters only as VIN(h4): no
part of the input is taken at h3. (An earlier version of this note said the
LSB side's share was taken 25 ns early; the charge equations say otherwise,
design review of the first whole circuit, smaller findings.) With it:
sampler_blk at ss_cold 0.0029 LSB (from 2.19; 0.0019 before the bench loaded X with the preamplifier), and the same convert run at
ss_cold within {0, +1} code of the prediction (run in a scratch folder with
the deck's rst_y made from RST_TOP, SAMP and CLK; the committed decks take
it from the register). Y's range over that run: 0.20 ... 1.13 V, inside the
rails (R1).

## 3. pY against its budget

The carry step is (30 + pY)/Cb - 14 LSB, so the carry DNL is pY/2 - 7.5
delta. In the schematic delta = 0 (no X-Y coupling before the layout) and
the carry DNL measures pY directly: pY = 2 x carry DNL.
Estimate: the Y switch (0.42/0.15, N and P) brings two drain junctions of
0.12 um2 and 1.42 um perimeter and two gate overlaps, about 0.6 fF; the Y
wiring estimate is 1.5 fF; pY ~ 2.1 fF = 0.06 C0, 0.03 LSB of carry DNL,
well inside the 0.3 C0 (0.15 LSB) line.

On the drawn core (section 6): pY = 0.21 C0 from the extracted matrix, plus
the Y reset's junctions (0.90 fF, 0.026 C0); the carries stay near +0.03 LSB
because the LSB side's units extract 0.54 % larger than the MSB side's.

## 4. Offset budget at the input (R9)

The comparator's offset reaches the input multiplied by (16.875 + pX)/16.
pX: the preamplifier's gate (about 68 fF small-signal, from a run in a
scratch folder from preamp_blk's deck), the X reset's junctions (w = 3 um,
about 6 fF) and the X wiring estimate (3 fF): about 2.2 C0, a factor 1.19.
- Preamplifier pair, W L = 16 um2 a device (10/0.2, 8 fingers): 3 sigma of
  5.5 mV at X (30 seeds at tt, scratch run of the preamp deck).
- Latch, through the preamplifier's gain of 6.6 ... 7.3: about 2.5 mV
  3 sigma at X.
- Root-sum-square at X 6.0 mV; at the input x 1.19: 7.1 mV 3 sigma.
- Mean: the X reset's turn-off leaves about 2.5 fC on X at the sampling
  instant; with nothing to balance it the offset bench without mismatch
  read -4.67 mV (run: offset, tt, --samples 0) and the converter read one
  code high at every input at tt and up to two at ff_hot (runs: convert).
  The 30-sample offset row then read -13.0 ... +3.4 mV (mean -4.8 mV):
  a miss by 1 mV. The plan's line for injection was 1 mV.
- Fix: a replica of the X reset (the same w = 3 um switch, the same
  RST_TOP edge) on the preamplifier's reference input, which sits on the
  preamplifier's 0.59 pF MIM and its gate, about X's capacitance. The same
  charge lands on both inputs and the comparator sees it as common mode:
  -1.15 mV at tt (run: offset, tt, --samples 0), and every convert input on
  its predicted code at tt and ff_hot (runs: convert, in a scratch work tree
  before the change was committed). The replica also makes the two inputs
  alike for the latch's kickback and for leakage at ff_hot.
- |mean| + 3 sigma, budget: 1.2 + 7.1 = 8.3 mV <= 12, margin 3.7 mV.
  Measured (run: offset, 30 samples at tt, in `signoff run`): -8.69 ...
  +6.91 mV, mean -0.89 mV, 3 sigma 7.8 mV.
  On the extracted core (`.ci/run` on clean clones of c46a333 and 737e75d, alike): -9.79 ...
  +8.54 mV, mean -0.63 mV, 3 sigma 9.17 mV: 9.8 mV <= 12.

## 5. Bench budgets in conversions (R10)

Timed first: the whole converter with the register in d_cosim runs one
conversion (500 ns) in about 7 to 10 s of one core (run: convert, tt:
sixteen conversions in 122 s within `signoff run`). Budgets, in conversions
a run, and what each bench took in the second whole `signoff run` on this
machine (tools/bench_times.py; processor seconds over all runs):

| bench | conversions a run | runs (corners x samples) | time |
|---|---|---|---|
| convert | 16 | 3 | 361 s, longest 122 s |
| sine | 66 (2 left out, 64 in the record) | 1 | 508 s |
| offset | 8 (bisection over -20 ... +30 mV) | 30 samples | 2144 s, longest 81 s |
| gain | 16 (two bisections of 8) | 1 | 124 s |
| dnl | no register: 18 windows, 17.4 us of codes | 3 | 544 s, longest 192 s |
| carries | no register: 16 windows | 30 samples | 1297 s, longest 58 s |
| logic | Icarus, 1002 clock cycles | 1 | under 1 s |

That run took 22 min of wall clock on 8 cores and 92 min of processor time,
the planted faults included (5 min); the sine, alone at the end, sets the
wall clock. CI prints each bench's time.

## 6. The drawn core (layout/cdac_core.py, design review R11 and R13)

### The plan, before drawing

Sensitivities, from the charge equations (carry DNL per C0 of capacitance):
pY 0.5 LSB, X-Y coupling (delta) 7.5 LSB, X (or xr, with the opposite sign)
to any switched bottom plate 16 LSB; a coupling from Y to an LSB-side plate
only adds to that plate's own LSB weight (1 LSB per C0). A fringe that every
unit of a side has alike scales that side's weights and costs nothing. From
the kit's figures for lone units (top plate to top plate 0.11 fF, bottom to
bottom 0.14 fF, top to the other's bottom 0.014 fF, top plate to substrate
0.45 to 0.57 fF a unit) the floorplan follows:
- every unit the same: a 4 x 4 um capm on its own met3 plate 0.6 um larger
  on every side (the top plate's fringe lands on its own plate), a 1.2 um
  gap (the least between separate plates), pitch 6.4 um, and a small met4
  pad with four arms rather than a met4 plate over the whole capm;
- X (15 units) and xr (its mirror, 17) in one half, the LSB side (16 units,
  chi's 14, the bridge's 2) in the other; no top plate of one side faces
  the other's (delta), and the bridge, whose met3 plate is X, has only
  vssa-bottomed neighbours (chi and dummies);
- bottom plates on tracks below the plates, never under the bridge;
- a dummy ring (both plates on vssa) so that the outer units see what the
  inner ones see.
Expected: delta near 0 (a few facing pairs at most), X's couplings to
switched plates near 0, pY a few fF from the top plates' straps over the
gaps plus the Y reset's junctions (about 1 fF): about 0.2 C0, within the
0.3 C0 line.

### Three drawings against their extractions

Each drawing was signed off for DRC and LVS and extracted (capacitance only)
in a scratch configuration of the array alone, then its matrix read (the
tool below) and run through the charge equations in a scratch calculation
(not committed; the model is to carry that calculation).
1. Arms to the plate's edge, joined across the gap where the neighbour has
   the same top node; X's half and the LSB half touching. Per-unit fringe
   depended on the number of joined arms (0.048 fF an arm): bp6, at the X
   zone's corners, came out 0.066 fF a unit short of bp4. Three facing pairs
   of X and chi top plates gave delta = +0.28 fF (0.008 C0); xr's straps over
   the X groups' tracks gave xr 0.39 fF to X's plates.
2. Every arm reaching 0.45 um into the gap (0.3 short of the facing one),
   joined or not; a dummy row between the halves; a vssa met2 sheet under
   the whole array with the tracks on met1 beneath it. delta fell to
   -0.02 fF and xr's couplings to 0.09 fF; an arm facing another node still
   held 0.02 fF less than a joined one; pY rose to 0.41 C0, the sheet
   catching Y's straps' fringe.
3. The sheet under X's and xr's half only; under the LSB side each unit has
   a met2 skirt on its own bottom-plate node 0.35 um into the gap (Y's
   fringe lands on the unit's own plate); X's groups placed so that their
   unjoined arms are in proportion to their units (bp7 9 of 8.5, bp6 4 of
   4.3, bp5 2 of 2.1, bp4 1 of 1.1). The MSB side's units then extract alike
   within 0.002 fF.
X's route to the bridge (a met1 track under chi and a met3 line, about
14 fF) made C_X 2.6 % larger than C_xr; xr's twin of it, first a met1 track
under the bottom-plate lines, matched C_X but coupled xr 0.2 fF to those
lines (scratch calculation: worst DNL 0.044 LSB instead of 0.024). The twin
is now a met3 line beside the vssa line only.

### The drawn core as committed

`python3 tools/capmatrix.py build/signoff/cdac_core/netlists/cdac_core.spice`
on the extraction of `signoff run signoff/cdac_core.toml` (nominal cap):

| figure | value | budget |
|---|---|---|
| fringe_x, fringe_y (own fringe a unit, MSB and LSB side) | 0.0483, 0.0540 C0 | alike within a side |
| unit_ratio (LSB unit over MSB unit, less 1) | +0.0054 | acts as -pY/32 at the carries |
| p_y | 0.211 C0 | 0.3 C0 |
| delta (X-Y) | -0.0007 C0 | 0.01 C0 |
| p_x | 0.875 C0 | none (offset attenuation only) |
| x_switched (X to switched plates beyond each unit's own) | 0.0005 C0 | 0.003 C0 |
| xr_switched (xr to all switched plates) | 0.0025 C0 | (mostly in proportion: 0.02 fF a unit) |
| C_X against C_xr | +0.29 % | matched (R13) |

pY and the LSB side's larger unit nearly cancel at the carries (0.21/32 =
0.66 % against 0.54 %), at every cap corner alike since both are wiring.
The transistors' junctions are devices, not in the matrix: the Y reset's tp
carries 0.90 fF at tt (topsw_cap bench of layout/topsw_check.toml).
Runs on the extracted core: `signoff sim signoff/quarc.toml dnl --corner tt`
dnl_max_lsb 0.0267 (the schematic with estimated wire loads read 0.025);
`signoff run signoff/cdac_core.toml`: DRC zero in both decks, LVS match,
core_carry_dnl 0.031 / 0.025 / 0.025 LSB at tt / ss_cold / ff_hot, SIGNOFF
PASS. Area 7976 um2 (the array 70 x 70 um with its lines and resets).

The tracking budget with the drawn core: sampler_blk at ss_cold reads
samp_tau_ns 6.05 (5.27 on the schematic with estimated loads): the drawn
bottom plates carry more to vssa and substrate (plates, skirts, tracks), and
the architecture's design budget of 6 ns (section 5) is missed by 0.05 ns.
What the budget protects, the tracking error after full-scale steps, reads
0.0058 LSB there (own row tracking_error, limit 0.1 LSB; run:
`signoff sim signoff/quarc.toml sampler_blk --corner ss_cold` on the
extracted core). Kept as it is: the row holds with seventeenfold margin.

### LVS and the planted layout fault

LVS tells a MIM's plates apart: the drawn core against a schematic with the
bridge turned round (x on the top plate) fails ("port x lacks 1
cap_mim_m3_1 top plate and also has 1 cap_mim_m3_1 bottom plate"; scratch
configuration, not committed). A physically turned-round bridge (capm on X,
met3 on Y, both connected) is not a slip this script can make: its top
plates join their neighbours by adjacency, and the bridge sits among Y's
units, so turning it round takes a new route for each plate. The slip that
the script can make is the floorplan legend naming the bridge's nodes the
wrong way round; then the bridge's top plates join no Y neighbour and its
met3 route still ends on X's line. That is the planted fault
(bridge_legend_swapped), caught by lvs in signoff/cdac_core.toml. The
circuit faults chi13 and chi_sampled now patch the floorplan (a chi unit
left as a dummy; chi's bottom node given as bpt) with the schematic, and
their builds draw the GDS again.

## 7. Design failures

- Y reset decay current (cdac_core, register). Symptom: 2 LSB of memory
  after large steps at ss_cold; sampler_blk 2.19 LSB. Cause: the minimum Y
  reset (50 kOhm at ss_cold) still carries the h2 kick's decay current at
  the sampling instant. Fix: RST_Y falls at h3, 25 ns before RST_TOP
  (section 2); the switch stays minimum as the specification asks.
- Kit FET multiplier (preamp). Symptom: 12 uA and a gain of 0.8 where 50 uA
  and 7 were designed. Cause: the kit's FET subcircuit uses mult only to
  scale mismatch; it takes m for the current. Fix: mult=N m=N on every
  multiplied device (both: mismatch and current scale together).
- Preamp gain 3.2 with an L = 0.15 pair. Cause: Early voltage about 0.5 V
  at that length; longer pairs raise |Vth| and starve the tail at ss_cold.
  Fix: L = 0.2 and 60-square loads; gain 6.6 ... 7.3 over corners (run:
  preamp_blk).
- Comparator kickback: 6 of 16 decisions wrong at +0.25 LSB. Cause: the
  latch's strobe kicks the preamp outputs 0.28 V; through the pair's
  gate-drain capacitance the VCM input (1 kOhm, no capacitance) moved while
  X (0.6 pF) did not. Fix: a 0.59 pF MIM on the preamp's VCM input inside
  blocks/preamp.sp, so the kick stays common mode (run: comparator, 0 errors
  at every corner).
- Latch stuck at 1 at ss_cold with 0.76 V inputs. Cause: an L = 0.3 input
  pair with too little gate drive. Fix: L = 0.15, W = 16 (same area).
- Sampler ordering margins thin (0.78 ns drivers-off to sampler-on and
  0.53 ns resets-off to sampler-off at ss_cold). Cause: the gates opened one
  stage after the drivers' outputs turned off. Fix: long-channel delays on
  drv_en and rst_top inside the sampler's interlock: 2.07 and 1.59 ns at
  ss_cold, 1.48 and 1.08 ns at ff_hot with 3 ns of register skew the wrong
  way (run: order).
- Sampler dead zone. Symptom: a 1 um + 1 um gate is about 450 kOhm at VIN
  0.9 ... 0.95 V at ss_cold, where both devices sit near threshold. Fix:
  9 um + 9 um a unit: 1.65 kOhm for the nine gates in parallel, tau 5.27 ns
  at ss_cold (run: sampler_blk).
- DNL measurement read a passing code. Symptom: "a step 3 -> 7" at ss_cold
  and ff_hot. Cause: the buffers' unequal rise and fall delays show 0111 for
  a moment between 0011 and 0100. Fix: tools/quarc_meas.py leaves out codes
  held for less than 5 ns (with a test).
- Two d_cosim libraries in one ngspice run crash (exit -11), Verilator with
  Verilator and Verilator with Icarus alike. Fix: the offset and gain
  benches build the product register and the bench's search into one
  library (benches/include/search_cosim.sv).
- Converter offset from the X reset's charge. Symptom: every code one high
  at tt, up to two at ff_hot; offset row -13.0 mV. Cause: the X reset's
  turn-off charge on X (section 4). Fix: a replica reset on the
  preamplifier's reference input. Half-size dummy devices on X, driven in
  antiphase, were tried as well (scratch work tree, tt and ff_hot): codes
  within 0 LSB at tt but 1 LSB at ff_hot, and they add MOS capacitance on X
  whose channels come and go with X's swing; the replica tracks the X
  reset by construction and was kept.
- Comparator kickback needs equal input impedances. Symptom: with the
  comparator bench's reference input moved onto a floating replica reset
  while X stayed driven through 4.3 kOhm, 6 of 16 decisions went wrong at tt
  and ss_cold (run: comparator, edited deck, not committed). Cause: the
  strobe's kick decays on the driven input and stays on the floating one.
  In the converter both inputs float on about 0.6 pF (X behind the array,
  xr behind the replica) and every convert input lands on its code at every
  corner; the comparator bench keeps both inputs driven. Fix for the
  layout: X and xr must keep matched capacitance (the drawn core's task).
- Scratch decks against a rebuilt register library. Symptom: three
  experiments in a scratch folder read codes 2 to 6 low after large steps.
  Cause: the scratch decks still listed the register's old twenty outputs
  while build/rtl/sar_cosim.so had been rebuilt with RST_Y (twenty-one):
  every output after SAMP shifted by one. Fix: experiments run in a git
  work tree of the current commit with its own build.
- ngspice control language, met while writing benches: `$&vdd` of a .param
  is empty in .control (use .csparam); there is no sum(); `let a = b > c`
  redirects output to a file (use gt); c, e, pi, i are constants; a failed
  d_cosim load does not stop the run (decks check that SAMP toggled).

- X reset too slow (topsw). Symptom: tau_X 13.5 ns at ss_cold with the X
  reset at w = 0.84 um. Cause: the complementary switch at VCM = 0.6 V is
  near both thresholds at 1.7 V, -40 C. Fix: w = 3 um (5.4 kOhm, 4.7 ns);
  pX grows, which costs only offset attenuation.
- Unit fringe varied with the joined arms (drawn core, first drawing).
  Symptom: bp6's units extracted 0.066 fF short of bp4's. Cause: a strap
  across the gap adds fringe onto its own plate's edge (0.048 fF an arm), and
  corner units have fewer. Fix: every arm reaches into the gap alike; X's
  groups placed with unjoined arms in proportion (section 6).
- X-Y coupling from facing top plates (first drawing). Symptom: delta =
  +0.28 fF. Cause: three X units faced chi across one gap. Fix: a dummy row
  between X's half and the LSB half.
- pY from a shield (second drawing). Symptom: pY 0.41 C0. Cause: the vssa
  sheet under the LSB side caught Y's straps' fringe. Fix: the sheet only
  under X's and xr's half; met2 skirts on each LSB-side unit's own node.
- xr's matching route coupled to the bottom-plate lines (third drawing).
  Symptom: worst DNL 0.044 LSB in the scratch calculation (0.024 without).
  Cause: xr's twin track crossed under the nine lines. Fix: a met3 line
  beside vssa only.
- Reset cell abutment (layout/topsw.py). Symptom: implant spacing and tap
  spacing errors when copies abut or mirror. Cause: implants stopped short
  of the cell edge, the substrate tap 0.125 um from it. Fix: implants to the
  edges, the tap 0.14 um in.
- Block decks that include a block file by a path that also names a bench
  (the core's own deck). Symptom: "unknown subckt sampler". Cause: signoff
  resolves an include against the deck's folder first, where
  benches/blocks/sampler.sp is the sampler's bench. Fix: ../blocks/ paths.

- Comparator kickback depends on the inputs' impedance and on history
  (comparator_float, first cut). Symptom: 4 of 16 decisions wrong at tt, the
  flip near -0.9 LSB after a large input. Cause: with a 1 kOhm stand-in for
  the drivers X jumped 59 mV at the strobe while xr (units to vssa) jumped
  14 mV. Fix in the bench: the drivers' measured resistance and junctions.
  What remains in the design: the 0.17 to 0.31 LSB memory of section 9.
- d_cosim port wider than 32 bits (the transitions search). Symptom: a
  38-bit output vector scrambled the register's codes. Cause: ngspice's
  Verilator shim masks each bit with an int 1 << i. Fix: two output ports of
  at most 32 bits; the Makefile checks their order in vlnggen's outputs.h.
- ngspice control language, more: vector(n) holds 0 ... n-1, not zeros;
  vectors made after an analysis are lost at destroy all. signoff sim
  refuses two runs of one bench at once in one folder: use --out.

## 8. Corners at their crossings

The nine benches that judge the blocks (sampler_blk, drivers_blk, order,
topsw_blk, preamp_blk, preamp_noise, latch_blk, comparator) and the
converter's convert, each run once at the three locked corners and at six
crossings of them, on the schematic (transistors with estimated wire loads;
the blocks of commit 0866b51, whose circuits this branch does not change).
The crossings (benches/crossings.toml, params vref = 1.2, vcm = 0.6):

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.9 V | -40 C | high |
| ff_hot_lv | ff | 1.7 V | 85 C | low |
| ss_passives_low | ss | 1.7 V | -40 C | low |
| ff_passives_high | ff | 1.9 V | 85 C | high |
| tt_cold | tt | 1.8 V | -40 C | typical |
| tt_hot | tt | 1.8 V | 85 C | typical |

How it runs. benches/crossings.toml lies outside signoff/, so CI does not
run it. It includes signoff/quarc.toml (and through it the locked limits):
included files add up, so it takes the benches, cells, [spice] options and
the three locked corners from there and adds only the six corners. Its name
is crossings-$crossing, set per run with -D, so each run has its own folder
build/signoff/crossings-CORNER.sim.BENCH and no two runs share one. `make
crossings` (the six) and `make corners` (tt, ss_cold, ff_hot) run one
`signoff sim` a bench and corner, two at once (tools/crossings_run), and print
this table (tools/crossings_table.py, with tests). A run fails when signoff
fails or when the deck printed no figure (signoff sim itself exits 0 then);
the loop then fails after printing the table. Every run below:

    signoff sim benches/crossings.toml BENCH --corner CORNER -D crossing=CORNER

(run: make corners, then make crossings CROSS_JOBS=1). The tt, ss_cold and
ff_hot columns are the same simulations as `signoff sim signoff/quarc.toml
BENCH --corner C`: comparator and latch_blk were also run that way at the
three corners and printed the same figures. Budgets: QUARC architecture,
sections 4 and 5, and the own rows; a bold figure misses its budget; "-" is
information. The decks' intermediate .meas values are left out.

| bench | figure | budget | tt | ss_cold | ff_hot | ss_cold_hv | ff_hot_lv | ss_passives_low | ff_passives_high | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sampler_blk | samp_err_lsb | <= 0.1 | 0.0003483 | 0.002917 | 0.0002133 | 0.001135 | 0.0002557 | 0.0004308 | 0.0008617 | 0.0003258 | 0.0003483 |
| sampler_blk | samp_plate_err_lsb | - | 0.0002133 | 0.001792 | 0.0002133 | 0.00064 | 0.0002347 | 0.0002773 | 0.00064 | 0.0002133 | 0.0002133 |
| sampler_blk | samp_topx_err_lsb | - | 0.000128 | 0.001131 | 0 | 0.0004693 | 2.133e-05 | 0.0001493 | 0.0002133 | 0.0001067 | 0.000128 |
| sampler_blk | samp_tau_ns | <= 6 | 2.197 | 5.033 | 2.098 | 2.522 | 2.004 | 4.186 | 2.3 | 2.409 | 2.197 |
| sampler_blk | samp_tau_at_v | - | 0.925 | 0.975 | 1.125 | 1.05 | 1.075 | 0.975 | 0.75 | 1.025 | 0.825 |
| sampler_blk | samp_tau_charge_ns | - | 6.635 | 15.91 | 4.806 | 7.977 | 5.779 | 12.07 | 6.336 | 6.336 | 6.947 |
| sampler_blk | samp_ron_max_kohm | - | 0.05902 | 1.655 | 0.02107 | 0.2235 | 0.03337 | 1.655 | 0.02107 | 0.239 | 0.03514 |
| sampler_blk | samp_uw | - | 3.704 | 3.111 | 5.752 | 3.998 | 4.239 | 3.111 | 5.752 | 3.623 | 3.926 |
| drivers_blk | drv_err_lsb | <= 0.05 | **0.09816** | 0.0001515 | 0.04352 | **0.2779** | 0.005077 | 0.0001579 | **0.09856** | 0.02463 | 0.03157 |
| drivers_blk | drv_settle_ns | <= 20 | **22.21** | 7.843 | 19.13 | **30.15** | 12.73 | 6.269 | **23.53** | 17.03 | 16.74 |
| drivers_blk | drv_uw | - | 2.723 | 2.192 | 4.863 | 2.905 | 3.568 | 2.198 | 4.857 | 2.578 | 3.035 |
| drivers_blk | drv_vref_uw | - | 3.957 | 4.394 | 3.402 | 4.49 | 3.393 | 3.536 | 4.314 | 3.946 | 3.93 |
| order | margin_drv_off_to_samp_on_ns | - | 1.707 | 2.07 | 1.479 | 1.533 | 1.812 | 2.07 | 1.479 | 1.591 | 1.81 |
| order | margin_top_off_to_samp_off_ns | - | 1.262 | 1.587 | 1.072 | 1.195 | 1.314 | 1.59 | 1.068 | 1.211 | 1.334 |
| order | margin_samp_off_to_drv_on_ns | - | 17.78 | 17.5 | 17.98 | 17.83 | 17.74 | 17.52 | 17.99 | 17.82 | 17.77 |
| order | order_violations | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| topsw_blk | ron_y_kohm | - | 13.1 | 50.07 | 6.309 | 16.43 | 10.35 | 50.07 | 6.309 | 15.03 | 11.71 |
| topsw_blk | ron_x_kohm | - | 1.848 | 5.419 | 0.8208 | 1.623 | 1.805 | 5.419 | 0.8208 | 2.165 | 1.598 |
| topsw_blk | ioff_pa | - | 3.51 | 2.844 | 53.36 | 6.211 | 51.64 | 2.844 | 53.36 | 2.994 | 19.78 |
| topsw_blk | leak_lsb | <= 0.03 | 0.0004834 | 0.0003204 | 0.007347 | 0.0005865 | 0.007111 | 0.0003204 | 0.007347 | 0.0004122 | 0.002724 |
| preamp_blk | pa_gain | >= 6 | 7.258 | 6.599 | 7.149 | 8.919 | 6.06 | 6.327 | 7.268 | 7.654 | 7.069 |
| preamp_blk | pa_out_v | - | 0.5942 | 0.4012 | 0.7625 | 0.5758 | 0.5969 | 0.3801 | 0.788 | 0.4915 | 0.6843 |
| preamp_blk | pa_ua | <= 80 | 47.67 | 29.89 | 67.97 | 42.56 | 53.36 | 37.91 | 52.6 | 40.8 | 52.95 |
| preamp_blk | pa_offset_mv | - | 5.943e-11 | -1.741e-10 | -2.828e-11 | -7.643e-11 | -9.739e-11 | -3.119e-11 | 4.629e-12 | -1.298e-10 | 2.788e-11 |
| preamp_noise | pa_noise_uv | <= 400 | 124.5 | 112.1 | 141.2 | 95.14 | 155.2 | 117.8 | 135.7 | 106.2 | 138.2 |
| preamp_noise | pa_noise_rl_pct | - | 14.91 | 19.53 | 12.25 | 13.32 | 15.93 | 19.75 | 12.36 | 15.29 | 14.15 |
| latch_blk | latch_read_ok | 15 | 15 | 15 | 15 | 15 | 15 | 15 | 15 | 15 | 15 |
| latch_blk | latch_glitches | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| latch_blk | latch_delay_ns | <= 10 | 1.327 | 4.332 | 0.8392 | 1.708 | 1.081 | 4.332 | 0.8392 | 1.807 | 1.137 |
| latch_blk | latch_uw | - | 4.684 | 3.537 | 6.703 | 4.765 | 4.923 | 3.537 | 6.703 | 4.207 | 5.071 |
| comparator | comp_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator | comp_recovery_lsb | <= 0.05 | 0.01856 | 0.04353 | 0.006811 | 0.04681 | 0.005906 | 0.005994 | 0.04703 | 0.01796 | 0.01957 |
| comparator | comp_gain | - | 7.259 | 6.6 | 7.151 | 8.919 | 6.061 | 6.328 | 7.27 | 7.655 | 7.07 |
| comparator | comp_x_lsb | - | 0.01041 | 0.02423 | 0.004139 | 0.02699 | 0.003456 | 0.003499 | 0.02696 | 0.01062 | 0.0106 |
| convert | code_error_max_lsb | <= 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| convert | power_uw | <= 300 (tt) | 100.2 | 63.75 | 148.9 | 96.35 | 106.3 | 76.88 | 120.3 | 87.44 | 110.5 |
| convert | y_min_v | >= -0.04 | 0.008596 | 0.2024 | -0.02605 | 0.008778 | 0.01037 | 0.1493 | -0.0002906 | 0.003804 | 0.01257 |
| convert | y_max_v | <= 1.17 | 1.099 | 1.127 | 1.118 | 1.089 | 1.11 | 1.116 | 1.102 | 1.106 | 1.094 |

Wall-clock seconds a run (one ngspice thread a run; the signoff start
included). The two new rows' benches take 5 to 7 s a corner:

| bench | wall-clock s | tt | ss_cold | ff_hot | ss_cold_hv | ff_hot_lv | ss_passives_low | ff_passives_high | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| sampler_blk | | 124 | 101 | 109 | 90 | 96 | 95 | 104 | 161 | 88 |
| drivers_blk | | 30 | 22 | 21 | 21 | 19 | 19 | 23 | 22 | 23 |
| order | | 64 | 65 | 67 | 55 | 52 | 55 | 58 | 54 | 54 |
| topsw_blk | | 1 | 1 | 1 | 1 | 2 | 1 | 1 | 1 | 1 |
| preamp_blk | | 1 | 1 | 2 | 1 | 2 | 1 | 1 | 2 | 1 |
| preamp_noise | | 1 | 2 | 1 | 1 | 1 | 1 | 2 | 1 | 1 |
| latch_blk | | 7 | 6 | 6 | 5 | 7 | 6 | 6 | 6 | 6 |
| comparator | | 7 | 6 | 6 | 6 | 6 | 6 | 7 | 6 | 7 |
| convert | | 131 | 142 | 135 | 115 | 125 | 126 | 140 | 127 | 130 |

### Renewed figures at the locked corners (tt / ss_cold / ff_hot)

- Preamplifier gain 7.26 / 6.60 / 7.15 (>= 6); output level 0.594 / 0.401 /
  0.763 V; current 47.7 / 29.9 / 68.0 uA (<= 80).
- Preamplifier noise, input-referred, a .noise estimate (no periodic noise
  analysis; the clocked latch's own noise is not in it): 125 / 112 / 141 uV
  rms (<= 0.4 mV).
- Latch delay 1.33 / 4.33 / 0.84 ns (<= 10 ns at ss_cold); 15 of 15 reads,
  0 glitches at each.
- Driver settling on X (drivers_blk): 22.2 / 7.84 / 19.1 ns, error at 20 ns
  0.098 / 0.00015 / 0.044 LSB (budget 20 ns, 0.05 LSB): tt misses, see
  below.
- Top-plate switch leakage: 0.00048 / 0.00032 / 0.0073 LSB (<= 0.03 at
  ff_hot; worst off current 3.5 / 2.8 / 53 pA).
- Comparator: 0 / 0 / 0 wrong decisions of 16; recovery 0.0186 / 0.0435 /
  0.0068 LSB (<= 0.05); in-circuit gain 7.26 / 6.60 / 7.15.
- Order margins, sampler tau and tracking error as before (section 6, and
  the README's rows): 0 violations; tau_VIN 2.20 / 5.03 / 2.10 ns.

### What the crossings show

- Driver settling on X misses at tt (22.2 ns, 0.098 LSB at 20 ns),
  ss_cold_hv (30.2 ns, 0.278 LSB) and ff_passives_high (23.5 ns, 0.099 LSB).
  The drivers are not the cause: every bottom plate is within 0.05 LSB of
  its final value 7.4 ns after the edge at worst over the nine corners (run:
  a scratch copy of the drivers_blk deck with more prints, not committed).
  The slow part is the preamplifier. After the full-scale step that leaves
  X at 0.07 to 0.10 V (over 100 LSB below the threshold), the X-side input
  device carries the whole tail current into its 28 kOhm load. Its output,
  1.18 V at tt, lies above where the device could stay saturated: it sits in
  triode with its source (vs) 8 mV above its drain, and vs follows the
  output's R_L x C recovery (about 4 ns) for some 20 ns. Floating X follows
  vs through the device's whole gate capacitance: at tt X rose 38 mV (8 LSB)
  after the plates had settled, 0.16 of the output's rise. At ff_hot,
  ff_passives_high and tt_hot the slow step is the other one (X to 1.10 V;
  at ff_hot the reference-side device sits 25 mV from its drain and xr rises
  25 mV with the output). At ss_cold the saturated output reaches only
  0.89 V, vs stays 0.18 V above it, the device stays saturated and X settles
  in 7.8 ns.
  What a decision sees is X - xr, and only near the threshold. In the same
  scratch deck, with the last step changed to 0000_0000 -> 1000_0000 (X from
  0.07 V back to VCM), X - xr was within 0.05 LSB 7.1 ns after that step,
  and 7.8 ns after any step that ends near VCM, at worst over the nine
  corners. The figure's misses come from steps that end over 100 LSB from
  the threshold, where no decision can turn; no block was changed.
  Open (signoff/pending, drivers-settling-x): either the bench judges the drivers on the bottom
  plates and on X - xr at steps that end near VCM, or the preamplifier's
  output swing is limited (a clamp) so that its input devices stay out of
  triode; the second changes gain, offset and noise and needs the offset,
  sine and convert rows again.
- Thin margins, all met: preamplifier gain 6.06 at ff_hot_lv (>= 6; the
  lowest output level of the fast corners, 0.597 V); comparator recovery
  0.0470 at ff_passives_high and 0.0468 at ss_cold_hv (<= 0.05), next to
  0.0435 at ss_cold: the three corners with res and cap high, where the
  bench's X (4.3 kOhm onto kit MIMs) and the loads' R_L x C are slowest;
  X's own distance from its settled value (comp_x_lsb) is 0.024 to 0.027 LSB
  of it there. Y's lowest level -0.026 V at ff_hot (>= -0.04, design review
  R1).
- The latch bench runs the preamplifier's output levels of the locked
  corners (0.40, 0.60, 0.76 V); the crossings move that level to 0.380 V
  (ss_passives_low) and 0.788 V (ff_passives_high). A scratch copy of the
  latch deck at 0.38, 0.79 and 0.60 V: 15 of 15 reads, 0 glitches, 5.63 ns
  at ss_cold and ss_passives_low (the 0.79 V run, a level the preamplifier
  does not reach at ss) and 0.86 ns at ff_hot and ff_passives_high. The
  comparator bench, with the real preamplifier at each corner, made no
  wrong decision anywhere.
- The topsw_blk and latch_blk figures and the sampler's on-resistance are
  equal at ss_cold and ss_passives_low, and at ff_hot and ff_passives_high:
  those measurements hold no kit resistor or capacitor, as expected.
- convert: every one of the sixteen inputs on its predicted code at all nine
  corners; power 63.8 ... 148.9 uW (100.2 uW at tt, <= 300).

New own rows in signoff/quarc.toml at the three locked corners:
comparator_decisions (comparator.comp_errors, max 0), latch_decisions
(latch_blk.latch_read_ok, min 15) and latch_glitches (latch_blk.latch_glitches,
max 0); each bench takes 5 to 7 s a corner (run: signoff sim
signoff/quarc.toml comparator latch_blk --corner C, each row met at each).

Not run at the crossings: dnl, carries, offset, gain, sine, register_smoke
and the logic bench; no mismatch samples; no extracted layout. The
preamplifier clamp above was not tried.

Unmet in this table, and listed in signoff/pending (drivers-settling-x): the
drivers bench's settling figure on X at tt, ss_cold_hv and ff_passives_high.
The bottom plates settle within 7.4 ns at every corner; the miss is on X
after a full-scale step that leaves X more than 100 LSB from the threshold,
where the preamplifier's input device on that side takes the whole tail
current into its load, leaves saturation, and its tail node's slow recovery
reaches floating X through the gate capacitance (38 mV at tt; runs in a
scratch copy of the deck). For steps that end near VCM, X - xr settles to
0.05 LSB within 7.8 ns at every corner (same scratch runs), and no decision
was wrong in comparator or convert at the nine corners. Not mended yet.

## 9. The comparator in its real configuration (design review R13)

### Both inputs floating (comparator_float)

benches/blocks/comparator_float.sp: the preamplifier and latch with X on 17
kit MIM units whose bottom plates a source moves through the drivers' own
output resistance at the corner (293 / 548 / 209 Ohm at tt / ss_cold /
ff_hot) onto 0.2 pF of driver and sampler junctions and 17.5 fF of wiring
(those values from scratch AC runs of the drivers and sampler blocks: a
stand-in for those blocks, listed in signoff/pending), and
xr on 17 units to vssa scaled so that C_xr = (1 - dcx) C_X; both behind
topsw w = 3 on one RST_TOP that falls at a CLK rising edge (as at h4)
through the kit's buf_2. 16 decisions at +-0.25 and +-0.5 LSB, each after a
+-64 LSB one of the same sign and of the other; the flip point by a 7-step
bisection over +-1 LSB (0.016 LSB bracket) at the first decision after the
plates open ("first"), after +64 ("pos") and after -64 ("neg"). Errors of
16, flips in LSB at the converter's input; dcx = (C_X - C_xr)/C_X (run:
`signoff sim signoff/quarc.toml comparator_float --corner C --at full=1`,
schematic, 166 to 181 s a corner):

| corner | | dcx -10 % | -5 % | 0 | +5 % | +10 % |
|---|---|---|---|---|---|---|
| tt | errors | 0 | 0 | 0 | 0 | **2** |
| tt | flip first / pos / neg | +0.32 / -0.02 / -0.02 | +0.26 / -0.07 / -0.07 | +0.18 / -0.13 / -0.13 | +0.10 / -0.20 / -0.20 | +0.01 / -0.27 / -0.26 |
| ss_cold | errors | 0 | 0 | 0 | 0 | 0 |
| ss_cold | flip | +0.13 / -0.04 / -0.05 | +0.10 / -0.05 / -0.09 | +0.09 / -0.09 / -0.10 | +0.05 / -0.10 / -0.12 | +0.02 / -0.13 / -0.13 |
| ff_hot | errors | 0 | 0 | 0 | **2** | **3** |
| ff_hot | flip | +0.34 / +0.04 / +0.13 | +0.21 / -0.07 / +0.02 | +0.07 / -0.20 / -0.12 | -0.09 / -0.35 / -0.26 | -0.27 / -0.51 / -0.43 |

The flip point moves about -0.016 LSB a percent of dcx at tt, -0.005 at
ss_cold, -0.03 at ff_hot. The drawn core puts C_X 0.29 % above C_xr
(section 6): on this slope 0.01 LSB, and no wrong decision at any corner
(own row comparator_float_decisions, the matched point, every corner). What
the sweep also shows is a memory: at the matched point the first decision
after the plates open flips 0.17 to 0.31 LSB higher than one that follows a
saturating decision. The strobe's kick reaches both inputs through the
pair's gate-drain capacitance; X sits behind driven bottom plates and xr's
units go straight to vssa, so equal capacitance is not equal impedance at
the kick's timescale, and the kick grows when the latch's tail starts from
0.46 V (after a saturating decision) rather than 0.86 V. Candidates, not
tried: xr's mirror plates behind a replica of the drivers' impedance, a
fixed tail voltage before each strobe, or a shield against the kick.

### The converter's own transitions against the DNL bench

`make transitions`: benches/transitions.sp finds transitions near codes 16,
128 and 240 (with their neighbours: 11 bisections of 8 conversions, steps of
1/64 LSB over the ideal transition +-2 LSB) with the converter's own
register and a search built into one d_cosim library; converter DNL_k =
(T_k - T_(k-1))/LSB_c - 1 with LSB_c = (T_255 - T_1)/254; the DNL bench's
DNL_k = (X(k) - X(k-1))/LSB_d - 1 with LSB_d = (X(255) - X(0))/255 (clock
held low). Limit of the check: within 0.1 LSB.

Runs (endpoint LSB; "diff" = converter less DNL bench):

| k | ss_cold, schematic core: conv / bench / diff | ff_hot, schematic core | ss_cold, extracted core | ff_hot, extracted core |
|---|---|---|---|---|
| 16 | +0.031 / +0.016 / +0.015 | +0.031 / +0.020 / +0.011 | +0.031 / +0.018 / +0.013 | +0.047 / +0.021 / +0.026 |
| 17 | -0.000 / -0.011 / +0.010 | -0.001 / -0.015 / +0.014 | +0.015 / -0.010 / +0.025 | +0.015 / -0.014 / +0.030 |
| 128 | +0.093 / +0.012 / +0.081 | +0.124 / +0.019 / **+0.105** | +0.078 / +0.012 / +0.066 | +0.172 / +0.013 / **+0.158** |
| 129 | -0.063 / -0.010 / -0.053 | -0.079 / -0.015 / -0.064 | -0.047 / -0.010 / -0.037 | -0.078 / -0.014 / -0.064 |
| 240 | +0.062 / +0.016 / +0.046 | +0.078 / +0.020 / +0.058 | +0.078 / +0.018 / +0.060 | +0.062 / +0.021 / +0.041 |
| 241 | -0.016 / -0.010 / -0.006 | -0.016 / -0.015 / -0.001 | -0.032 / -0.010 / -0.022 | -0.000 / -0.014 / +0.014 |

The schematic columns are `make transitions` in a work tree of the
comparator bench's branch (the core with estimated wire loads, before the
drawn core joined quarc.toml); the extracted columns are `make transitions`
on this tree (build/transitions, about 14 minutes). At ss_cold the two agree
within 0.066 LSB; at ff_hot transition 128 lands 0.158 LSB late against its
neighbours, outside the check's 0.1 LSB: listed in signoff/pending
(transitions-ff_hot). The converter's own DNL there, +0.17 LSB, is no row of
the specification (cdac_dnl judges the array, 0.013 LSB there), but the
converter's transfer has it.

Attempt 1 (not kept): the latch's tail node held at vssa while clk is low
(an NMOS like the other resets), so that every strobe starts from one state.
comparator_float: the memory went (tt flips first / pos / neg +0.055 /
+0.039 / +0.023 LSB, ss_cold +0.023 alike, ff_hot -0.23 / -0.24 / -0.23), and
tt had no wrong decision over the whole +-10 % sweep (2 at +10 % before); at
ff_hot 2 and 4 wrong at +5 and +10 % (against a constant -0.23 LSB offset).
But the transitions at ff_hot did not follow: converter DNL at 16 +0.170 and
at 128 +0.139 LSB against the DNL bench's 0.02 (`signoff sim
signoff/quarc.toml transitions dnl --corner ff_hot`, extracted core), and the
comparator row's bench (comparator, design review R4) made 1 wrong decision
of 16 at ss_cold: -0.25 LSB right after +64 LSB on the other side, the latch
starting from an empty tail against the preamplifier's remaining recovery.
So the comparator's memory is not the whole cause of the transitions' miss,
and the change fails a row: reverted. Not yet tried: the converter's
transitions with the comparator alone replaced (to split the comparator's
share from the sampling's and the reference's), and xr's mirror behind a
replica of the drivers' impedance.


## 10. The behavioural model and its agreement (design review R7, R11, R12)

### What it carries

model/quarc.py solves the charge equations of the architecture, section 2,
over a capacitance matrix, one conversion at a time: at the sampling instant
x, y and xr sit at VCM and the nine sampled bottom plates at VIN; each trial
then solves the three floating nodes' charge balance with the drivers'
levels on the plates, Y's junction charge (a table of Y's capacitance against
its voltage, a few Newton steps), the leakage integrated from the sampling
instant to each decision (h6 ... h20), kT/C of each floating node's sampled
charge, and the comparator's offset and noise at x - xr. Its parameters come
from block runs at the corner, in the model bench (benches/model/run.py,
a command bench; every deck gets the corner's header and cells):

- cmatrix: AC runs (1 MHz) of the extracted core with Y brought out as a
  port, the preamplifier and latch on X and xr, every node held by a source
  and every switch open: one run a driven node, the currents in all sources
  give every pair's capacitance; then Y alone at -0.04 and 1.17 V (the Y
  switch's junctions at the ends of Y's range). The unit values are printed
  by each run itself.
- leak: operating points, X, xr and Y at the ends of their ranges and at VCM.
  At tt and ss_cold the currents (2 to 3 pA at 0.57 V across, 0.5 to 0.6 pA at
  VCM) are at the level of ngspice's gmin across the junctions, an upper
  bound; at ff_hot 25 pA into X at 0.03 V, 14 pA into Y at -0.04 V.
- preamp and preamp_noise: the block benches as they stand, for the
  comparator's offset (X - VCM where the outputs cross) and its
  input-referred noise (a .noise estimate: ngspice has no periodic noise
  analysis; the latch's own noise and offset, divided by the gain, are not
  in it).
- levels (benches/model/levels.sp, generated): the macro's X levels at the
  fifteen carries and at the sixteen transitions 16k+7 to 16k+8 (where bp3
  rises alone over bp2..bp0 falling, so that X's couplings to the LSB side's
  plates show with the opposite sign), and the value of every MIM unit as
  that run drew it. On a mismatch sample the model takes the levels run's
  own unit values in place of the AC run's, so that both sides carry the
  same draws.

Left out, with their reasons: the resets' charge injection (an offset, which
xr's replica turns into common mode; the offset bench judges the
converter's), X's junctions (X's charge on them is zero at VCM, where the
decisions are made, so they move no decision), and the drivers' and
preamplifier's unfinished settling (the transistors' benches judge them).

Known answers (tests/test_model.py, 33 tests; endpoint LSB, no mismatch, no
noise): pY = delta = 0 gives no DNL and the ideal quantiser's SNDR on the
same record (49.74 dB both); pY = C0 +0.457 at every carry; delta = 0.01 C0
-0.0705; X to bp3 0.01 C0 -0.1605 (and +0.16 at 16k+8); X to bp4 0.01 C0
+0.159 and -0.1605 alternating; chi of 13 units -0.4848; pX alone none; an
offset v moves the transitions by -v (16.875 + pX)/16; each source of the
carry split alone lands in its own class. A missing key, garbled JSON, a NaN
or a pair missing from the matrix each fail.

### Figures at the corners (model bench, extracted core)

`make model MODEL_CORNER=C` (signoff sim signoff/quarc.toml model --corner
C; about 70 s at tt, of which the levels transient is 66 s):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db (4096 points, 409 periods) | 49.63 | 49.67 | 49.57 |
| model's worst carry DNL (transitions), LSB | +0.037 | +0.033 | +0.042 |
| transistors' worst carry DNL (X levels), LSB | +0.031 | +0.025 | +0.025 |
| carry_agreement_lsb (worst of 31 transitions) | 0.007 | 0.009 | 0.019 |
| model's dnl_max / inl_max, LSB | 0.037 / 0.032 | 0.033 / 0.028 | 0.042 / 0.037 |
| comparator noise (preamp_noise, estimate), uV rms | 125 | 112 | 141 |
| pY / delta / pX beyond the kit's unit (C0) | 0.99 / 0.107 / 2.93 | 0.85 / 0.092 / 2.50 | 1.17 / 0.126 / 3.46 |

The summaries count capacitance beyond the kit model's unit (34.4 fF at
tt), so they hold each unit's own fringe (about 0.05 C0 a unit), which scales
its group alike; the split below takes one unit of the LSB side, fringe
included, as its reference instead.

The split of the worst carry (code 64 at all three) into its sources,
`carry_split` (each class made ideal alone; the classes add up to the total
within 0.0003 LSB):

| class | tt | ss_cold | ff_hot |
|---|---|---|---|
| p_y: Y to fixed nodes and xr beyond chi's units | +0.114 | +0.099 | +0.132 |
| delta: X to Y beyond the bridge | +0.003 | +0.003 | +0.004 |
| x_to_lsb: X to bp3..bp0, bpt (R11) | -0.001 | -0.001 | -0.002 |
| y_groups: the LSB side's groups against bp3's unit | -0.000 | -0.000 | -0.001 |
| x_groups: X's groups against the LSB side's unit | -0.078 | -0.068 | -0.091 |
| total | +0.037 | +0.032 | +0.042 |

So the systematic carry error at tt is +0.04 LSB against its budget of 0.2
(architecture, section 5; design review R7), and pY alone is 0.114 LSB (0.23
C0 of the LSB side's unit) against its 0.2. X's units come out 0.5 % smaller
than the LSB side's, because part of each X unit's fringe lands on the vssa
met2 sheet under X's half (pX, no linearity cost) where the LSB side's lands
on its own plates; that shortens every MSB step and takes 0.078 LSB off the
carries, the sign opposite to pY's. It is a property of the drawing, not a
trim; the drawing could equalise the two sides' fringe, and the carries
would then read pY's +0.11.

The transistors' DNL takes its endpoint LSB from a direct 0 -> 255 step, which
drives X to about 1.57 V, beyond the 0.03 ... 1.17 V it spans in a conversion;
that step is larger than the sum of the unit steps by 0.33 % (tt), 0.76 %
(ss_cold) and 1.22 % (ff_hot) (read from the dnl bench's tables of the CI run
of 737e75d), which puts a common -0.003 / -0.008 / -0.012 LSB on every DNL
figure of the transistors' benches; the likely cause is X's
voltage-dependent capacitance (the X reset's junctions and the
preamplifier's input), not run. The model's levels are linear, so this is
most of the agreement's residual at ff_hot (0.019 LSB). The cdac_dnl figures
stay far inside their limit either way; the datasheet's INL plot draws INL
against the line through the running sum's own ends and states the closure.

### Cases with large answers (make model-agreement, tools/model_cases)

Each is the model bench at tt, its agreement row held to 0.1 LSB:

| case | model's worst carry | transistors' | agreement (worst of 31) |
|---|---|---|---|
| chi drawn with 13 units (tests/faults/chi13.patch on a copy) | -0.457 | -0.443 ... -0.457 (carries) | 0.0075 |
| 0.344 fF (0.01 C0) from X to bp3 (tests/cases/probe_x_bp3.patch on a copy) | -0.130 (carries), +0.150 at 16k+8 | -0.132, +0.151 | 0.0072 |

The two answers are those of the known-answer tests moved by the extracted
core's own +0.03: chi of 13 units -0.485 + 0.03, the probe -0.16 + 0.03 at the
carries and +0.16 - 0.001 at 16k+8.

The 30 mismatch samples (benches/model/agreement.toml, row
model_agreement_samples; 1542 s, two runs at once): the transistors' worst
carry over the samples spans -0.140 ... +0.164 LSB, the model's, with each
sample's unit values read from the transistors' own run, -0.139 ... +0.166;
the agreement of each sample lies between 0.0047 and 0.0085 LSB, all 30
within 0.1. The model's own mismatch draws (its 30 seeds, the kit's sigma on
every unit, at tt on the nominal extracted matrix) give a worst carry of
mean +0.080, mean - 3 sigma -0.133, mean + 3 sigma +0.293 LSB, against the
carries row's -0.142 ... +0.239 on the transistors (the CI runs of 737e75d and 304dbca):
both inside 0.5, the model's spread a little wider.

### The fault that moves the model

The planted fault chi13_model is the drawn slip "chi of 13 units" (the same
patch as chi13), judged on the model's own row model_carry_dnl (the model's
worst carry within 0.3 LSB at every corner, as the transistors' is held):
the model sees it only through the AC run of the extracted core, and reads
-0.457 LSB at tt.

## 11. The register through the stock flow (flow/)

flow/run takes rtl/sar.sv through the kit's stock OpenROAD flow for
sky130hd at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty
corners with a 5 % derate; flow/sar.sdc gives each input and output delay
its reason (CMP from the latch's delay at ss_cold and ff_hot; B within 5 ns
of its edge, the drivers' 20 ns of the 25 ns half cycle; DRV_EN, SAMP,
RST_TOP and RST_Y within 3 ns, the skew the order bench was run with; the
host's 10 ns for START, rst_n, DOUT and EOC). Each corner is then timed
again in its own OpenROAD session and must agree with the flow's figure.
Run (`signoff sim signoff/quarc.toml flow --corner tt`, 76 s): setup slack
0.707 ns (slow: the falling-edge flip-flop of RST_TOP through its XNOR and
the flow's port buffer, 2.29 ns after CLK falls against 3 ns), hold slack
0.272 ns (fast: DOUT's enable loop), 0 routed DRC errors, 0 antenna nets.

Design failure: with the stock 1 um margin between core and die, detailed
routing took 31 iterations and 162 s, with met3 spacing errors between the
pins at the die's edge and the core's VSS rail. Cause: pins too close to the
core's power rails. Fix: CORE_MARGIN = 4 um; routing clears in 3 iterations.
