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
sources at h4, and the charge that Y holds (taken at h3) carries only what
cancels. The LSB side's share of the input (1/16) is then taken 25 ns
earlier than the rest: a linear aperture offset (15/16 sin wt + 1/16
sin w(t - 25 ns) is one sine), no distortion, and nothing at DC. With it:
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

## 6. Design failures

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
