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
  - Y path: no ceiling (section 2 below): an error left on Y cancels.
  A larger unit would need proportionally wider switches; 4 um is both
  the floor and comfortably inside the ceiling, so it stays.

## 2. Y's reset error cancels (the second review's case S2)

With x, y the top plates less VCM, and ex, ey what is left on them at the
sampling instant, the charge on each plate from the sampling instant on is

    X:  (15 + Cb + pX) x - Cb y = S_M - 15 VIN + (15 + Cb + pX) ex - Cb ey
    Y:  (30 + Cb + pY) y - Cb x = S_L - 16 VIN + (30 + Cb + pY) ey - Cb ex

Solving Y for y and putting it into X, the terms in ey are - Cb ey on each
side: they cancel exactly, for any pY and Cb. Y sampled with an error is a
Y whose reference moved; the bridge carries the same difference at the
decision as at the sampling instant. So tau_Y = (1 kOhm + R_Y) * 32 C0
(61 ns at ss_cold with the minimum switch's 50 kOhm, run: topsw_blk,
ss_cold) costs no accuracy to first order; only the junction's voltage
dependence on Y remains (0.02 LSB line of the budget). ex does not cancel:
it reaches the input as ex (17 + pX - Cb^2/(32 + pY))/16, which is why X
has a wider reset. The convert bench at ss_cold, largest input steps first,
is the run that shows it.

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
pX: the preamplifier's gate (W L = 12 um2 a device, about 100 fF with
overlap), the X reset's junctions (w = 3 um, about 6 fF), the X wiring
(3 fF): about 110 fF = 3.2 C0, a factor 1.25.
- Pair: pfet Avt 5.856 mV um over sqrt(12 um2 x 8)... see the preamp block's
  comments; 1 sigma about 2 mV, 3 sigma 6 mV at the pair, 7.5 mV at the input.
- Loads (res_high_po, w = 0.69, l = 40) and the latch, divided by the
  preamplifier gain (>= 6): below 1 mV 3 sigma at the input.
- Injection from the X and Y resets: equal N and P widths cancel to first
  order; mean <= 1 mV.
Root-sum-square of the random terms plus the mean: about 8.6 mV <= 12 mV,
margin 3.4 mV >= 1.5 mV. The offset bench (30 samples) measures it.

## 5. Bench budgets in conversions (R10)

One conversion is 500 ns; the time of one whole-converter conversion on this
machine is recorded below with the bench budgets.

## 6. Design failures

- X reset too slow (topsw). Symptom: tau_X 13.5 ns at ss_cold with the X
  reset at w = 0.84 um. Cause: the complementary switch at VCM = 0.6 V is
  near both thresholds at 1.7 V, -40 C. Fix: w = 3 um (5.4 kOhm, 4.7 ns);
  pX grows, which costs only offset attenuation.
