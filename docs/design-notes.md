# QUARC design notes

These notes give the error budget first, then the sizes that follow from it,
and then each design failure met on the way with its symptom, cause and fix.
Numbers marked "(run: BENCH, CORNER)" come from `signoff sim
signoff/quarc.toml BENCH --corner CORNER` on the schematic. The other
numbers are hand arithmetic shown here. The sources are the QUARC
architecture (sections 2, 3 and 5) and Osipov et al., "Linearity analysis of
single-ended SAR ADC with split capacitive DAC" (equations (1) to (4), the
split array with its compensation capacitor).

## 1. Unit capacitor: between the mismatch floor and the tracking ceiling

The kit's cap_mim_m3_1 gives 2 fF/um2 with the plate edge grown by 0.15 um,
and a mismatch of 0.47 % / sqrt(area in um2) (kit model file).

- The mismatch floor (design review R7) is set by the carry 127/128, the
  worst, whose sigma is about 62 sigma_u LSB. A 4 x 4 um unit has an area of
  4.15^2 = 17.2 um2, so sigma_u = 0.113 % and 3 sigma = 0.21 LSB. A 3 x 3 um
  unit gives 0.149 % and 0.28 LSB. With the 0.2 LSB systematic allowance the
  total must stay within 0.5 LSB, and 0.41 LSB leaves margin. The unit is
  therefore 4 x 4 um, with C0 = 34.4 fF (38.4 fF at cap high, 30.6 fF at cap
  low).
- The tracking ceiling (R2) is set at ss_cold and cap high, where 50 ns of
  tracking with 0.1 LSB left needs about 8 tau. The three paths compare with
  it as follows.
  - On the VIN path, tau_VIN = (1 kOhm + R_TG) * 31 C0 = (1 k + R_TG) *
    1.19 pF <= 6 ns, so R_TG <= 4.0 kOhm over 0 ... 1.2 V at ss_cold. The
    sampler's gates are sized to this (blocks/sampler.sp).
  - On the X path, tau_X = (1 kOhm + R_X) * (17 C0 + pX). The X reset at
    w = 3 um is 5.4 kOhm at ss_cold (run: topsw_blk, ss_cold). With
    17 C0 = 0.65 pF plus the preamplifier's gate (about 0.1 pF), tau_X is
    4.8 ns <= 6 ns.
  - The Y path sets no ceiling, because Y's own error cancels (section 2).
    Its decay current is kept out of the sampled charge by opening Y at h3.
  A larger unit would need proportionally wider switches. The 4 um unit is
  both the floor and comfortably inside the ceiling, so it stays.

## 2. Y's reset error cancels; its decay current does not (case S2)

With x, y the top plates less VCM, and ex, ey what is left on them at the
sampling instant, the charge on each plate from the sampling instant on is

    X:  (15 + Cb + pX) x - Cb y = S_M - 15 VIN + (15 + Cb + pX) ex - Cb ey
    Y:  (30 + Cb + pY) y - Cb x = S_L - 16 VIN + (30 + Cb + pY) ey - Cb ex

Solving Y for y and putting it into X, the terms in ey are - Cb ey on each
side, so they cancel exactly, for any pY and Cb. Y sampled with an error is
a Y whose reference moved. The bridge carries the same difference at the
decision as at the sampling instant. ex does not cancel. It reaches the
input as ex (17 + pX - Cb^2/(32 + pY))/16, which is why X has a wider reset.

What the plan's tau_Y budget missed, and the second review's case S2 only
half caught, is the current. tau_Y = (1 kOhm + R_Y) * 32 C0 is 61 ns at
ss_cold with the minimum switch's 50 kOhm (run: topsw_blk, ss_cold), so at
h4 Y is still falling back from the h2 kick (up to 0.6 V) at several mV/ns.
That current flows from the input source through its 1 kOhm, the sampler and
the array into Y, and through the bridge into the X reset. The IR drops it
leaves on the bottom plates and on X at the sampling instant are errors that
do not cancel. With one reset signal for both plates, the bench measured
2.19 LSB input-referred after a full-scale step (run:
sampler_blk, ss_cold), and the whole converter read 2 LSB low after each
large upward step (run:
convert, ss_cold: inputs after small ones -2, after large ones +1).

The specification wants the reset switch minimum-size, so the switch stays
and the timing changes. The register drives Y's reset with its own output,
RST_Y, which falls at h3, 25 ns before RST_TOP (the X reset and the sampling
instant) at h4. From h3 on Y floats, no current flows through the sources at
h4, and the charge that Y holds (Q_Y, fixed at h3) carries only what
cancels. The whole input is still sampled at h4. Between h3 and h4 the LSB
side's plates keep tracking VIN and floating Y follows them, so at h4 y =
(Q_Y + 16 VIN(h4) + Cb x)/(32 + pY) with x = 0 (X still held). X's charge
taken at h4 is -15 VIN(h4) - Cb y(h4). Put into the conversion's two
equations, Q_Y cancels as ey did above and VIN enters only as VIN(h4), so no
part of the input is taken at h3. An earlier version of this note said the
LSB side's share was taken 25 ns early. The charge equations say otherwise
(design review of the first whole circuit, smaller findings).

With the separate reset, sampler_blk at ss_cold reads 0.0029 LSB (from 2.19,
and 0.0019 before the bench loaded X with the preamplifier). The same
convert run at ss_cold lands within {0, +1} code of the prediction. That run
was made in a scratch folder with the deck's rst_y made from RST_TOP, SAMP
and CLK, while the committed decks take it from the register. Y's range over
that run is 0.20 ... 1.13 V, inside the rails (R1).

## 3. pY against its budget

The carry step is (30 + pY)/Cb - 14 LSB, so the carry DNL is pY/2 -
7.5 delta. In the schematic delta = 0 (no X-Y coupling before the layout),
and the carry DNL measures pY directly as pY = 2 x carry DNL.

For the estimate, the Y switch (0.42/0.15, N and P) brings two drain
junctions of 0.12 um2 and 1.42 um perimeter and two gate overlaps, about
0.6 fF. The Y wiring estimate is 1.5 fF. So pY ~ 2.1 fF = 0.06 C0, which is
0.03 LSB of carry DNL, well inside the 0.3 C0 (0.15 LSB) line.

On the drawn core (section 6), pY = 0.21 C0 from the extracted matrix, plus
the Y reset's junctions (0.90 fF, 0.026 C0). The carries stay near +0.03 LSB
because the LSB side's units extract 0.54 % larger than the MSB side's.

## 4. Offset budget at the input (R9)

The comparator's offset reaches the input multiplied by (16.875 + pX)/16. pX
is made of the preamplifier's gate (about 68 fF small-signal, from a run in
a scratch folder from preamp_blk's deck), the X reset's junctions (w = 3 um,
about 6 fF) and the X wiring estimate (3 fF). That is about 2.2 C0, a factor
1.19. The budget's terms follow.
- The preamplifier pair, W L = 16 um2 a device (10/0.2, 8 fingers), gives
  3 sigma of 5.5 mV at X (30 seeds at tt, scratch run of the preamp deck).
- The latch, through the preamplifier's gain of 6.6 ... 7.3, gives about
  2.5 mV 3 sigma at X.
- Their root-sum-square at X is 6.0 mV, which at the input (x 1.19) is
  7.1 mV 3 sigma.
- For the mean, the X reset's turn-off leaves about 2.5 fC on X at the
  sampling instant. With nothing to balance it, the offset bench without
  mismatch read -4.67 mV (run: offset, tt, --samples 0), and the converter
  read one code high at every input at tt and up to two at ff_hot (runs:
  convert). The offset row over 30 samples then read -13.0 ... +3.4 mV (mean
  -4.8 mV), a miss by 1 mV. The plan's line for injection was 1 mV.
- The fix is a replica of the X reset (the same w = 3 um switch, the same
  RST_TOP edge) on the preamplifier's reference input xr. xr sits on X's
  mirror in cdac_core (17 units, section 9) and the preamplifier's gate,
  about X's capacitance. The same charge lands on both inputs and the
  comparator sees it as common mode. The offset bench then read -1.15 mV at
  tt (run: offset, tt, --samples 0), and every convert input landed on its
  predicted code at tt and ff_hot (runs: convert, in a scratch work tree
  before the change was committed). The replica also makes the two inputs
  alike for the latch's kickback and for leakage at ff_hot.
- In the budget, |mean| + 3 sigma = 1.2 + 7.1 = 8.3 mV <= 12, a margin of
  3.7 mV. The measured offset spans -8.69 ... +6.91 mV, with mean -0.89 mV
  and 3 sigma 7.8 mV (run: offset, 30 samples at tt, in `signoff run`). On
  the extracted core it spans -9.79 ... +8.54 mV, with mean -0.63 mV and
  3 sigma 9.17 mV, which gives 9.8 mV <= 12 (`.ci/run` on clean clones of
  c46a333 and 737e75d, alike).

## 5. Bench budgets in conversions (R10)

The whole converter was timed first. With the register in d_cosim it runs
one conversion (500 ns) in about 7 to 10 s of one core (run: convert, tt:
sixteen conversions in 122 s within `signoff run`). The table below gives
each bench's budget in conversions a run, its runs, and the processor
seconds over all its runs that it took in the second whole `signoff run` on
this machine (tools/bench_times.py).

| bench | conversions a run | runs (corners x samples) | time |
|---|---|---|---|
| convert | 16 | 3 | 361 s, longest 122 s |
| sine | 66 (2 left out, 64 in the record) | 1 | 508 s |
| offset | 8 (bisection over -20 ... +30 mV) | 30 samples | 2144 s, longest 81 s |
| gain | 16 (two bisections of 8) | 1 | 124 s |
| dnl | no register, 18 windows, 17.4 us of codes | 3 | 544 s, longest 192 s |
| carries | no register, 16 windows | 30 samples | 1297 s, longest 58 s |
| logic | Icarus, 1002 clock cycles | 1 | under 1 s |

That run took 22 min of wall clock on 8 cores and 92 min of processor time,
the planted faults (5 min) included. The sine bench, alone at the end, sets
the wall clock. CI prints each bench's time.

## 6. The drawn core (layout/cdac_core.py, design review R11 and R13)

### The plan, before drawing

The charge equations give the sensitivities as carry DNL per C0 of
capacitance. pY costs 0.5 LSB, the X-Y coupling (delta) 7.5 LSB, and X (or
xr, with the opposite sign) to any switched bottom plate 16 LSB. A coupling
from Y to an LSB-side plate only adds to that plate's own LSB weight (1 LSB
per C0). A fringe that every unit of a side has alike scales that side's
weights and costs nothing. The floorplan follows from the kit's figures for
lone units, which are 0.11 fF from top plate to top plate, 0.14 fF from
bottom to bottom, 0.014 fF from a top to the other's bottom, and 0.45 to
0.57 fF a unit from top plate to substrate. Its rules are these.
- Every unit is the same. Each is a 4 x 4 um capm on its own met3 plate
  0.6 um larger on every side (the top plate's fringe lands on its own
  plate), with a 1.2 um gap (the least between separate plates), a pitch of
  6.4 um, and a small met4 pad with four arms rather than a met4 plate over
  the whole capm.
- X (15 units) and xr (its mirror, 17) sit in one half, and the LSB side
  (16 units, chi's 14 and the bridge's 2) sits in the other. No top plate of
  one side faces the other's (delta), and the bridge, whose met3 plate is X,
  has only vssa-bottomed neighbours (chi and dummies).
- The bottom plates run on tracks below the plates, never under the bridge.
- A dummy ring (both plates on vssa) makes the outer units see what the
  inner ones see.

The expectation was delta near 0 (a few facing pairs at most) and X's
couplings to switched plates near 0. pY was expected at a few fF from the
top plates' straps over the gaps plus the Y reset's junctions (about 1 fF),
about 0.2 C0, within the 0.3 C0 line.

### Three drawings against their extractions

Each drawing was signed off for DRC and LVS and extracted (capacitance only)
in a scratch configuration of the array alone. Its matrix was then read (the
tool below) and run through the charge equations in a scratch calculation,
which was not committed. The model is to carry that calculation.
1. The first drawing had arms to the plate's edge, joined across the gap
   where the neighbour has the same top node, and X's half touching the LSB
   half. Per-unit fringe depended on the number of joined arms (0.048 fF an
   arm), so bp6, at the X zone's corners, came out 0.066 fF a unit short of
   bp4. Three facing pairs of X and chi top plates gave delta = +0.28 fF
   (0.008 C0). xr's straps over the X groups' tracks gave xr 0.39 fF to X's
   plates.
2. In the second drawing every arm reached 0.45 um into the gap (0.3 short
   of the facing one), joined or not. A dummy row ran between the halves,
   and a vssa met2 sheet lay under the whole array with the tracks on
   met1 beneath it. delta fell to -0.02 fF and xr's couplings to 0.09 fF. An
   arm facing another node still held 0.02 fF less than a joined one. pY
   rose to 0.41 C0, because the sheet caught Y's straps' fringe.
3. The third drawing has the sheet under X's and xr's half only. Under the
   LSB side each unit has a met2 skirt on its own bottom-plate node 0.35 um
   into the gap, so Y's fringe lands on the unit's own plate. X's groups are
   placed so that their unjoined arms are in proportion to their units (bp7
   9 of 8.5, bp6 4 of 4.3, bp5 2 of 2.1, bp4 1 of 1.1). The MSB side's units
   then extract alike within 0.002 fF.

X's route to the bridge (a met1 track under chi and a met3 line, about
14 fF) made C_X 2.6 % larger than C_xr. xr's twin of it, first a met1 track
under the bottom-plate lines, matched C_X but coupled xr 0.2 fF to those
lines, which made the worst DNL 0.044 LSB instead of 0.024 in the scratch
calculation. The twin is now a met3 line beside the vssa line only.

### The drawn core as committed

The table below gives the figures that `python3 tools/capmatrix.py
build/signoff/cdac_core/netlists/cdac_core.spice` reads from the extraction
of `signoff run signoff/cdac_core.toml` (nominal cap), each with its budget.

| figure | value | budget |
|---|---|---|
| fringe_x, fringe_y (own fringe a unit, MSB and LSB side) | 0.0483, 0.0540 C0 | alike within a side |
| unit_ratio (LSB unit over MSB unit, less 1) | +0.0054 | acts as -pY/32 at the carries |
| p_y | 0.211 C0 | 0.3 C0 |
| delta (X-Y) | -0.0007 C0 | 0.01 C0 |
| p_x | 0.875 C0 | none (offset attenuation only) |
| x_switched (X to switched plates beyond each unit's own) | 0.0005 C0 | 0.003 C0 |
| xr_switched (xr to all switched plates) | 0.0025 C0 | (mostly in proportion, 0.02 fF a unit) |
| C_X against C_xr | +0.29 % | matched (R13) |

pY and the LSB side's larger unit nearly cancel at the carries
(0.21/32 = 0.66 % against 0.54 %), at every cap corner alike, since both are
wiring. The transistors' junctions are devices and are not in the matrix.
The Y reset's tp carries 0.90 fF at tt (topsw_cap bench of
layout/topsw_check.toml). On the extracted core, `signoff sim
signoff/quarc.toml dnl --corner tt` reads dnl_max_lsb 0.0267 (the schematic
with estimated wire loads read 0.025). `signoff run signoff/cdac_core.toml`
finds DRC zero in both decks and an LVS match, reads core_carry_dnl 0.031 /
0.025 / 0.025 LSB at tt / ss_cold / ff_hot, and ends in SIGNOFF PASS. The
area is 7976 um2 (the array 70 x 70 um with its lines and resets).

With the drawn core, sampler_blk at ss_cold reads samp_tau_ns 6.05 against
the tracking budget (5.27 on the schematic with estimated loads). The drawn
bottom plates carry more to vssa and substrate (plates, skirts, tracks), and
the architecture's design budget of 6 ns (section 5) is missed by 0.05 ns.
What the budget protects, the tracking error after full-scale steps, reads
0.0058 LSB there against the limit of 0.1 LSB in its own row, tracking_error
(from `signoff sim signoff/quarc.toml sampler_blk --corner ss_cold` on the
extracted core). The core is kept as it is, since the row holds with
seventeenfold margin.

### LVS and the planted layout fault

LVS tells a MIM's plates apart. The drawn core fails against a schematic
with the bridge turned round (x on the top plate), with "port x lacks
1 cap_mim_m3_1 top plate and also has 1 cap_mim_m3_1 bottom plate" (scratch
configuration, not committed). A physically turned-round bridge (capm on X,
met3 on Y, both connected) is not a slip this script can make. Its top
plates join their neighbours by adjacency, and the bridge sits among Y's
units, so turning it round takes a new route for each plate. The slip that
the script can make is the floorplan legend naming the bridge's nodes the
wrong way round. Then the bridge's top plates join no Y neighbour and its
met3 route still ends on X's line. That is the planted fault
(bridge_legend_swapped), caught by lvs in signoff/cdac_core.toml. The
circuit faults chi13 and chi_sampled now patch the floorplan (a chi unit
left as a dummy, and chi's bottom node given as bpt) with the schematic, and
their builds draw the GDS again.

## 7. Design failures

- The Y reset's decay current (cdac_core, register) left 2 LSB of memory
  after large steps at ss_cold, and sampler_blk read 2.19 LSB. The cause is
  that the minimum Y reset (50 kOhm at ss_cold) still carries the h2 kick's
  decay current at the sampling instant. The fix lets RST_Y fall at h3,
  25 ns before RST_TOP (section 2), and the switch stays minimum as the
  specification asks.
- The kit's FET multiplier (preamp) gave 12 uA and a gain of 0.8 where 50 uA
  and 7 were designed. The cause is that the kit's FET subcircuit uses mult
  only to scale mismatch and takes m for the current. The fix is mult=N m=N
  on every multiplied device, so that mismatch and current scale together.
- The preamp's gain was 3.2 with an L = 0.15 pair. The cause is an Early
  voltage of about 0.5 V at that length. Longer pairs raise |Vth| and starve
  the tail at ss_cold. The fix is L = 0.2 with 60-square loads, which gives
  a gain of 6.6 ... 7.3 over corners (run:
  preamp_blk).
- Comparator kickback made 6 of 16 decisions wrong at +0.25 LSB. The cause
  is that the latch's strobe kicks the preamp outputs by 0.28 V, and through
  the pair's gate-drain capacitance the VCM input (1 kOhm, no capacitance)
  moved while X (0.6 pF) did not. The fix was a 0.59 pF MIM on the preamp's
  VCM input inside blocks/preamp.sp, so that the kick stays common mode
  (run: comparator, 0 errors
  at every corner). That capacitance later moved into cdac_core as X's
  mirror, 17 units in X's surroundings (section 9).
- The latch stuck at 1 at ss_cold with 0.76 V inputs. The cause was an
  L = 0.3 input pair with too little gate drive. The fix is L = 0.15, W = 16
  (same area).
- The sampler's ordering margins were thin (0.78 ns drivers-off to
  sampler-on and 0.53 ns resets-off to sampler-off at ss_cold). The cause
  was that the gates opened one stage after the drivers' outputs turned off.
  The fix is long-channel delays on drv_en and rst_top inside the sampler's
  interlock. With them the margins are 2.07 and 1.59 ns at ss_cold, and
  1.48 and 1.08 ns at ff_hot with 3 ns of register skew the wrong way
  (run: order).
- The sampler had a dead zone. A 1 um + 1 um gate is about 450 kOhm at VIN
  0.9 ... 0.95 V at ss_cold, where both devices sit near threshold. The fix
  is 9 um + 9 um a unit, which gives 1.65 kOhm for the nine gates in
  parallel and tau 5.27 ns at ss_cold (run: sampler_blk).
- The DNL measurement read a passing code and reported "a step 3 -> 7" at
  ss_cold and ff_hot. The cause is that the buffers' unequal rise and fall
  delays show 0111 for a moment between 0011 and 0100. The fix is that
  tools/quarc_meas.py leaves out codes held for less than 5 ns (with a
  test).
- Two d_cosim libraries in one ngspice run crash (exit -11), Verilator with
  Verilator and Verilator with Icarus alike. The fix is that the offset and
  gain benches build the product register and the bench's search into one
  library (benches/include/search_cosim.sv).
- The X reset's charge gave the converter an offset. Every code read one
  high at tt and up to two at ff_hot, and the offset row read -13.0 mV. The
  cause is the X reset's turn-off charge on X (section 4). The fix is a
  replica reset on the preamplifier's reference input. Half-size dummy
  devices on X, driven in antiphase, were tried as well (scratch work tree,
  tt and ff_hot). They put the codes within 0 LSB at tt but 1 LSB at ff_hot,
  and they add MOS capacitance on X whose channels come and go with X's
  swing. The replica tracks the X reset by construction and was kept.
- Comparator kickback needs equal input impedances. With the comparator
  bench's reference input moved onto a floating replica reset while X stayed
  driven through 4.3 kOhm, 6 of 16 decisions went wrong at tt and ss_cold
  (run: comparator, edited deck, not committed). The cause is that the
  strobe's kick decays on the driven input and stays on the floating one. In
  the converter both inputs float on about 0.6 pF (X behind the array, xr
  behind the replica), and every convert input lands on its code at every
  corner. The comparator bench keeps both inputs driven. The fix for the
  layout is that X and xr must keep matched capacitance, which is the drawn
  core's task.
- Scratch decks met a rebuilt register library, and three experiments in a
  scratch folder read codes 2 to 6 low after large steps. The cause was that
  the scratch decks still listed the register's old twenty outputs while
  build/rtl/sar_cosim.so had been rebuilt with RST_Y (twenty-one), so every
  output after SAMP shifted by one. The fix is that experiments run in a git
  work tree of the current commit with its own build.
- Several traits of the ngspice control language were met while writing
  benches. `$&vdd` of a .param is empty in .control, so use .csparam. There
  is no sum(). `let a = b > c` redirects output to a file, so use gt. The
  names c, e, pi and i are constants. A failed d_cosim load does not stop
  the run, so the decks check that SAMP toggled.

- The X reset (topsw) was too slow at w = 0.84 um, with tau_X 13.5 ns at
  ss_cold. The cause is that the complementary switch at VCM = 0.6 V is near
  both thresholds at 1.7 V, -40 C. The fix is w = 3 um (5.4 kOhm, 4.7 ns).
  pX grows, which costs only offset attenuation.
- The unit fringe varied with the joined arms (drawn core, first drawing),
  and bp6's units extracted 0.066 fF short of bp4's. The cause is that a
  strap across the gap adds fringe onto its own plate's edge (0.048 fF an
  arm), and corner units have fewer. The fix is that every arm reaches into
  the gap alike, and X's groups are placed with unjoined arms in proportion
  (section 6).
- Facing top plates gave X-Y coupling in the first drawing, with
  delta = +0.28 fF. The cause was three X units facing chi across one gap.
  The fix is a dummy row between X's half and the LSB half.
- A shield raised pY to 0.41 C0 in the second drawing. The cause was that
  the vssa sheet under the LSB side caught Y's straps' fringe. The fix keeps
  the sheet under X's and xr's half only and puts met2 skirts on each
  LSB-side unit's own node.
- In the third drawing xr's matching route coupled to the bottom-plate
  lines, and the worst DNL was 0.044 LSB in the scratch calculation
  (0.024 without). The cause was that xr's twin track crossed under the nine
  lines. The fix is a met3 line beside vssa only.
- Abutting reset cells (layout/topsw.py) gave implant spacing and tap
  spacing errors when copies abut or mirror. The cause was that the implants
  stopped short of the cell edge and the substrate tap sat 0.125 um from it.
  The fix takes the implants to the edges and puts the tap 0.14 um in.
- Block decks that include a block file by a path that also names a bench
  (the core's own deck) failed with "unknown subckt sampler". The cause is
  that signoff resolves an include against the deck's folder first, where
  benches/blocks/sampler.sp is the sampler's bench. The fix is ../blocks/
  paths.

- Comparator kickback depends on the inputs' impedance and on history
  (comparator_float, first cut). The first cut had 4 of 16 decisions wrong
  at tt, with the flip near -0.9 LSB after a large input. The cause was that
  with a 1 kOhm stand-in for the drivers X jumped 59 mV at the strobe while
  xr (units to vssa) jumped 14 mV. The fix in the bench is the drivers'
  measured resistance and junctions. What remains in the design is the
  0.17 to 0.31 LSB memory of section 9.
- In the transitions search, a d_cosim port wider than 32 bits, a 38-bit
  output vector, scrambled the register's codes. The cause is that ngspice's
  Verilator shim masks each bit with an int 1 << i. The fix is two output
  ports of at most 32 bits, and the Makefile checks their order in vlnggen's
  outputs.h.
- The comparator kept 0.17 to 0.31 LSB of memory of a saturating decision
  (section 9). The cause is the latch's kick meeting X and xr through
  unequal impedances, with a kick that depends on the latch's state before
  the strobe and strobes at h2 and h4 on freshly sampled plates (split by
  runs, section 13.1). The fix is a latch that strobes only from h6 to h0,
  a reset of its tail and a preamplifier whose outputs are shorted from
  each decision until the plates settle (section 13.2).
- With the equaliser's timing capacitor xca at L = 0.7 the equaliser opened
  about 8 ns after CLK fell at ss_cold, while the plates still moved, and
  the comparator bench's recovery read 0.23 LSB there. The cause is a
  release before the plates had settled. The fix is L = 1.4, which opens it
  about 15 ns after CLK falls (section 13.2).
- With loads of 230 squares the lower-power preamplifier's gain fell under
  6 at ss_cold. The cause is V_R of 0.28 V there, where the pair's gm/Id no
  longer makes up for the lower R_L x I. The fix is 250 squares (gain 6.21,
  run: preamp_blk, ss_cold).
- The modes bench's first parked-current window read -49 nA at tt. The cause
  is the input source's step inside the window, whose current into the
  sampler's junctions the window took for supply current. The fix sets each
  input 50 ns before its frame's h2, outside the park.
- The DNL bench read every DNL low by 0.009 to 0.021 LSB. The cause is its
  LSB, taken from a direct 0-to-255 step that moves X a volt, where the
  preamplifier's input capacitance is smaller. The fix takes the LSB from
  the mean of the unit steps (section 13.7).
- comparator_core with steps up to 0.5 ns read 3 wrong decisions and 0.56
  LSB of memory at tt. The cause is the solver's tolerance against a 1.2 mV
  input. The fix keeps its 0.05 ns steps (section 13.8).
- In a loaded sign-off run the sine bench was still running at its 30
  minute time-out, and in an unloaded one at 20 minutes. The cause is a
  slower host than the one where sine took 488 s, and 66 conversions on a
  larger circuit. The fix gives sine 60 minutes and comparator_core 40.
- With the comparator's wiring in blocks/comparator.sp, convert, modes and
  the other converter decks stopped with "device already exists: vdda". The
  cause is that signoff resolves a deck's `.include blocks/comparator.sp`
  beside the deck first, and benches/blocks/comparator.sp was then the
  comparator bench's own deck, whose sources the converter decks read in.
  The model bench failed likewise, since it runs block benches from its own
  folder and their `../../blocks/` includes no longer resolved there. The
  fix renames the bench's deck benches/blocks/comparator_steps.sp (the bench
  keeps its name, comparator), and the model bench makes every include of a
  deck absolute as signoff resolves it, beside the deck first and then at
  the root, failing on a file found in neither (tested).
- The ngspice control language has more such traits. vector(n) holds 0 ...
  n-1, not zeros. Vectors made after an analysis are lost at destroy all.
  signoff sim refuses two runs of one bench at once in one folder, so use
  --out.

## 8. Corners at their crossings

The benches that judge the blocks (sampler_blk, drivers_blk, order,
topsw_blk, preamp_blk, preamp_noise, latch_blk, comparator) and the
converter's convert were each run once at the three locked corners and at
six crossings of them, on the blocks of section 13 with the equaliser on
CLK (section 13.9): the drawn core from its extraction and the other blocks
as schematics. This replaces the table of commit 0866b51, whose runs were
all schematic and whose preamplifier drew 48 uA. The table below gives the
six crossings of benches/crossings.toml, which sets the params vref = 1.2
and vcm = 0.6.

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.9 V | -40 C | high |
| ff_hot_lv | ff | 1.7 V | 85 C | low |
| ss_passives_low | ss | 1.7 V | -40 C | low |
| ff_passives_high | ff | 1.9 V | 85 C | high |
| tt_cold | tt | 1.8 V | -40 C | typical |
| tt_hot | tt | 1.8 V | 85 C | typical |

benches/crossings.toml lies outside signoff/, so CI does not run it. It
includes signoff/quarc.toml and, through it, the locked limits. Included
files add up, so it takes the benches, cells, [spice] options and the three
locked corners from there and adds only the six corners. Its name is
crossings-$crossing, set per run with -D, so each run has its own folder.
`make crossings` (the six) and `make corners` (tt, ss_cold, ff_hot) run one
`signoff sim` a bench and corner (tools/crossings_run), CROSS_JOBS at once,
and tools/crossings_table.py (with tests) prints the table from the logs.
A run fails when signoff sim crashed, printed no figure or printed one that
is not a number. signoff sim judges every row of the configuration at the
corner it runs, whatever the row's own corners, so at ff_passives_high it
reported converter_power (a row at tt alone) as missed at 50.9 uW and
exited 1. The table reads the rows' corners from the configuration and
lists such a row under the table instead of failing the run. Two false
failures of the earlier attempt on this circuit are mended that way and by
topsw_blk including blocks/topsw.sp itself, since the extracted core no
longer defines it.

The runs: `make crossings CROSS_JOBS=6`, then `make corners CROSS_JOBS=6`,
both exit 0, on commit 1efef3e; the table is tools/crossings_table.py over
both runs' logs. The budgets come from the QUARC architecture, sections 4, 5
and 9, and from the own rows. A bold figure misses its budget, and "-"
marks a figure given for information. pa_ua and power_uw have their
budgets at tt only. The decks' intermediate .meas values are left out.

| bench | figure | budget | tt | ss_cold | ff_hot | ss_cold_hv | ff_hot_lv | ss_passives_low | ff_passives_high | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sampler_blk | samp_err_lsb | <= 0.1 | 0.0007192 | 0.00568 | 0.0004492 | 0.002213 | 0.0004942 | 0.001154 | 0.001326 | 0.0006292 | 0.0007642 |
| sampler_blk | samp_plate_err_lsb | - | 0.0004267 | 0.003819 | 0.0004267 | 0.00128 | 0.0004267 | 0.000832 | 0.0008533 | 0.0004267 | 0.0004267 |
| sampler_blk | samp_topx_err_lsb | - | 0.0002773 | 0.002005 | 2.133e-05 | 0.000896 | 6.4e-05 | 0.0003627 | 0.000448 | 0.000192 | 0.00032 |
| sampler_blk | samp_tau_ns | <= 6 | 2.409 | **6.051** | 2.3 | 2.896 | 2.3 | 5.033 | 2.522 | 2.641 | 2.409 |
| sampler_blk | samp_tau_at_v | - | 0.875 | 0.975 | 0.8 | 1.1 | 0.825 | 0.975 | 0.725 | 1.05 | 0.775 |
| sampler_blk | samp_tau_charge_ns | - | 7.275 | 16.67 | 5.27 | 8.353 | 6.336 | 13.24 | 6.635 | 6.947 | 7.618 |
| sampler_blk | samp_ron_max_kohm | - | 0.05902 | 1.655 | 0.02107 | 0.2235 | 0.03337 | 1.655 | 0.02107 | 0.239 | 0.03514 |
| sampler_blk | samp_uw | - | 3.7 | 3.111 | 5.758 | 4.001 | 4.24 | 3.11 | 5.757 | 3.614 | 3.923 |
| drivers_blk | drv_err_lsb | <= 0.05 | **3.284** | 0.01003 | **0.764** | **1.652** | **2.765** | 0.003627 | **1.607** | **0.07924** | **2.983** |
| drivers_blk | drv_settle_ns | <= 20 | **89.31** | 13.2 | **51.28** | **87.83** | **57.88** | 11.9 | **71.88** | **23.61** | **48.4** |
| drivers_blk | drv_uw | - | 2.709 | 2.201 | 4.841 | 2.907 | 3.568 | 2.197 | 4.842 | 2.573 | 3.043 |
| drivers_blk | drv_vref_uw | - | 5.053 | 5.472 | 4.513 | 5.581 | 4.475 | 4.617 | 5.43 | 5.04 | 5.048 |
| order | margin_drv_off_to_samp_on_ns | - | 1.708 | 2.07 | 1.479 | 1.533 | 1.812 | 2.07 | 1.479 | 1.591 | 1.81 |
| order | margin_top_off_to_samp_off_ns | - | 1.254 | 1.56 | 1.051 | 1.198 | 1.32 | 1.562 | 1.071 | 1.183 | 1.289 |
| order | margin_samp_off_to_drv_on_ns | - | 17.76 | 17.5 | 17.97 | 17.82 | 17.72 | 17.49 | 17.97 | 17.82 | 17.76 |
| order | order_violations | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| topsw_blk | ron_y_kohm | - | 13.1 | 50.07 | 6.309 | 16.43 | 10.35 | 50.07 | 6.309 | 15.03 | 11.71 |
| topsw_blk | ron_x_kohm | - | 1.848 | 5.419 | 0.8208 | 1.623 | 1.805 | 5.419 | 0.8208 | 2.165 | 1.598 |
| topsw_blk | ioff_pa | - | 3.51 | 2.844 | 53.36 | 6.211 | 51.64 | 2.844 | 53.36 | 2.994 | 19.78 |
| topsw_blk | leak_lsb | <= 0.03 | 0.0004834 | 0.0003204 | 0.007347 | 0.0005865 | 0.007111 | 0.0003204 | 0.007347 | 0.0004122 | 0.002724 |
| preamp_blk | pa_gain | >= 6 | 9.876 | 6.21 | 10.67 | 11.72 | 8.804 | **5.275** | 11.08 | 10.02 | 9.951 |
| preamp_blk | pa_out_v | - | 0.6224 | 0.2993 | 0.8036 | 0.5884 | 0.635 | 0.2529 | 0.8231 | 0.4965 | 0.7255 |
| preamp_blk | pa_ua | <= 15 (tt) | 13.09 | 6.298 | 19.39 | 11.31 | 15.17 | 7.257 | 15.59 | 10.77 | 14.87 |
| preamp_blk | pa_offset_mv | - | -3.035e-13 | 4.291e-13 | -1.265e-11 | -1.402e-12 | -3.46e-11 | -6.63e-13 | -1.716e-11 | -2.882e-13 | -1.392e-11 |
| preamp_noise | pa_noise_uv | <= 400 | 131 | 141.3 | 144.4 | 100.9 | 160.9 | 166.2 | 132 | 115 | 143.1 |
| preamp_noise | pa_noise_rl_pct | - | 12.2 | 21.14 | 10.37 | 10.51 | 13.07 | 23.68 | 10.4 | 12.37 | 11.61 |
| latch_blk | latch_read_ok | 15 | 15 | 15 | 15 | 15 | 15 | 15 | 15 | 15 | 15 |
| latch_blk | latch_glitches | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| latch_blk | latch_delay_ns | <= 10 | 1.569 | 6.037 | 1.01 | 2.01 | 1.302 | 6.037 | 1.01 | 2.228 | 1.321 |
| latch_blk | latch_uw | - | 5.527 | 4.477 | 7.759 | 5.76 | 5.719 | 4.477 | 7.759 | 5.159 | 5.968 |
| comparator | comp_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator | comp_recovery_lsb | <= 0.05 | **0.07623** | **0.122** | 0.04397 | **0.1339** | 0.03628 | 0.02614 | **0.214** | **0.07167** | **0.08584** |
| comparator | comp_gain | - | 9.456 | 5.625 | 10.53 | 10.72 | 8.653 | 5.189 | 10.46 | 9.636 | 9.515 |
| comparator | comp_x_lsb | - | 0.006613 | 0.01888 | 0.002837 | 0.01766 | 0.002219 | 0.002005 | 0.01862 | 0.006187 | 0.006699 |
| convert | code_error_max_lsb | <= 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| convert | power_uw | <= 44 (tt) | 38.8 | 25.11 | 57.48 | 37.89 | 42.09 | 26.52 | 50.94 | 34.23 | 42.79 |
| convert | energy_pj | - | 19.4 | 12.55 | 28.74 | 18.95 | 21.05 | 13.26 | 25.47 | 17.11 | 21.4 |
| convert | y_min_v | >= -0.04 | 0.01722 | 0.2162 | -0.01473 | 0.01851 | 0.01839 | 0.167 | 0.01364 | 0.01279 | 0.02113 |
| convert | y_max_v | <= 1.17 | 1.092 | 1.12 | 1.113 | 1.08 | 1.102 | 1.108 | 1.095 | 1.099 | 1.085 |

The next table gives the wall-clock seconds of each run, one ngspice thread
a run and up to six at once, the signoff start included.

| bench | wall-clock s | tt | ss_cold | ff_hot | ss_cold_hv | ff_hot_lv | ss_passives_low | ff_passives_high | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| sampler_blk | | 106 | 91 | 91 | 133 | 116 | 106 | 103 | 189 | 117 |
| drivers_blk | | 21 | 22 | 22 | 25 | 26 | 24 | 25 | 26 | 23 |
| order | | 54 | 55 | 54 | 61 | 63 | 59 | 64 | 61 | 70 |
| topsw_blk | | 1 | 0 | 1 | 1 | 0 | 1 | 1 | 1 | 1 |
| preamp_blk | | 2 | 2 | 2 | 2 | 2 | 2 | 1 | 1 | 2 |
| preamp_noise | | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 0 | 1 |
| latch_blk | | 7 | 7 | 7 | 7 | 10 | 8 | 9 | 8 | 8 |
| comparator | | 11 | 11 | 12 | 13 | 14 | 13 | 13 | 13 | 14 |
| convert | | 142 | 141 | 143 | 168 | 154 | 156 | 170 | 170 | 154 |


### What the crossings show

- In convert, every one of the sixteen inputs lands on its predicted code
  at all nine corners. The power runs from 25.1 uW (ss_cold) to 57.5 uW
  (ff_hot), 38.8 uW at tt against the own row's 44 uW there. Y stays within
  -0.015 ... 1.120 V (design review R1: -0.04 ... 1.17 V).
- The preamplifier's gain is 5.28 at ss_passives_low, under section 9's
  budget of 6. There V_R is 0.25 V (res low at ss_cold's 1.7 V and -40 C),
  the lowest output level of the nine corners. The comparator makes no
  wrong decision there (comp_errors 0, in-circuit gain 5.19), and convert
  is right. It stands in signoff/pending (preamp-gain-ss_passives_low).
- The comparator bench's recovery figure misses 0.05 LSB at six corners,
  worst 0.214 LSB at ff_passives_high and 0.134 at ss_cold_hv. Its cause is
  the one split in section 13.2: the bench's X settles through 4.3 kOhm
  onto kit MIMs, slowest with cap high, and the preamplifier keeps the part
  that comes after eq opens (comp_x_lsb 0.018 to 0.019 LSB at those three
  corners). The pending item comparator-recovery carries it.
- The drivers bench's settling figure on X misses at seven corners, worst
  3.28 LSB at 20 ns at tt and 89 ns to settle. The lower-power
  preamplifier's saturated input device sets it, as the runs of 0866b51
  found for the first preamplifier: after a step that leaves X over 100 LSB
  from the threshold, the device on that side leaves saturation and its
  tail node's slow recovery reaches floating X through the gate (X - xr
  settled within 7.8 ns there for steps that end near VCM). Its reason is
  restated in signoff/pending
  (drivers-settling-x), and no decision is wrong in comparator or convert
  at any corner.
- The sampler's tau_VIN is 6.05 ns at ss_cold against the design budget of
  6 ns (section 6), from the drawn core's bottom-plate parasitics. The
  tracking error it protects reads 0.0057 LSB there (row tracking_error,
  0.1 LSB). It stands in signoff/pending (sampler-tau-ss_cold).
- The preamplifier draws 6.3 to 19.4 uA over the nine corners (13.1 uA at
  tt, within its 15 uA), and its noise is 101 to 166 uV rms (.noise, an
  estimate), within 0.4 mV everywhere. The latch decides in 6.04 ns at
  ss_cold and ss_passives_low (10 ns budget) with 15 right reads and no
  glitch at every corner, at the levels 0.30, 0.62 and 0.80 V that its
  bench runs. The crossings move the preamplifier's output level to 0.253 V
  (ss_passives_low) and 0.823 V (ff_passives_high), outside those; there the
  comparator bench, with the real preamplifier and latch, decides right.
  The top-plate leakage is 0.0073 LSB at worst
  (0.03 at ff_hot). The order margins are 1.05 ns or more, with no
  violation.
- The topsw_blk and latch_blk figures and the sampler's on-resistance are
  equal at ss_cold and ss_passives_low, and at ff_hot and
  ff_passives_high, as expected of measurements that hold no kit resistor
  or capacitor.

The benches dnl, carries, offset, gain, sine, modes, parked_blk,
comparator_float, comparator_core and the model were not run at the
crossings, nor were mismatch samples.

## 9. The comparator in its real configuration (design review R13)

### Both inputs floating (comparator_float)

The bench benches/blocks/comparator_float.sp holds the preamplifier and
latch with X on 17 kit MIM units. A source moves their bottom plates through
the drivers' own output resistance at the corner (293 / 548 / 209 Ohm at tt
/ ss_cold / ff_hot) onto 0.2 pF of driver and sampler junctions and 17.5 fF
of wiring. Those values come from scratch AC runs of the drivers and sampler
blocks, a stand-in for those blocks that is listed in signoff/pending. xr
sits on 17 units to vssa, scaled so that C_xr = (1 - dcx) C_X. Both are
behind topsw w = 3 on one RST_TOP that falls at a CLK rising edge (as at h4)
through the kit's buf_2. The bench makes 16 decisions at +-0.25 and
+-0.5 LSB, each after a +-64 LSB one of the same sign and of the other. It
finds the flip point by a 7-step bisection over +-1 LSB (0.016 LSB bracket)
at the first decision after the plates open ("first"), after +64 ("pos") and
after -64 ("neg"). The table below gives, for each corner and each value of
dcx = (C_X - C_xr)/C_X, the errors of 16 and the flips in LSB at the
converter's input (run:
`signoff sim signoff/quarc.toml comparator_float --corner C --at full=1`,
schematic, 166 to 181 s a corner).

| corner | | dcx -10 % | -5 % | 0 | +5 % | +10 % |
|---|---|---|---|---|---|---|
| tt | errors | 0 | 0 | 0 | 0 | **2** |
| tt | flip first / pos / neg | +0.32 / -0.02 / -0.02 | +0.26 / -0.07 / -0.07 | +0.18 / -0.13 / -0.13 | +0.10 / -0.20 / -0.20 | +0.01 / -0.27 / -0.26 |
| ss_cold | errors | 0 | 0 | 0 | 0 | 0 |
| ss_cold | flip | +0.13 / -0.04 / -0.05 | +0.10 / -0.05 / -0.09 | +0.09 / -0.09 / -0.10 | +0.05 / -0.10 / -0.12 | +0.02 / -0.13 / -0.13 |
| ff_hot | errors | 0 | 0 | 0 | **2** | **3** |
| ff_hot | flip | +0.34 / +0.04 / +0.13 | +0.21 / -0.07 / +0.02 | +0.07 / -0.20 / -0.12 | -0.09 / -0.35 / -0.26 | -0.27 / -0.51 / -0.43 |

The flip point moves about -0.016 LSB a percent of dcx at tt, -0.005 at
ss_cold and -0.03 at ff_hot. The drawn core puts C_X 0.29 % above C_xr
(section 6), which on this slope is 0.01 LSB, and there is no wrong decision
at any corner (own row comparator_float_decisions, the matched point, every
corner). The sweep also shows a memory. At the matched point the first
decision after the plates open flips 0.17 to 0.31 LSB higher than one that
follows a saturating decision. The strobe's kick reaches both inputs through
the pair's gate-drain capacitance. X sits behind driven bottom plates and
xr's units go straight to vssa, so equal capacitance is not equal impedance
at the kick's timescale. The kick grows when the latch's tail starts from
0.46 V (after a saturating decision) rather than 0.86 V. The candidate
cures, none of them tried, are xr's mirror plates behind a replica of the
drivers' impedance, a fixed tail voltage before each strobe, or a shield
against the kick.

### The converter's own transitions against the DNL bench

`make transitions` runs benches/transitions.sp, which finds transitions near
codes 16, 128 and 240 and their neighbours with the converter's own register
and a search built into one d_cosim library. The search takes 11 bisections
of 8 conversions, in steps of 1/64 LSB over the ideal transition +-2 LSB.
The converter's DNL is DNL_k = (T_k - T_(k-1))/LSB_c - 1 with LSB_c =
(T_255 - T_1)/254. The DNL bench's is DNL_k = (X(k) - X(k-1))/LSB_d - 1 with
LSB_d = (X(255) - X(0))/255 (clock held low). The check's limit is agreement
within 0.1 LSB.

The table below gives the runs in endpoint LSB, where "diff" is the
converter less the DNL bench.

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
drawn core joined quarc.toml). The extracted columns are `make transitions`
on this tree (build/transitions, about 14 minutes). At ss_cold the two agree
within 0.066 LSB. At ff_hot transition 128 lands 0.158 LSB late against its
neighbours, outside the check's 0.1 LSB, and this is listed in
signoff/pending (then transitions-ff_hot; section 13.9 gives the runs
after the mend of section 13). The converter's own DNL there, +0.17 LSB, is
no row of the specification (cdac_dnl judges the array,
0.013 LSB there), but the converter's transfer has it.

Attempt 1, not kept, held the latch's tail node at vssa while clk is low (an
NMOS like the other resets), so that every strobe starts from one state. In
comparator_float the memory went. The tt flips first / pos / neg read +0.055
/ +0.039 / +0.023 LSB, ss_cold +0.023 alike and ff_hot -0.23 / -0.24 /
-0.23, and tt had no wrong decision over the whole +-10 % sweep (2 at +10 %
before). At ff_hot 2 and 4 decisions were wrong at +5 and +10 % (against a
constant -0.23 LSB offset). But the transitions at ff_hot did not follow.
The converter's DNL read +0.170 at 16 and +0.139 LSB at 128 against the DNL
bench's 0.02 (`signoff sim signoff/quarc.toml transitions dnl --corner
ff_hot`, extracted core). The comparator row's bench (comparator, design
review R4) made 1 wrong decision of 16 at ss_cold, at -0.25 LSB right after
+64 LSB on the other side, with the latch starting from an empty tail
against the preamplifier's remaining recovery. So the comparator's memory is
not the whole cause of the transitions' miss, and the change fails a row, so
it was reverted. Two steps are not yet tried. One is the converter's
transitions with the comparator alone replaced (to split the comparator's
share from the sampling's and the reference's), and the other is xr's mirror
behind a replica of the drivers' impedance. Section 13 gives the memory's
cause, split by runs, its mend, and the transitions after it.


## 10. The behavioural model and its agreement (design review R7, R11, R12)

### What it carries

model/quarc.py solves the charge equations of the architecture, section 2,
over a capacitance matrix, one conversion at a time. At the sampling instant
x, y and xr sit at VCM and the nine sampled bottom plates at VIN. Each trial
then solves the three floating nodes' charge balance with the drivers'
levels on the plates, Y's junction charge (a table of Y's capacitance
against its voltage, a few Newton steps), the leakage integrated from the
sampling instant to each decision (h6 ... h20), kT/C of each floating node's
sampled charge, and the comparator's offset and noise at x - xr. Its
parameters come from block runs at the corner in the model bench
(benches/model/run.py), a command bench in which every deck gets the
corner's header and cells. The runs are as follows.

- cmatrix is a set of AC runs (1 MHz) of the extracted core with Y brought
  out as a port, the preamplifier and latch on X and xr, every node held by
  a source and every switch open. There is one run a driven node, and the
  currents in all sources give every pair's capacitance. Then Y is run alone
  at -0.04 and 1.17 V (the Y switch's junctions at the ends of Y's range).
  Each run prints the unit values itself.
- leak takes operating points with X, xr and Y at the ends of their ranges
  and at VCM. At tt and ss_cold the currents (2 to 3 pA at 0.57 V across,
  0.5 to 0.6 pA at VCM) are at the level of ngspice's gmin across the
  junctions, so they are an upper bound. At ff_hot 25 pA flow into X at
  0.03 V and 14 pA into Y at -0.04 V.
- preamp and preamp_noise are the block benches as they stand. They give the
  comparator's offset (X - VCM where the outputs cross) and its
  input-referred noise. The noise is a .noise estimate, since ngspice has no
  periodic noise analysis, and the latch's own noise and offset, divided by
  the gain, are not in it.
- levels (benches/model/levels.sp, generated) gives the macro's X levels at
  the fifteen carries and at the sixteen transitions 16k+7 to 16k+8, and the
  value of every MIM unit as that run drew it. At those transitions
  bp3 rises alone over bp2..bp0 falling, so that X's couplings to the LSB
  side's plates show with the opposite sign. On a mismatch sample the model
  takes the levels run's own unit values in place of the AC run's, so that
  both sides carry the same draws.

The model leaves three effects out, each for a reason. The resets' charge
injection is an offset, which xr's replica turns into common mode, and the
offset bench judges the converter's. X's junctions move no decision, because
X's charge on them is zero at VCM, where the decisions are made. The
drivers' and preamplifier's unfinished settling is judged by the
transistors' benches.

The known answers (tests/test_model.py, 33 tests) are in endpoint LSB with
no mismatch and no noise.
- pY = delta = 0 gives no DNL and the ideal quantiser's SNDR on the same
  record (49.74 dB both).
- pY = C0 gives +0.457 at every carry.
- delta = 0.01 C0 gives -0.0705.
- X to bp3 0.01 C0 gives -0.1605 (and +0.16 at 16k+8).
- X to bp4 0.01 C0 gives +0.159 and -0.1605 alternating.
- A chi of 13 units gives -0.4848.
- pX alone gives none.
- An offset v moves the transitions by -v (16.875 + pX)/16.
- Each source of the carry split alone lands in its own class.

A missing key, garbled JSON, a NaN or a pair missing from the matrix each
fail.

### Figures at the corners (model bench, extracted core)

The table below gives the model bench's figures at the three locked corners
from `make model MODEL_CORNER=C`, which runs signoff sim signoff/quarc.toml
model --corner C in about 70 s at tt, of which the levels transient is 66 s.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db (4096 points, 409 periods) | 49.63 | 49.67 | 49.57 |
| model's worst carry DNL (transitions), LSB | +0.037 | +0.033 | +0.042 |
| transistors' worst carry DNL (X levels), LSB | +0.031 | +0.025 | +0.025 |
| carry_agreement_lsb (worst of 31 transitions) | 0.007 | 0.009 | 0.019 |
| model's dnl_max / inl_max, LSB | 0.037 / 0.032 | 0.033 / 0.028 | 0.042 / 0.037 |
| comparator noise (preamp_noise in make model, table written at 4d9b777, on the preamplifier before section 13.3; estimate), uV rms | 125 | 112 | 141 |
| pY / delta / pX beyond the kit's unit (C0) | 0.99 / 0.107 / 2.93 | 0.85 / 0.092 / 2.50 | 1.17 / 0.126 / 3.46 |

The summaries count capacitance beyond the kit model's unit (34.4 fF at tt),
so they hold each unit's own fringe (about 0.05 C0 a unit), which scales its
group alike. The split below takes one unit of the LSB side, fringe
included, as its reference instead.

The next table splits the worst carry (code 64 at all three corners) into
its sources with `carry_split`, which makes each class ideal alone. The
classes add up to the total within 0.0003 LSB.

| class | tt | ss_cold | ff_hot |
|---|---|---|---|
| p_y: Y to fixed nodes and xr beyond chi's units | +0.114 | +0.099 | +0.132 |
| delta: X to Y beyond the bridge | +0.003 | +0.003 | +0.004 |
| x_to_lsb: X to bp3..bp0, bpt (R11) | -0.001 | -0.001 | -0.002 |
| y_groups: the LSB side's groups against bp3's unit | -0.000 | -0.000 | -0.001 |
| x_groups: X's groups against the LSB side's unit | -0.078 | -0.068 | -0.091 |
| total | +0.037 | +0.032 | +0.042 |

So the systematic carry error at tt is +0.04 LSB against its budget of 0.2
(architecture, section 5, and design review R7), and pY alone is 0.114 LSB
(0.23 C0 of the LSB side's unit) against its 0.2. X's units come out 0.5 %
smaller than the LSB side's, because part of each X unit's fringe lands on
the vssa met2 sheet under X's half (pX, no linearity cost) where the LSB
side's lands on its own plates. That shortens every MSB step and takes
0.078 LSB off the carries, with the sign opposite to pY's. It is a property
of the drawing, not a trim. The drawing could equalise the two sides'
fringe, and the carries would then read pY's +0.11.

The transistors' DNL takes its endpoint LSB from a direct 0 -> 255 step,
which drives X to about 1.57 V, beyond the 0.03 ... 1.17 V it spans in a
conversion. That step is larger than the sum of the unit steps by 0.33 %
(tt), 0.76 % (ss_cold) and 1.22 % (ff_hot), as read from the dnl bench's
tables of the CI run of 737e75d. This puts a common -0.003 / -0.008 /
-0.012 LSB on every DNL figure of the transistors' benches. The likely cause
is X's voltage-dependent capacitance (the X reset's junctions and the
preamplifier's input), though no run has tested it. The model's levels are
linear, so this is most of the agreement's residual at ff_hot (0.019 LSB).
The cdac_dnl figures stay far inside their limit either way. The datasheet's
INL plot draws INL against the line through the running sum's own ends and
states the closure.

### Cases with large answers (make model-agreement, tools/model_cases)

The table below gives, for each case, the model's worst carry, the
transistors' and their agreement. Each case is the model bench at tt, with
its agreement row held to 0.1 LSB.

| case | model's worst carry | transistors' | agreement (worst of 31) |
|---|---|---|---|
| chi drawn with 13 units (tests/faults/chi13.patch on a copy) | -0.457 | -0.443 ... -0.457 (carries) | 0.0075 |
| 0.344 fF (0.01 C0) from X to bp3 (tests/cases/probe_x_bp3.patch on a copy) | -0.130 (carries), +0.150 at 16k+8 | -0.132, +0.151 | 0.0072 |

The two answers are those of the known-answer tests moved by the extracted
core's own +0.03. For chi of 13 units that is -0.485 + 0.03, and for the
probe it is -0.16 + 0.03 at the carries and +0.16 - 0.001 at 16k+8.

The 30 mismatch samples (benches/model/agreement.toml, row
model_agreement_samples) took 1542 s, two runs at once. Over the samples the
transistors' worst carry spans -0.140 ... +0.164 LSB, and the model's, with
each sample's unit values read from the transistors' own run, spans
-0.139 ... +0.166. The agreement of each sample lies between 0.0047 and
0.0085 LSB, all 30 within 0.1. The model's own mismatch draws (its 30 seeds,
the kit's sigma on every unit, at tt on the nominal extracted matrix) give a
worst carry of mean +0.080, mean - 3 sigma -0.133 and mean + 3 sigma
+0.293 LSB. The carries row on the transistors reads -0.142 ... +0.239 (the
CI runs of 737e75d and 304dbca). Both are inside 0.5, and the model's spread
is a little wider.

### The fault that moves the model

The planted fault chi13_model is the drawn slip "chi of 13 units" (the same
patch as chi13). It is judged on the model's own row model_carry_dnl, which
holds the model's worst carry within 0.3 LSB at every corner, as the
transistors' is held. The model sees the fault only through the AC run of
the extracted core, and reads -0.457 LSB at tt.

## 11. The register through the stock flow (flow/)

flow/run takes rtl/sar.sv through the kit's stock OpenROAD flow for sky130hd
at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a
5 % derate. flow/sar.sdc gives each input and output delay its reason. CMP
comes from the latch's delay at ss_cold and ff_hot. B is within 5 ns of its
edge, which leaves the drivers their 20 ns of the 25 ns half cycle. DRV_EN,
SAMP, RST_TOP and RST_Y are within 3 ns, the skew the order bench was run
with. START, rst_n, DOUT and EOC get the host's 10 ns. Each corner is then
timed again in its own OpenROAD session and must agree with the flow's
figure. The run (`signoff sim signoff/quarc.toml flow --corner tt`, 76 s)
gives a setup slack of 0.707 ns at the slow corner, on the falling-edge
flip-flop of RST_TOP through its XNOR and the flow's port buffer, 2.29 ns
after CLK falls against 3 ns. The hold slack is 0.272 ns at the fast corner,
on DOUT's enable loop. There are 0 routed DRC errors and 0 antenna nets.

One design failure was met here. With the stock 1 um margin between core and
die, detailed routing took 31 iterations and 162 s, with met3 spacing errors
between the pins at the die's edge and the core's VSS rail. The cause was
pins too close to the core's power rails. The fix is CORE_MARGIN = 4 um,
with which routing clears in 3 iterations.

## 12. The reasons behind the blocks, benches and tools

The sources keep a size's reason beside its device and cite this section
where a reason needs more than a line. Each subsection below belongs to one
file and gives what that file's lines rest on: design reasons, figures with
the runs that gave them, hazards and the history of a choice. Sections 1 to
11 are cited where they already hold a reason.

### 12.1 blocks/cdac_core.sp

The core holds the split array, the three top-plate resets and X's mirror on
xr. Y opens at h3 on its own reset so that Y's decay current stays out of
the sampled charge. Section 2 gives the cause, the figures and the charge
equations, and section 7 gives the history. The replica of the X reset on xr
turns X's reset charge into common mode at the comparator. Section 4 gives
its figures.

The X reset is 3 um wide for tracking. With the X reset at 5.4 kOhm at
ss_cold, tau_X = (1 kOhm + 5.4 kOhm) x 19 C0 at cap high = 4.7 ns, inside
the 6 ns of design review R2. Section 1 sets out the same path with the
preamplifier's gate counted apart from the units (4.8 ns). The wider switch
adds to pX, which costs no linearity, only attenuation of the comparator
offset.

X's mirror makes xr float on the same capacitance as X. The latch's kickback
and the replica's charge stay common mode at the comparator only while C_xr
equals C_X (design review R13). xr therefore floats on 17 units, each with
its top plate on xr and its bottom plate on vssa. These 17 stand for X's 15
units and the bridge pair, drawn as X's are, so that C_xr follows C_X
through the corners and through extraction. Each unit is its own instance
and so takes its own mismatch draw, as X's units do.

Small-signal, X sees 15 C0 plus 2 C0 in series with Y's 32 C0, which is
16.88 C0. The mirror is 17 C0. The two are 0.7 % apart, inside the +-10 %
over which comparator_float sweeps C_X - C_xr (section 9). The extracted
core puts C_X 0.29 % above C_xr (section 6).

When the replica was first added, xr sat on a 0.59 pF MIM inside the
preamplifier and on the preamplifier's gate, and section 4 describes it that
way. Design review R13 moved that capacitance into this file as X's mirror
(commit 0866b51), so that the drawing and its extraction treat X and xr
alike.

### 12.2 blocks/drivers.sp

Each binary group has one tri-state inverter. Its PMOS pulls the bottom
plate to vref and its NMOS pulls it to vssa. One shared enable turns every
output device off while drv_en is low. The terminating unit's pull-down
takes its gate from the same enable, so bpt sits at vssa whenever the
drivers are enabled.

The enable is en = drv_en AND drv_en delayed by four inverters. When drv_en
falls, enb rises after one stage and en falls after two. Every output device
is then off by the third stage. The sampler's gates open only after the
sampler's own four-stage long-channel delay (section 12.5), so the drivers
have let go of the plates before the sampler takes them. When drv_en rises,
en rises only after the four-stage delay. If the register raises drv_en
while samp is still high, the sampler's gates have closed before any driver
turns on.

Inside each group the predrive makes a break-before-make. The PMOS gate is
NAND3(bK, en, ngi) and the NMOS gate is NOR3(bK, enb, pgi). ngi is high only
while the NMOS gate is low, and pgi is high only while the PMOS is on. Each
output device therefore turns on two stages after the other has turned off.

Each unit gets 2 um of PMOS and 1 um of NMOS, so the 8-unit groups of X and
Y alike get 8 times that. Widths in proportion to the units give every group
the same time constant. The PMOS gate swings from 0 to vdda, so with its
source at vref the PMOS conducts at Vsg = 1.2 V. At ss, 1.7 V and -40 C the
PMOS is then about 16 kOhm um. A group's tau is about 8 kOhm x 56 fF = 0.45
ns, where the 56 fF is the unit, its wiring and the sampler's junctions.
Settling to 0.05 LSB of a 1.2 V step takes 8.6 tau, about 4 ns of the 20 ns
budget. With the buffer and predrive delays, every bottom plate came within
0.05 LSB in 7.4 ns at worst over the locked corners and their crossings, and
in 7.0 ns at ss_cold (section 8). The NMOS has Vgs = vdda and is stronger at
half the width.

The predrive has one size for all groups. Its load is the 8-unit group's
output gates, about 25 fF of PMOS gate and 12 fF of NMOS gate.

### 12.3 blocks/latch.sp

The latch is a PMOS-input StrongARM. The preamplifier's outputs sit a few
hundred mV above vssa, where an NMOS pair would be off. A PMOS tail switched
by the buffered clock feeds the input pair. A cross-coupled PMOS pair and a
cross-coupled NMOS pair regenerate. While clk is low, NMOS resets pull both
outputs, both input-pair drains and the tail to vssa. No charge from one
decision then remains at the next, and every strobe starts from one tail
voltage, so it kicks the preamplifier alike whatever came before (section
13.2). Section 9 records the tail reset's first trial, alone, and why it was
reverted then.

The clock buffer's first stage is a NAND of CLK and a gate ge = en and
drv_en and not rst_y. The latch therefore strobes only from h6 to h0, and
not at h2 and h4, where no decision is read and where RST_TOP opens on the
sampled plates. Parked, ge is low and no stage after the first switches
while CLK runs. Each of the gate's inputs is steady at every CLK rising edge
that it gates.

A NOR SR latch after the StrongARM holds cmp from one decision to the next.
Both outputs low is the StrongARM's reset state and the NOR latch's hold
state. A NAND latch would see 1,1 there and lose cmp at the register's read
(design review R3).

The input pair has W x L = 2.4 um2 a device for offset. The latch's offset,
with its other devices, is sigma about 6 mV (30 mismatch samples at tt).
Divided by the preamplifier's gain (at least 6.6), it is under 3 mV 3 sigma
at X. Section 4 carries it into the offset budget. The pair has minimum
length because the reverse short-channel effect gives the lowest |Vth|
there. The pair then still conducts with its gates at the preamplifier's
highest output level, 0.76 V at ff_hot. The same area at L = 0.3 left the
latch stuck at 1 at ss_cold (section 7), and section 8 gives the
preamplifier's output levels at every corner against those that latch_blk
runs. The pair's body is tied to the tail, so it has no body
effect.

The SR latch has narrow NMOS and wide PMOS, which gives its gates a high
switching threshold. Early in evaluation both StrongARM outputs rise
together. With a high threshold that common-mode rise does not pull both
latch nodes low before one output wins.

### 12.4 blocks/preamp.sp

The preamplifier is open loop. A resistor-referenced diode sets the bias,
the tail mirrors it seven times, and the loads are res_high_po resistors to
vssa. The output common mode and the gain follow from these. Section 13.3
gives the sizes of the lower-power stage and its figures at the
corners, which replace those below. What follows is the reasoning of the
first stage, which still holds for the second.

    V_R  = (7 R_L / (2 R_B)) (vdda - Vsg_bias)
    gain = (gm/Id) (V_R || V_A)

Here V_R is the output common mode and V_A is the pair's Early voltage. R_B
and R_L are of the same resistor, so their sheet corner cancels in V_R. R_L
is about 28 kOhm, which puts V_R near 0.6 V at tt and the gain at 6 or more
at ss_cold. V_R ran from 0.40 V at ss_cold to 0.76 V at ff_hot. gm/Id rises
at the slow cold corner where V_R falls, so the gain stayed 6.6 to 7.2 (run:
preamp_blk). Section 8 gives the renewed figures at every corner.

The bias branch carries about 6.4 uA at tt and 4.3 uA at ss_cold. The tail
carries about 41 uA at tt, 26 uA at ss_cold and 59 uA at ff_hot. At ss_cold
and 1.7 V the tail node sits at about 1.54 V, a tail Vsd of 0.16 V.

The tail is 7 times the diode with loads of 60 squares. Six times the diode
with 70 squares gives the same V_R and gain. Seven times gives 1/7 less R_L
x C, and the recovery after a 121 LSB step at ss_cold went from 0.043 to
0.035 LSB for about 6 uA more.

The input pair is 0.2 um long, not minimum. At L = 0.15 the Early voltage is
about 0.5 V and caps the gain near 4 (section 7). A longer L raises |Vth|
through the reverse short-channel effect, and at L of 0.25 or more the tail
leaves saturation at ss_cold. W x L = 16 um2 a device sets the offset. The
hand estimate of the pair's 3 sigma offset is 3 x sqrt(2) x 5.856 / 4 = 6.2
mV. Thirty mismatch samples at tt of the whole preamplifier gave 5.4 mV 3
sigma. Section 4 carries the preamplifier into the offset budget. The pair
works in weak inversion, with gm/Id about 16 at tt. Its body is tied to the
common source, so |Vth| has no body effect, which the headroom needs.

EN low opens the bias branch and pulls the diode's gate to vdda, so the
tail and the equaliser's timing are off (section 13.4). The equaliser xeq
shorts the outputs from about 2.5 ns after each CLK rise while EN is high
until the plates have settled. Two current-starved inverters from the bias
time it, and xca and xcb load their outputs (section 13.2). The first is a
NAND of CLK and EN, so the equaliser also runs at h2 and h4, where the latch
does not strobe, and the MSB trial's plates move with the outputs shorted
like every other trial's (section 13.9). The macro and the block benches
wire the preamplifier and the latch through one file, blocks/comparator.sp,
which gives the preamplifier the CLK pin itself and its own supply pin, so
that preamp_blk reads the preamplifier's current alone.

The reference input inp has no capacitor in this block. At each strobe the
latch's tail jumps about 1 V and kicks both preamplifier outputs up about
0.28 V. Through the pair's Cgd the kick reaches both inputs, and it stays
common mode only while both inputs float on equal capacitance. X carries the
array, about 17 C0. inp carries X's mirror, the 17 units drawn in cdac_core
beside X (section 12.1), which match X by construction with extraction
included (design review R13). Section 7 records the 0.59 pF MIM that this
block held on inp before.

### 12.5 blocks/sampler.sp

The sampler has one transmission gate a group from vin to the group's bottom
plate. The widths are in proportion to the groups' units, 8 4 2 1 on
bp7..bp4 and on bp3..bp0 and 1 on bpt, so every group has the same RC.

The interlock (design review R2) turns the gates on when

    on = NOT drv_en AND NOT drv_en_delayed AND (samp OR rst_top OR rst_top_delayed)

The drv_en delay is four long-channel inverters, and the rst_top delay is
two. The gates open only after drv_en has been low for the four-stage delay.
By then the drivers have let go, since their outputs turn off at the second
or third stage after drv_en falls (section 12.2). The gates close at once
when drv_en rises. They also close only after samp is low and rst_top has
been low for the two-stage delay. The top-plate resets open one stage after
rst_top falls, so the top plates always open first. Register skew cannot
reorder these edges. Long channels give the delays without more stages.
Section 7 gives the margins that the long-channel delays won, and section 8
gives them at every corner. Parked, with rst_top high and drv_en low, the
gates are on and the plates follow vin.

The buffers up to the switch gates have a fan-out of about 4 a stage. onb
drives 279 um of PMOS switch gates (about 0.5 pF) and on's inverter. on
drives 279 um of NMOS switch gates.

Each unit gets 9 um of NMOS and 9 um of PMOS at minimum length, 279 um each
over the 31 sampled units. At ss, 1.7 V and -40 C, a 1 um + 1 um
minimum-length gate is about 450 kOhm near vin = 0.9 V. There the NMOS, with
body effect, and the PMOS, at Vsg = 0.9 V, are both near threshold. The same
gate is 0.8 kOhm at 0 V and 16 kOhm at 1.2 V. The 9 um + 9 um units keep the
set near 1.6 kOhm there. tau_VIN = (1 kOhm + 1.6 kOhm) x 1.23 pF, the 31 C0
at cap high and their wiring, plus the switches' junctions, is 3.2 ns alone.
On the sampler_blk bench the real top-plate resets and the VCM source's 1
kOhm are also in the loop, and the plates' tau stays within R2's 6 ns. A 7
um unit gave 5.8 ns there, and 6.05 ns with a wider Y reset. Section 7 gives
the measured resistance and tau of the present size, and section 6 gives the
tau on the drawn core.

The fingered switches share their inner diffusions. The junction figures
count them whole, which overstates the junctions and so is a safe estimate.

### 12.6 blocks/topsw.sp

One cell serves as every top-plate reset, and its parameter w sets both
switch widths. The Y reset is the minimum device (0.42/0.15), as the
specification asks. Its drain junctions are part of pY, which costs carry
DNL at pY/2 LSB per unit (section 3). The X reset uses a wider switch,
because pX costs no linearity and only attenuates the comparator offset.
Section 1 sizes it for tau_X, and section 7 gives the history from w = 0.84
um.

The switch's NMOS and PMOS have equal width. At vcm = 0.6 V the NMOS sees
Vgs = vdda - 0.6 V, which is 1.2 V at 1.8 V. The PMOS has its gate at 0 and
its source at vcm, so it sees only Vsg = 0.6 V, close to its |Vth|. At tt
the PMOS adds some conduction and an opposite-sign channel charge. At
ss_cold, where |Vth| is highest, the switch is mostly its NMOS.

The two channel charges therefore do not cancel, and the charge left at
opening is mostly the NMOS's. On X the replica reset on xr takes the same
charge, which the comparator sees as common mode (section 4). On Y the
charge cancels in the charge equations (section 2).

### 12.7 benches/blocks/comparator_steps.sp

The comparator bench judges the preamplifier and the latch together on the
case of design review R4, a small input decided right after a large one has
saturated the preamplifier. Its inputs are stand-ins, not the converter. The
reference input inp is VCM through 1 kOhm onto a kit MIM of the size of X's
mirror. The other input is X, driven from a pwl source through 4.3 kOhm onto
17 C0 = 0.585 pF, the array's capacitance on X. In the converter both inputs
float on about 0.6 pF (X behind the array, xr behind the replica of the X
reset), so that the latch's kickback is common mode there. The kick must meet
equal impedances, so the bench drives both inputs alike. A mixed version, with
xr floating and X driven, fails (section 7). The converter benches (convert,
sine) judge the real pair, and comparator_float judges both inputs floating
(section 9).

X's resistor sets X's time constant. The preamplifier's own input, its part of
pX, adds 66 to 69 fF small-signal over the corners, so tau_X = 4.3 kOhm x
0.653 pF = 2.8 ns. That is the drivers' settling budget (0.05 LSB from 64 LSB
in 20 ns), and the figure is therefore the preamplifier in cascade with the
drivers, as design review R4 asks.

The latch evaluates while CLK is high. X changes at CLK falling and is decided
at the next CLK rising, as in a conversion. The deck lists the sixteen inputs
as x = X - VCM in LSB (4.6875 mV), one a decision. Each small input of 0.25
LSB follows a full saturation of 64 LSB, on its own side at k = 1 and 9 and on
the other side at k = 5 and 13, and is then held for two more decisions. The
right decision is cmp = 1 when x < 0, which keeps the trial bit when X < VCM
(QUARC architecture, section 2). Each decision is read in the middle of the
CLK-low half after it.

The recovery residual is taken at the strobe, the CLK pin's rising crossing of
vdd/2. The bench reads the preamplifier's differential output there at k = 1,
5, 9 and 13 and subtracts its value two decisions later with the same input (k
= 3, 7, 11 and 15), by which time it has settled. The difference, divided by
the in-circuit gain, is the residual in LSB at the input. The in-circuit gain
comes from those settled values at +0.25 and -0.25 LSB (vd = -G x).

comp_recovery_lsb is the largest magnitude of the four residuals, comp_errors
counts the wrong decisions of 16, and comp_gain is the in-circuit gain at the
strobe. comp_x_lsb is X's own distance from its settled value at the same
strobes, printed for information. With the equaliser, the preamplifier's
output at the strobe also keeps the part of X's settling that came after eq
opened, several times comp_x_lsb (section 13.2).

### 12.8 benches/blocks/drivers.sp

The drivers bench settles the array through the drivers and measures their
power. The drivers carry their loads from the converter. These are cdac_core
(the array and the top-plate resets) and the sampler, whose switch junctions
sit on the bottom plates and which opens only while drv_en is low. X also
carries its next stages. The preamplifier's gate is part of pX and xr is its
reference input. The drivers have their own supply source, so that the power
figure is theirs alone.

The register's outputs come from pwl sources with the register's 1 ns edges,
each through the register's buffer (QUARC architecture, section 4). After a
park the bench samples VIN (0.6 V) once and then makes six code steps, each
held 150 ns from 125 ns on. The first step takes the sampled plates to
1000_0000. The next two cross the mid-scale carry both ways (0111_1111, then
1000_0000). After a step to 1111_1111 the last two cross full scale both ways
(0000_0000, then 1111_1111). From 1000 to 2000 ns two conversions follow at
the register's timing (CLK 20 MHz, 2 MS/s), with the trial codes of results
1011_0101 and 0100_1010.

Each step's edge is the time at which the register's source crosses vdd/2.
drv_err_lsb is the worst of |X(edge + 20 ns) - X(edge + 145 ns)| over the six
steps, in LSB. drv_settle_ns is the worst time from the edge until X stays
within 0.05 LSB of its final value. Both figures are taken on X, so they hold
the preamplifier's slow recovery on X after a full-scale step as well as the
drivers' own settling (section 8).

drv_uw is the drivers' average power from their own VDDA over the two
conversions. drv_vref_uw is the average power from VREF, its source and its 50
Ohm, over the same time.

### 12.9 benches/blocks/latch.sp

The latch bench judges the latch alone on decisions of 1 mV, their reads,
their delay and the latch's power. Each input comes from a source through 30
kOhm, the preamplifier's output resistance (R_L || r_o), at a common mode cml.
Each side sits 0.5 mV from cml, so the difference is 1 mV. It changes sign at
each CLK falling edge (1 ns edges) and is decided at the next rising edge. The
decisions at 50, 100, 150, 200 and 250 ns see -1, +1, -1, +1 and -1 mV, and
the right cmp is 0, 1, 0, 1 and 0. cmp carries an estimated 5 fF of wire to
the register's input.

Each decision is read in the middle of the CLK-low half after it, 38 ns after
the rising edge (88, 138, ... ns). There the StrongARM sits in its reset
state, and only the NOR SR latch holds the decision (design review R3).

The bench runs three times, at cml = 0.40, 0.60 and 0.76 V, the preamplifier's
output levels at ss_cold, tt and ff_hot (preamp_blk). The 0.60 V run comes
last, and the power is taken from it.

latch_read_ok counts the right reads, 15 in all (5 a run). latch_glitches
counts the crossings of vdd/2 by cmp beyond the expected ones. The count
starts at 60 ns, after the first decision, which serves as a warm-up, and four
crossings a run are expected. latch_delay_ns is the worst delay from the CLK
pin's rising crossing of vdd/2 to cmp's crossing of vdd/2, over the four
decisions that move cmp, in all three runs. latch_uw is the power of the latch
and its clock buffer from VDDA, averaged over 100 to 300 ns (four clock
periods at 20 MHz) at cml = 0.60 V.

### 12.10 benches/blocks/order.sp

The order bench checks break-before-make between the drivers, the top-plate
resets and the sampler. It holds the sampler, the drivers and cdac_core, with
X's next stages on X as in the drivers bench (section 12.8). It runs eight
windows of 200 ns, each one sampling phase at the architecture's timing (QUARC
architecture, section 3), with h1, h2, h4 and h5 at 25, 50, 100 and 125 ns
into the window. The held code alternates between 1111_1111 and 0000_0000, so
that every driver's PMOS and NMOS are each released once a case.

The register's six edges in a window carry up to 3 ns of skew. 3 ns is also
the bound that the register's timing constraints put on these outputs (section
11). The edges are RST_TOP rising at h1 (r1), DRV_EN falling and SAMP rising
at h2 (d2, s2), RST_TOP and SAMP falling at h4 (r4, s4) and DRV_EN rising at
h5 (d5). Each case takes two windows, one for each held code. The four cases
skew the edges as follows (ns).

| windows | case | r1 | d2 | s2 | r4 | s4 | d5 |
|---|---|---|---|---|---|---|---|
| 0, 1 | nominal | 0 | 0 | 0 | 0 | 0 | 0 |
| 2, 3 | named worst | 0 | +3 | 0 | +3 | 0 | 0 |
| 4, 5 | skew one way | +3 | -3 | +3 | -3 | +3 | -3 |
| 6, 7 | skew the other way | -3 | +3 | -3 | +3 | -3 | -3 |

In the named worst case drv_en falls 3 ns after samp rises, and rst_top falls
3 ns after samp falls.

Each device is judged at its own gate, 10 % of vdd from the rail that turns it
off. A driver is on while any of its output gates is on, a PMOS gate pg below
0.9 vdd or an NMOS gate ng or the bpt pull-down's en above 0.1 vdd. The
sampler is on while onb is below 0.9 vdd or on is above 0.1 vdd. The top-plate
resets are on while rst_top is above 0.1 vdd or either rstb is below 0.9 vdd.

Each margin is the minimum over the windows, in ns.
margin_drv_off_to_samp_on_ns is the sampler's first time on less the drivers'
last time on, at h2. margin_top_off_to_samp_off_ns is the sampler's last time
on less the resets' last time on, at h4. margin_samp_off_to_drv_on_ns is the
drivers' first time on less the sampler's last time on, at h5.
order_violations counts the windows where a margin is not positive or where
the sampler is not on 5 ns before h4, and one more if the sampler and any
driver are on at the same time point. The margins that the sampler's interlock
gives are in section 7.

### 12.11 benches/blocks/preamp.sp

The preamplifier bench measures the preamplifier alone for gain, output level,
offset and supply current. Its load is its next stage, the latch, clocked at
20 MHz. inp is VCM through 1 kOhm, as in the converter, and inn (X in the
converter) comes from a source through 1 kOhm. The preamplifier has its own
supply source, so the current is its own.

Gain, output level and offset come from a DC sweep of inn over vcm +- 2 mV,
with the clock low and the latch in reset. pa_gain is -(d(outp - outn)/d(inn))
from the sweep's ends. pa_out_v is (outp + outn)/2 at inn = vcm. pa_offset_mv
is the input-referred offset, the value of X - VCM at which outp = outn. It is
found from the output at inn = vcm over the gain, reads 0 in the nominal
circuit, and mismatch samples give its spread.

pa_ua is the preamplifier's supply current averaged over four clock periods of
a transient with inn = vcm + 1 mV, after 100 ns of start.

### 12.12 benches/blocks/preamp_noise.sp

The noise bench estimates the preamplifier's input-referred noise with .noise.
The preamplifier is loaded by the latch with CLK low. That is the latch's
reset state, so the latch's input gates load the preamplifier as they do
between strobes. inp is VCM through 1 kOhm, and inn comes from a source
through 1 kOhm. Both sit at vcm. The two source resistors stand for outside
sources and are made noiseless, so the figure is the preamplifier's own.

The output noise v(pa_p, pa_n) is integrated from 1 kHz to 10 GHz and divided
by the low-frequency gain from inn to the output. 1/f noise below 1 kHz moves
far more slowly than a conversion and acts as offset, so it is left out. The
figure is an estimate, with the limits that section 10 names.

pa_noise_uv is the input-referred rms noise. pa_noise_rl_pct is the share of
the output noise power that comes from the two res_high_po loads. It is
printed to show that the poly resistors make noise.

### 12.13 benches/blocks/sampler.sp

The sampler bench measures how the bottom-plate sampler tracks VIN into the
array. The sampler carries its loads, cdac_core (the array and both top-plate
resets) and the drivers, whose output junctions sit on the plates. X carries
its next stages as in the drivers bench (section 12.8). VIN comes from its
source through 1 kOhm, and a DC source in series with it carries the AC part
for the small-signal sweep. The sampler has its own supply source.

The transient runs five conversions of 500 ns at the register's nominal timing
(QUARC architecture, section 3), with the register's outputs made as in the
drivers bench. Only the final code is set, at h5. Trial codes are left out,
because the next tracking phase sees only the rail levels that the previous
code leaves on the plates. VIN changes 20 ns before a conversion starts. The
five conversions start from these inputs and plates.

| conversion | VIN | plates before tracking |
|---|---|---|
| conv0 | 0 | parked |
| conv1 | 1.2 V, a full-scale step up | 0 |
| conv2 | 0, a full-scale step down | 1.2 V |
| conv3 | 0.9 V, the switches' weakest input | 0 |
| conv4 | 0.9 V | 1.2 V |

The errors are read at the sampling instants of conv1 to conv4. The bench
takes each at the start of the register's rst_top edge at h4. There the resets
are still fully on, before the reset edge's feedthrough and injection, which
are the top-plate switch's figures. The bench checks that the core's rst_top,
behind its buffer, is still at its rail there.

samp_err_lsb is the worst input-referred error of the sampled charges, in LSB.
It is (dQx + dQy/16)/16 from the charge equations (QUARC architecture, section
2), with every unit's, the bridge's and chi's charge taken against its ideal.
samp_plate_err_lsb is the worst distance of a bottom plate, or of the vin
node, from the VIN source at the same instants. samp_topx_err_lsb is X's
distance from the VCM source there. It is the top-plate reset's share and is
printed for information.

The small-signal sweep runs parked, with the sampler on and the top plates at
vcm, at each VIN from 0 to 1.2 V in 25 mV steps. The -3 dB point of a trace is
the first frequency where its gain falls below 1/sqrt(2). The plate voltages
bp7, bp4 and bpt give the sampler's own tau, tau_VIN of design review R2.
samp_tau_ns is the worst of them over VIN, and samp_tau_at_v is the VIN of
that worst case. Plate less top plate (bp7 - x, bp3 - y) gives the sampled
charge's tau. That is the whole loop with the top-plate resets and the VCM
source's 1 kOhm, and samp_tau_charge_ns is its worst over VIN.

samp_ron_max_kohm is the on-resistance of the nine gates in parallel, the "TG"
of design review R2. A second sampler instance is parked on (samp high, drv_en
low) with its nine plates tied through a 0 V sensor to vin + 1 mV. A DC sweep
biases it at each VIN over 0 to 1.2 V, and the figure is the worst. samp_uw is
the sampler's own VDDA power over four conversions from conv0's h5, at 2 MS/s.

### 12.14 benches/blocks/topsw.sp

The topsw bench measures the two top-plate resets of cdac_core alone, the Y
reset (minimum, w = 0.42) and the X reset (w = 3). Each has its VCM terminal
fed through the bench's 1 kOhm and its top-plate terminal forced by a source
through 1 kOhm.

The on-resistance is the voltage across the switch over its current. It is
taken at 0.03 and 1.17 V, the ends of X's range in the charge equations (QUARC
architecture, section 2), for both switches, and at vcm. ron_y_kohm and
ron_x_kohm are the worst over those points. With rst low the off current is
taken with 0.6 V across each switch, both signs. ioff_pa is the largest
magnitude over both switches and both signs.

leak_lsb is the input-referred error that each switch's worst off current
integrates over a conversion's 400 ns of floating top plates, in LSB. It is
the larger of X's and Y's figures, and it is judged against the leakage line
of design review R5 (QUARC architecture, section 5). X holds 17 units plus the
preamplifier, about 19 C0, and an error on X reaches the input times
16.875/16. Charge lost from Y (32 C0) reaches X through the 2-unit bridge as
2/16.875 of Y's change. The same charge therefore costs on Y 2/32 of what it
costs on X, times 19/16.875.

### 12.15 benches/blocks/topsw_cap.sp

The bench measures the capacitance on tp of the top-plate resets as drawn and
extracted, the Y reset (cell topsw, w = 0.42) and the X reset (cell topsw_w3,
w = 3). rst is low, so both switches are off, and each VCM terminal is fed
through the bench's 1 kOhm. Each tp is driven through 1 kOhm by a source at a
DC bias with a 1 V AC part. At 10 MHz the small-signal current into tp over
tp's voltage is j*2*pi*f*C, so C = Im(i/v(tp))/(2*pi*f). The other terminals
are DC sources, so C is everything from tp to a fixed node. That is the drain
junctions, gate overlaps and wiring of the cell, the part of pY (and of pX)
that the reset brings.

The bench takes C at three biases. These are VCM, where tp is reset, and the
low and high ends of each top plate's range (QUARC architecture, section 2).
ctp_y_ff and ctp_x_ff are the capacitance on tp at VCM, in fF. ctp_y_min_ff
and ctp_y_max_ff are the least and largest on Y's tp over Y's range, and
ctp_x_max_ff is the largest on X's tp over X's range. py_c0 is ctp_y_max_ff in
units of C0 (section 1). A capacitance that is not positive voids the run, and
no figure is printed for it. Section 6 gives the Y reset's figure at tt.

### 12.16 benches/blocks/register_smoke.sp

The smoke bench runs the register alone, the way the converter decks run it.
rtl/sar.sv runs in d_cosim, and its outputs pass dac_bridge and the kit's
buf_2 on VDDD (QUARC architecture, section 4). The register converts two
codes back to back and then parks. An ideal comparator stands in for the
macro. A B-source weighs the buffered trial bits b7..b0 as a code, so it
sees the bits as the drivers would see them, and compares that code with a
DC input code. A D flip-flop clocked on CLK rising holds the decision until
the next rising edge, as the StrongARM and its NOR SR latch do (QUARC
architecture, section 3). CMP is 1, which keeps the trial bit, when the
trial code is at or below the input code. For an input inside that code this
is the case X < VCM, the macro's own rule (QUARC architecture, section 2).

The capacitors on the register's outputs stand for the macro's inputs. They
are the gates and wiring of the sampler's and the drivers' first stages, a
few um of gate each, and the comment beside each capacitor names its gates.

The schedule puts both conversions and the park inside 1200 ns. CLK rises at
10.5 ns + k x 50 ns. rst_n is low until 80 ns and START rises at 90 ns, so
the rising edge at 110.5 ns is h2 of conversion 1. Conversion 1 converts
code 165 (1010_0101), and its EOC rises at its h1, 585.5 ns. Conversion 2
starts at 610.5 ns and converts code 60 (0011_1100). Its input code changes
at 620 ns, while it tracks. START falls at 700 ns, in the middle of
conversion 2, so the register finishes that conversion, posts EOC at 1085.5
ns and parks with RST_TOP and RST_Y at 1 and DRV_EN and SAMP at 0. The deck
reads DOUT at 600 ns and 1190 ns, each after an EOC.

A working register therefore prints reg_dout_first = 165 (DOUT after the
first EOC), reg_dout = 60 (DOUT at the end, the second conversion's code),
reg_eoc_count = 2 (rising EOC edges over the run) and reg_parked = 1
(RST_TOP and RST_Y high, DRV_EN and SAMP low at the end). These are the
values that the schedule implies. No run of the bench is quoted here.

The deck prints no figure unless the register ran. SAMP must rise twice,
once a conversion. If it does not, d_cosim could not load the library or the
run stopped early, and a failed d_cosim load does not stop an ngspice run
(section 7). RST_Y must also fall twice, which shows that the Y reset opened
in each conversion (section 2 gives the reason for Y's own reset).

### 12.17 benches/include/register.sp

sar_reg runs rtl/sar.sv in ngspice's d_cosim from build/rtl/sar_cosim.so,
which `make` builds with Verilator from the wrapper of QUARC architecture,
section 4. signoff runs each deck in its own folder, so the model line gives
the library's path from $ROOT, the project's root. signoff writes the root
in when it runs the deck.

The analog side, with the input and output bridges and the output buffers,
is sar_io in benches/include/register_io.sp. The three register wrappers
(register.sp, register_search.sp and register_tsearch.sp) share it, and each
adds only its own d_cosim instance. Decks include register_io.sp beside the
wrapper that they use. The search wrappers build the register and the
bench's search into one library, because two d_cosim libraries in one run
crash (section 7). The outputs that drive the macro leave through the kit's
buf_2 on vddd, the register's own output stage. DOUT and EOC go to the bench
through dac_bridge alone.

The node lists of the d_cosim instance must follow the order of the
wrapper's vectors, din[3:0] for the inputs and dout_v[20:0] for the outputs,
because d_cosim takes the first node of a list as the vector's MSB. A list
out of step with the library moves every output after the mismatch. Section
7 records that failure for scratch decks that listed one output too few.

Verilator starts every flip-flop of rtl/sar.sv at 0. That is the reset
state, in which the register is parked (its levels are given in
section 12.16). Decks hold rst_n low over at least one clock cycle.

### 12.18 tools/gen_benches.py

The generator writes two kinds of deck. The CDAC linearity decks are dnl,
carries, the drawn core's core_carries and the model bench's levels. The
whole-converter decks are convert, sine, offset, gain and transitions.

The linearity decks hold the whole macro (sampler, drivers, cdac_core,
preamplifier and latch, each loaded by the next) with the clock held low.
Piecewise-linear sources stand in for the register and reach the macro
through the kit's buf_2 on VDDD, the register's own output stage. The codes
run in windows. Each window resets the top plates for 75 ns while the
drivers hold its first code, then steps to a new code every 25 ns, the time
each trial gives the drivers, the array and the preamplifier to settle
(QUARC architecture, section 3). So no window floats the top plates longer
than a conversion does, which design review R5 asks of the dnl bench to keep
the top plates' leakage within its budget line. By hand arithmetic, the
longest window has 17 codes and floats the plates for 17 x 25 = 425 ns, as
long as X floats in a conversion from h4 to the next h1. The decks write the
waveforms that tools/quarc_meas.py turns into DNL figures.

The drawn core's own configuration (signoff/cdac_core.toml) has cdac_core as
its only cell, from its extracted layout. Its deck, core_carries, includes
the other blocks from their schematics as the core's surroundings. There the
register's stand-ins drive the macro through 50 Ohm, the register's output
resistance, with no kit buffer. Those includes use ../blocks/ paths, because
signoff resolves an include against the deck's folder first (section 7). The
levels deck is written without the kit's header and cells, which the model
bench adds (section 10).

The whole-converter decks run the macro with the register in d_cosim on a
20 MHz clock. START is held high from reset, so the register converts back
to back, one conversion every 500 ns. The first rising clock edge after
reset is h2 of the first conversion, so the first sampling instant (h4)
falls one clock later. The register posts every EOC (QUARC architecture,
section 3), so the generator counts no suppressed conversion. Convert's
sixteen inputs and their order are those of QUARC architecture, section 6.
Convert also saves Y, whose range is one of its figures, and a set of
columns for the datasheet's conversion plot, which tools/datasheet.py draws.
Those are X, its mirror xr (the preamplifier's reference input), CLK, CMP,
the register's control outputs and the trial code b7..b0 as the macro gets
it, after the buffers. tools/quarc_meas.py reads none of the plot's columns.

Offset and gain have no input source. Their input comes from
benches/include/search.sv, bench equipment built into one d_cosim library
with the register (section 7 gives the reason). Offset bisects transition 1
in eight steps over the window of QUARC architecture, section 6. Gain then
bisects transition 255 in eight more steps over 255 LSB - 80 mV to
255 LSB + 80 mV. The search sets the next input at each EOC, 75 ns before
the next sampling instant. The transitions deck takes its input the same
way, from benches/include/tsearch.sv, with the bisections of section 9. It
is too long for CI, so `make transitions` runs it with the dnl bench and
compares the two.

### 12.19 flow/config.mk

The register is timed at the kit's slow and fast Liberty of sky130_fd_sc_hd,
the two corners that section 11 names. Both lie beyond the supply range of
1.7 to 1.9 V (QUARC specification, "The blocks"). The slow corner is hot and
low, 100 C and 1.60 V, below the macro's 1.7 V as a margin. The fast corner
is cold and high, -40 C and 1.95 V, above the macro's 1.9 V, where the hold
paths are shortest. Every OpenROAD step loads both corners and repairs at
both.

The register is about 30 flip-flops and their gates, a small core. The
floorplan spreads it out so that the router has room, with no congestion and
no detour on the clock. Section 11 gives the history of the 4 um margin
between core and die.

### 12.20 model/quarc_params.py

The model's parameters stand in one JSON file a corner. The model bench
(benches/model/run.py) writes the file from block runs at that corner
(section 10), and model/quarc.py reads it. Every key is required and no
other is accepted. A file that fails a check raises ParamError and never
gives a figure.

The file's keys and their units are these.

| key | holds |
|---|---|
| corner | the corner's name (text) |
| vref, vcm, vdd | V |
| temp_c | degrees C |
| c0_f | one unit's capacitance at the corner (F) |
| unit_w_um, unit_l_um | the unit's drawn plate (um) |
| mim_dw_um | the plate's edge growth (um), the kit's value of section 1 |
| mim_sigma_pct_um | the kit's MIM mismatch, so that a unit's sigma is this % over sqrt((w + dw)(l + dw)), as in section 1 |
| cmatrix_f | pair capacitances in F, keyed "a\|b", among x, xr, y, the bottom plates bp7..bp0 and bpt, and fixed nodes (every other name) |
| groups | where the MIM units sit, each group with name, top, bottom and units |
| fixed_v_sample | the voltage of every fixed node while sampling |
| fixed_v_convert | the voltages of the same nodes while converting (vssa among them) |
| y_dc_f | pairs [V, dC] with V rising, Y's capacitance to fixed nodes at Y = V less its value at VCM (F), linear between points and constant beyond them |
| leak_a | for each of x, y and xr, pairs [V, I], the current into the node at V (A) with the switches off, linear between points and constant beyond them |
| t_decide_s | 8 rising times from the sampling instant to each trial's decision |
| comparator | offset_v and noise_v_rms at the comparator's input (x - xr) |
| ktc | true for kT/C of the sampled charge on x, y and xr (seeded draws) |

### 12.21 tests/test_model.py

The tests hold model/quarc.py to known answers in endpoint LSB, worked out
by hand from the charge equations (QUARC architecture, section 2). No test
has mismatch or noise unless it names them. Each tolerance is tight enough
to catch a factor of 2 or a swapped sign. The functions that pick a worst
case are tried with their inputs in both orders. Section 10 lists the
answers and the files that must fail.

In C0 units the ideal array has X at 8 4 2 1, the bridge at 2, and Y at
8 4 2 1 with the terminating unit and chi's 14. An LSB-side unit then weighs
r = Cb/(30 + Cb + pY) of an MSB unit, and a carry step (16k - 1 to 16k)
weighs 1 - 15 r. From transition 1 to transition 255 there are 254 steps,
239 inside groups and 15 at carries. The endpoint LSB is therefore
(239 r + 15 (1 - 15 r))/254, and a carry's DNL is its step over that LSB,
less 1. One unit of pY, 0.01 C0 on the bridge and chi of 13 units each
change only r. The value of r and the answer for each case stand beside its
test.

A coupling of 0.01 C0 from X to bp3 adds 0.01 to b3's weight, which becomes
8/16 + 0.01. b3 rises inside every group, at 16k + 8, where the step grows,
and falls at every carry, where the step shrinks to 1/16 - 0.01. The test
therefore expects a negative DNL at every carry and a positive one inside
the groups. The same coupling to bp4 makes b4 weigh 1.01. Carries where b4
goes from 0 to 1 then read positive and carries where it goes from 1 to 0
read negative, which is why that test expects both signs.

With the comparator's offset v, X's charge is
(16.875 + pX) x = S_M + S_L/16 - 16 VIN, so a decision at x = v moves every
transition by -v (16.875 + pX)/16. The offset test reads transitions 1, 128
and 255. Whether a code is 128 or above is trial 1's decision alone.

## 13. Modes and power (architecture, section 9; design review R14 and R17)

The landed converter drew 101 uW at 2 MS/s, 86 uW of it in the
preamplifier, could not power down, and its comparator kept 0.17 to 0.31
LSB of memory of a saturating decision (section 9). This section gives the
memory's cause and its mend, the preamplifier at a third of its current,
EN and the parked macro, single conversions, the slow clock and a repair of
the DNL bench.

### 13.1 The memory's cause, split by runs

Each split case below is a patch to comparator_float at 12e19d6 that
removes one candidate path, kept in tests/cases/memory_split/ with its run
line. The table below gives the flip points first / after +64 LSB / after
-64 LSB in LSB at the converter's input, matched C_X = C_xr (run:
`signoff sim signoff/quarc.toml comparator_float --corner C --at full=0` in
a work tree of 12e19d6 with each patch applied, schematic).

| case | what it removes | tt | ff_hot |
|---|---|---|---|
| none | | +0.180 / -0.133 / -0.133 | +0.070 / -0.195 / -0.117 |
| nokick | the latch reads the preamplifier through ideal buffers (25 fF kept on each output) | -0.008 / -0.008 / +0.008 | -0.039 / -0.039 / -0.039 |
| drvideal | X's bottom plates on an ideal source (0.01 Ohm, 1 fF) | -0.008 / -0.008 / -0.008 | -0.023 / -0.023 / -0.023 |
| tailhold | 20 pF from the preamplifier's tail node to vdda | +0.086 / +0.055 / +0.086 | +0.039 / +0.023 / +0.055 |
| latchreset | the latch's tail reset to vssa while clk is low | +0.055 / +0.023 / +0.023 | -0.227 / -0.242 / -0.242 |

The memory needs both the latch's kick and X's driven plates. With either
removed, the three flip points agree within 0.016 LSB. The kick reaches both
inputs through the pair's gate-drain capacitance, and X and xr meet it
through unequal impedances: X behind the drivers' output resistance and
junctions, xr on units to vssa. The kick's size depends on the latch's
state before the strobe. After a saturating decision the latch's tail
starts lower than after a balanced one, and at 12e19d6 the latch also
strobed at h2 and h4, while RST_TOP opens on the freshly sampled plates.
The tail node of the preamplifier carries a part of it (tailhold) but is not
the whole path.

### 13.2 The mend: every strobe from one state, none on the sampled plates

Three changes together, each in its block.

- The latch strobes only from h6 to h0. A gate ge = EN and DRV_EN and not
  RST_Y holds the clock buffer's first stage (a NAND of CLK and ge), so
  the strobes at h2 and h4 that the register never reads are gone and no
  kick lands while RST_TOP opens. At each CLK rising edge an input that
  has been steady for half a cycle decides ge. At h2 RST_Y is high since
  h1, so DRV_EN and EN may move just after that edge. At h4 DRV_EN is low
  since h2. From h6 to h0 all three are steady (RST_Y fell at h3, DRV_EN
  rose at h5).
- The latch's tail resets to vssa with its drains (xr5), so every strobe
  starts from one tail voltage and kicks both inputs alike.
- The preamplifier's outputs are shorted (xeq, 3 kOhm) from about 2.5 ns
  after the strobe until the bottom plates have settled, about 15 ns after
  CLK falls at ss_cold. Each trial then starts from balance (design review
  R14), and a saturated input device is out of triode before the next
  trial's plates move. Two current-starved inverters from the bias set the
  timing, with a and b loaded by xca and xcb.

Attempt 1 of section 9 had the tail reset alone and failed the comparator
row at ss_cold. The equaliser removes the preamplifier's remaining
recovery that the empty tail met there.

The table below gives comparator_float at the matched point after the mend
(run: `signoff sim signoff/quarc.toml comparator_float --corner C --at
full=0`, schematic blocks, in the sign-off run of 74e7056 on a clean clone).

| corner | errors of 16 | flip first / after +64 / after -64 (LSB) | memory (LSB) |
|---|---|---|---|
| tt | 0 | -0.133 / -0.133 / -0.133 | 0 |
| ss_cold | 0 | -0.148 / -0.164 / -0.164 | 0.016 |
| ff_hot | 0 | -0.195 / -0.211 / -0.195 | 0.016 |

The memory is the spread of the three flips, and 0.016 LSB is one step of
the bisection. Against 0.17 to 0.31 LSB at 12e19d6 the memory is gone at
every corner (row comparator_memory, at most 0.05 LSB). The flips' common
offset of -0.13 to -0.20 LSB is common to every decision, and the
converter's offset (row offset_mismatch) includes it.

comparator_core (design review R13 on the real blocks) replaces the
stand-ins: the macro's drivers and drawn core, the preamplifier and latch,
with the register's table from ideal sources. Each frame tries the codes
192, 128, 64, 128, 192, 128, 64 and 128 in turn, so that every decision at
128 comes right after a saturating one. Four frames at inputs of 128 +-
0.25 and +- 0.5 LSB count the wrong decisions of 16. A 7-step bisection of the input over +-1 LSB finds the flip point at code 128
right after code 192 and right after code 64 (run: `signoff sim
signoff/quarc.toml comparator_core --corner C`, extracted core).

| corner | errors of 16 | flip after 192 / after 64 (LSB) | memory (LSB) |
|---|---|---|---|
| tt | 0 | +0.070 / +0.070 | 0 |
| ss_cold | 0 | +0.070 / +0.070 | 0 |
| ff_hot | 0 | +0.102 / +0.102 | 0 |

These are from the sign-off run of 74e7056 on a clean clone, with steps
up to 0.1 ns (section 13.8). An earlier run of the same blocks with steps up to 0.05 ns read the same at tt and ss_cold
and +0.086 / +0.102 LSB at ff_hot, one step of the bisection apart.

The comparator bench's recovery figure (design review R4's 0.05 LSB after a
64 LSB step) reads 0.076 / 0.122 / 0.044 LSB at tt / ss_cold / ff_hot with
the equaliser on CLK (section 13.9), and read 0.072 / 0.114 / 0.044 with the
equaliser on the latch's gated clock; no decision is wrong at any corner
(run: `signoff sim signoff/quarc.toml comparator --corner C`, schematic).
The figure compares the preamplifier's output at the strobe after a
saturating step with the same input's two decisions later (section 12.7).

What it holds was split with the bench's own waveforms (a scratch copy of
the deck that writes the preamplifier's outputs, its tail node, eq and X,
at tt). The residual has one sign for both inputs after a step: after +64
LSB the outputs at the strobe sit 3.4 mV lower for +0.25 LSB and for -0.25
LSB alike, and after -64 LSB 2.4 to 2.5 mV higher. So it is a shift toward
the previous decision, not a loss of gain. Its source is X itself. The
bench's X settles through 4.3 kOhm with tau_X = 2.8 ns, the drivers'
budget of 0.05 LSB in 20 ns (section 12.7), and eq opens about 11 ns after
CLK falls at tt, when X is still 5.3 mV (1.1 LSB) from its final value. The
preamplifier amplifies that tail as soon as eq opens: its output swings to
-27.7 mV 4 ns after the release where the settled input asks for -10.9 mV,
and relaxes with R_L x C_out (about 7 ns) to -14.3 mV at the strobe. The
tail node vs and the outputs' common mode are back at their settled values
by the release (within 3 mV and 2 mV). X's own distance from its final
value at the strobe (comp_x_lsb) is 0.0066 / 0.019 / 0.003 LSB, so the
preamplifier's output keeps several times more of X's settling than X does.

The rows that judge the decisions (comparator, comparator_float,
comparator_core, dc_inputs) all pass. comparator_core, with the macro's own
drivers and drawn core in place of the 4.3 kOhm stand-in, reads a memory of
0 / 0.016 / 0 LSB (section 13.9). The figure stays listed in
signoff/pending (comparator-recovery) with this reason and the attempts
below.

Two sizes came from failures on the way. With xca at L = 0.7 eq opened
about 8 ns after CLK fell at ss_cold, while the plates still moved, and the
recovery read 0.14 / 0.23 / 0.07 LSB; L = 1.0 read 0.106 / 0.173 / 0.058 and
L = 1.4 reads the figures above (run: comparator, each corner). These are
attempts 1 and 2 of comparator-recovery. Attempt 3 opened eq later still,
with the equaliser on CLK: xca at L = 1.8 read 0.052 / 0.081 / 0.034 LSB
with an in-circuit gain at ss_cold of 5.05, and L = 2.4 read 0.028 / 0.085
/ 0.022 LSB with 2.97 there (scratch copies of the tree, comparator at each
corner). A later release helps at tt and ff_hot, where the preamplifier has
time left to amplify, but not at ss_cold, where the strobe then comes
before the output has risen, and no length meets 0.05 LSB at ss_cold. L =
1.4 stays: the transitions, comparator_core and convert runs of section
13.9 were made with it, and L = 1.8 would trade gain at ss_cold for a
figure that still misses. The figure needs either X settled before eq
opens (drivers faster than their budget) or a shorter R_L x C_out at the
same gain (more current), and neither was tried. With the
loads at 230 squares the gain at ss_cold fell under 6. At 250 squares it
reads 6.21 (run: preamp_blk, ss_cold).

### 13.3 A third of the power

The table below compares the preamplifier before and after (run:
preamp_blk at each corner, schematic).

| | 12e19d6 | now |
|---|---|---|
| R_B | 110 squares, ~110 kOhm | 480 squares, ~460 kOhm, and an EN switch |
| tail | 7 x the diode, 41 uA at tt | 7 x the diode, 13 uA at tt |
| input pair | W 10 x 8, L 0.2 (16 um2) | W 8 x 4, L 0.5 (16 um2) |
| loads | 60 squares, ~28 kOhm | 250 squares, ~114 kOhm |
| equaliser | none | xeq from the decision until the plates settle |

At a quarter of the tail current the pair stays in weak inversion, so its
gm falls with the current while R_L rises by the same factor and the gain
holds. V_R keeps its corner cancellation because R_B and R_L are one
resistor. L = 0.5 gives a higher Early voltage than L = 0.2, which the
higher R_L needs for the gain to stay over 6, and less drain capacitance
for the same area. The offset area stays 16 um2.

The table below gives the preamplifier's figures at the corners (run:
preamp_blk, schematic).

| corner | gain | V_R (V) | supply current (uA) |
|---|---|---|---|
| tt | 9.88 | 0.622 | 12.9 |
| ss_cold | 6.21 | 0.299 | 6.19 |
| ff_hot | 10.67 | 0.804 | 19.1 |

The converter draws 38.5 uW at 2 MS/s at tt, 25.0 at ss_cold and 56.8 at
ff_hot, 19.3, 12.5 and 28.4 pJ a conversion (run: convert, each corner,
extracted core). At ENOB 7.95 the tt figure is a Walden figure of merit of
78 fJ a conversion step, within the own row's 44 uW (converter_power). The
block benches split it at tt. The preamplifier takes 23.2 uW (12.9 uA), the
latch and its clock buffer 5.5 uW (latch_blk), the sampler 3.7 uW
(sampler_blk), the drivers 2.7 uW from VDDA and 5.1 uW from VREF
(drivers_blk). The block benches' activity differs from a conversion's, so
their sum, 40.2 uW, is not the converter's figure. The first attempt met
the row, so no second was needed.

### 13.4 EN and the parked macro

The register raises EN at the h2 that begins a frame and lowers it at the
h2 that parks, after the latch's last decision at h0. EN is the register's
frame flag itself, so it makes no pulse of its own. The logic bench checks
EN against its table at every check, and checks that it rises only at a CLK
rising edge with SAMP and falls only at one that parks, over the bench's
cases: START rising and falling mid-frame, START pulses one conversion
long, START low within a conversion and reset mid-frame (`make logic`, 9
EN rises).

In the macro EN low opens the bias branch (xsb in series with R_B), pulls
the diode's gate to vdda (xpb) so the tail and both starved inverters are
off, and holds a high so that the equaliser is off. In the latch ge = 0
holds the clock buffer's first stage high, so no stage after it switches
while CLK runs. CMP keeps its last value in the NOR latch.

The register parks with SAMP = 0 and DRV_EN = 0 (architecture, section 3),
so the bottom plates float while parked, rather than follow VIN as the
sentence of section 9 reads. The first frame after a park tracks them from
wherever leakage left them for its 50 ns, as after a full-scale step. The
single-conversion row covers it.

The parked current is taken from a transient (parked_blk). The macro runs
one frame from ideal sources, parks at 300 ns with CLK running, and the
figure is the mean VDDA plus VREF current over whole clock cycles from 2 us
after EN falls. The table below gives it at each corner, with the modes
bench's mean over its 10.1 us park beside it (run: parked_blk and modes,
each corner, the sign-off run of 74e7056 on a clean clone).

| corner | parked_blk, 2 to 3 us after EN falls | modes, over its 10.1 us park |
|---|---|---|
| tt | 9.44 nA | 8.84 nA |
| ss_cold | 0.73 nA | 0.33 nA |
| ff_hot | 1743 nA | 1661 nA |

At tt the macro draws 9.4 nA parked against the row's 100 nA
(parked_current). At ff_hot it draws 1.74 uA, the leakage of the fast
corner at 85 C; which devices carry it was not split. The architecture's
limit is at tt, and the row parked_current_corners prints the other corners
without a gate.

The planted fault bias_switch_on (tests/faults/bias_switch_on.patch) ties
the EN switch's gate to VDDA, so the bias branch never turns off. The
parked current then reads 3693.6 nA at tt and the row fails (run: the fault
on a patched copy, parked_blk, tt).

### 13.5 Single conversions

The modes bench runs the register in d_cosim with three START pulses: one
frame after reset, one after a park of 10.1 us, and one after the shortest
park, a single clock cycle, with inputs of 37.4, 200.6 and 128.4 LSB, each
set 50 ns before its frame's h2. Every code is its predicted one at tt,
ss_cold and ff_hot, 0 LSB of error against the row's +-1 LSB
(single_conversions; run: modes, each corner, the sign-off run of 74e7056
on a clean clone). The last frame follows a park of one clock cycle, EN low for 50 ns. The preamplifier turns
on at its h2 and must have settled by the first decision at h6, 100 ns
later, while X and xr are held until h4.

### 13.6 The slow clock

`make slow-clock` runs convert_slow, the convert bench with every time in
units of the clock period and the time step at a hundredth of it, at
ff_hot, for each clock in SLOW_TCLK. The table below gives the
runs (`make slow-clock SLOW_TCLK=...`, commit 74e7056's blocks, extracted
core, ff_hot, each a bench run of sixteen conversions).

| clock | period | sample rate | worst code error | power | energy a conversion |
|---|---|---|---|---|---|
| 2 MHz | 0.5 us | 200 kS/s | 0 LSB | 38.7 uW | 194 pJ |
| 1 MHz | 1 us | 100 kS/s | 0 LSB | 37.7 uW | 377 pJ |
| 500 kHz | 2 us | 50 kS/s | 0 LSB | 37.2 uW | 744 pJ |
| 250 kHz | 4 us | 25 kS/s | 0 LSB | 37.0 uW | 1478 pJ |
| 125 kHz | 8 us | 12.5 kS/s | 0 LSB | 36.8 uW | 2946 pJ |
| 90.9 kHz | 11 us | 9.09 kS/s | 0 LSB | 36.8 uW | 4047 pJ |
| 62.5 kHz | 16 us | 6.25 kS/s | 0 LSB | 36.8 uW | 5882 pJ |
| 45.5 kHz | 22 us | 4.55 kS/s | 0 LSB | 36.7 uW | 8084 pJ |
| 31.25 kHz | 32 us | 3.13 kS/s | 8 LSB | 36.7 uW | 11756 pJ |
| 7.8 kHz | 128 us | 781 S/s | 64 LSB | 44.0 uW | 56263 pJ |
| 1.95 kHz | 512 us | 195 S/s | 68 LSB | 39.5 uW | 202450 pJ |

The converter holds every input within +-1 LSB at 2 MHz, the lowest clock
of the datasheet's range, and down to 45.5 kHz, and it fails at 31.25 kHz,
where X, Y and xr float for 16 half cycles, 256 us. The review's estimate
(about 0.07 LSB at 2 MHz, a lowest clock near 0.2 to 0.3 MHz) took X's
leakage alone. A likely reason, not split by a run, is that X's and xr's
resets are alike, so that most of their leakage is common mode. The power
at a slow clock stays near its 2 MS/s value because the preamplifier's bias
runs for the whole of every frame, so a slow sample rate costs least energy
with the clock at 20 MHz and START pulses, parking between conversions.

### 13.7 What the cdac_dnl figure includes

The DNL bench's running sum closed at -0.83, -1.93 and -3.10 LSB at code 255
at tt, ss_cold and ff_hot against the direct 0-to-255 step at 12e19d6, and
at -2.33, -5.48 and -3.34 LSB with the lower-power preamplifier. Three causes
were checked on the dnl bench's own waveforms, from a whole sign-off run of
the lower-power blocks before this mend.

- Settling at the read. The sum of the unit steps read 1, 6 and 12 ns
  before each dwell's end agrees within 0.08 mV of 996 mV at every corner.
  Settling is not the cause.
- Leakage. X moves 2 to 4 uV over the last 11 ns of a dwell, 0.001 LSB,
  against a shortfall of 0.009 to 0.021 LSB a step. Leakage is not the
  cause, and ss_cold, where leakage is least, has the largest shortfall.
- The windows' resets. Each window starts at VCM after its reset. The
  unit steps shrink by about 1 % from the first to the sixteenth of a
  window at tt and ff_hot, as X moves away from VCM. The resets set where
  each window starts, and the shrink points at X's level, not the reset.

The direct step takes X from 0.60 V to 1.60 V, where the preamplifier's
input device is off. Near VCM the device conducts and its gate carries
its gate-source capacitance and the Miller-multiplied gate-drain
capacitance, so X's parasitic capacitance is larger there and each unit
step reads smaller. A split run with the preamplifier's X gate on VCM
(tests/cases/dnl_split/nopre.patch on a copy of the tree; run: dnl,
ss_cold, extracted core) reads the direct step 0.0005 LSB short of 255
unit steps, against 5.60 LSB over them with the preamplifier. Its max |DNL|,
0.0265 LSB, equals the figure against the mean unit step with the
preamplifier in place, 0.026 LSB.

The converter decides with X at VCM, where the charge on X's node balances
whatever X's parasitic capacitance is, so that capacitance moves no
transition. The converter's LSB is therefore the mean of the charge steps,
which the unit steps near VCM measure, and not the direct step's. The
bench read every DNL low by the shortfall, -0.009 / -0.021 / -0.013 LSB at
tt / ss_cold / ff_hot. The mend: tools/quarc_meas.py takes the cdac_dnl
figure against the mean of the 255 unit steps, each read within 16 LSB of
VCM, and prints the direct step less 255 of those LSB as
dnl_large_step_lsb, for information. The carries benches measure 15
transitions only and keep the direct step's LSB, which reads their DNL low
by the same shortfall. The model's levels bench does the same, so the
model and the transistors compare like with like. What the figure still
includes is the shrink of the unit steps within a window, about +-0.005
LSB.

### 13.8 Time steps and CI's time

The convert deck's transistors go from 130 to 159, and each Newton
iteration costs about a quarter more. Short runs of convert at tt side by
side (1.3 us, scratch copies of both trees) took 57 s at 12e19d6 and 80 s
here, with the same number of time points (7764 and 7756) and 8 % more
iterations. One offset run at tt, nominal, took 175 s at 12e19d6 and 226 s
here, side by side.

CI's time follows the host more than the circuit. The CI run of 3ea8bd6
took 3356 s on a host that ran 12e19d6's sine over 20 minutes. On this
session's host `.ci/run` on a clean clone of 0e854d6 (empty HOME, CI=true)
took 1224 s, quarc.toml's sign-off 1191 s of it (rows 994 s, faults 197 s)
with cdac_core.toml beside it (51 s); its longest run was sine, 602 s, and
offset's 30 samples took 2315 s of one thread, 38 % of the benches'
6150 s. That is within the 30 minutes, and the pending item ci-time is
closed. A slower host can still take it over; the benches' times are
printed by every CI run (tools/bench_times.py).

The dnl, carries, core_carries and model levels decks step up to 0.5 ns
where they stepped up to 0.1 ns. They read X settled, 1 ns before each
dwell's end. The dnl bench at tt read 0.030156 LSB in 600 s at 0.1 ns and
0.030163 LSB in 292 s at 0.5 ns (side by side, scratch copies). The
drawn core's own core_carries bench read 0.027088 / 0.0057526 / 0.025631
LSB at tt / ss_cold / ff_hot at 0.1 ns and 0.027070 / 0.0056610 / 0.025634
at 0.5 ns (a scratch copy of 3ea8bd6 against its CI run).

The comparator benches keep their steps. comparator_core at tt stepping up
to 0.5 ns read 3 wrong decisions of 16 and a memory of 0.56 LSB where 0.05
ns reads none and 0 (scratch copy). Its decisions on 0.25 LSB after a
saturating trial need the short step, because the solver's tolerance on a
0.6 V node is of the order of a millivolt and the signal at the
preamplifier's input is 1.2 mV. Stepping up to 0.1 ns it read the same
errors and flips as at 0.05 ns at tt (0, and +0.070 / +0.070 LSB) in 636 s
against 1183 s (scratch copies side by side), and it now steps up to 0.1
ns. Section 13.2 gives both at the other corners. The converter benches
(convert, offset, gain, sine, modes) step up to 0.5 ns, as they have since
the first whole circuit.
Their inputs sit 0.4 LSB from a transition, or are found by bisection.
How far their near-threshold decisions move with the step was measured on
commit 1efef3e, in a scratch copy whose convert and offset decks step up to
0.05 ns, side by side with the committed decks (`signoff sim
signoff/quarc.toml convert --corner C` and `offset --corner tt --samples
3`, extracted core). convert puts every code right at tt and at ss_cold at
both steps, and its power moves from 38.80 to 38.82 uW at tt and from 25.11
to 25.16 uW at ss_cold. The offset's three samples read -3.105, +3.535 and
+2.559 mV at 0.5 ns and -3.105, +3.340 and +2.559 mV at 0.05 ns: two equal,
one a single bisection step (0.195 mV, 0.04 LSB) apart, against the row's
12 mV. The 0.05 ns runs took about 2.5 times as long (convert 401 s at tt
and 405 s at ss_cold, offset 214 s a sample against 87 s, eight threads
busy). The converter benches keep their 0.5 ns step, and the pending item
bench-step is closed.

### 13.9 The converter's own transitions after the mend

`make transitions` (section 9) ran on the blocks of section 13, extracted
core.
The table below gives the DNL in endpoint LSB as converter / DNL bench /
difference (run: make transitions, build/transitions/compare.log).

| k | ss_cold | ff_hot |
|---|---|---|
| 16 | +0.031 / +0.026 / +0.005 | +0.031 / +0.033 / -0.002 |
| 17 | -0.001 / -0.002 / +0.002 | +0.015 / -0.003 / +0.018 |
| 128 | -0.313 / +0.020 / **-0.332** | +0.015 / +0.026 / -0.010 |
| 129 | +0.343 / -0.002 / **+0.345** | +0.062 / -0.003 / +0.065 |
| 240 | +0.046 / +0.026 / +0.021 | +0.062 / +0.033 / +0.029 |
| 241 | -0.016 / -0.002 / -0.014 | -0.016 / -0.003 / -0.013 |

This is attempt 2 of the pending item. ff_hot now holds (0.065 LSB, 0.158
before the mend), and ss_cold misses, because transition 128 lands 0.27 LSB
early. Transition 128 is decided by the MSB trial alone. That trial is the
only one whose plates move while the preamplifier's outputs are free: the
latch no longer strobes at h4, and the equaliser follows the latch's gated
clock, so it last ran after h0. The preamplifier saturates on X's transient
at h5 and has not recovered at the strobe at h6 at ss_cold, where its time
constant is longest.

Attempt 3 was run in a scratch copy of the tree and is not landed. The
equaliser takes CLK itself while EN is high, its first inverter a NAND with
EN, so that it also shorts the outputs from h4 until the MSB trial's plates
have settled. The latch still strobes only from h6 to h0. Sixteen inputs
from 127.60 to 128.50 LSB at ss_cold (convert, scratch copies side by side)
put transition 128 between 128.05 and 128.10 LSB with it, and between 127.70
and 127.75 LSB without it. Transitions 127 and 129 sit near +0.04 and +0.07
LSB there, so the converter's DNL at 128 would come to about +0.03 LSB.

The patch (tests/cases/transitions_attempt3/eq_every_cycle.patch) was then
applied to a clean clone of 4304364 and run there. The table below gives
`make transitions` on it as converter / DNL bench / difference in endpoint
LSB.

| k | ss_cold | ff_hot |
|---|---|---|
| 16 | +0.031 / +0.026 / +0.005 | +0.047 / +0.033 / +0.014 |
| 17 | -0.001 / -0.002 / +0.002 | -0.000 / -0.003 / +0.002 |
| 128 | +0.031 / +0.019 / +0.011 | +0.047 / +0.027 / +0.020 |
| 129 | -0.001 / -0.002 / +0.001 | +0.031 / -0.003 / +0.034 |
| 240 | +0.046 / +0.026 / +0.021 | +0.031 / +0.033 / -0.002 |
| 241 | -0.016 / -0.002 / -0.014 | -0.016 / -0.003 / -0.013 |

Both corners hold within 0.1 LSB. On the same clone convert put every code
right at tt, ss_cold and ff_hot, at 38.8 uW at tt; comparator_core made no
wrong decision, with 0.016 LSB of memory, at ss_cold and ff_hot; and
parked_blk read 9.13 nA at tt.

Attempt 3 is now the product's (commit d309ce6). The patch changed the
macro's wiring alone, while eight block benches wired the preamplifier and
latch themselves, with the equaliser on the latch's gated clock. So the
wiring now stands in one file, blocks/comparator.sp, which the macro and
every block bench include: the preamplifier takes CLK on ck and has a
supply pin of its own (preamp_blk reads its current), and the latch loses
its c2 port, which nothing reads any more. In the comparator benches EN and
DRV_EN are high, so the equaliser's edges move only by the latch buffer's
two stages. On that tree (commit 1efef3e, the same circuit as d309ce6)
`make transitions` reads, as converter / DNL bench / difference in endpoint
LSB:

| k | ss_cold | ff_hot |
|---|---|---|
| 16 | +0.031 / +0.026 / +0.005 | +0.047 / +0.033 / +0.014 |
| 17 | -0.001 / -0.002 / +0.002 | -0.000 / -0.003 / +0.002 |
| 128 | +0.031 / +0.019 / +0.011 | +0.047 / +0.027 / +0.020 |
| 129 | -0.001 / -0.002 / +0.001 | +0.031 / -0.003 / +0.034 |
| 240 | +0.046 / +0.026 / +0.021 | +0.031 / +0.033 / -0.002 |
| 241 | -0.016 / -0.002 / -0.014 | -0.016 / -0.003 / -0.013 |

Both corners hold within 0.1 LSB (worst 0.021 LSB at ss_cold, 0.034 at
ff_hot), and transitions-ss_cold leaves the pending list. On the same tree
`signoff sim signoff/quarc.toml BENCH --corner C` gave: comparator_core
0 errors with memory 0 at tt and 0.016 LSB at ss_cold; comparator_float 0
errors and memory 0 at tt; convert every code right at ss_cold (25.1 uW);
modes every single conversion right at ff_hot; parked_blk 9.13 nA at tt;
the model at tt sndr 49.63 dB, agreement 0.011 LSB; core_carries 0.027 LSB
at tt. The whole sign-off stands in the README's results, from CI.
