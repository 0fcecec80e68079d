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


## Corners at their crossings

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
  Open for the lead: either the bench judges the drivers on the bottom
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
