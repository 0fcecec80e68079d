comparator: preamplifier and latch: decisions after saturation (R4)
* The preamplifier driving the latch. Stand-ins, not the converter: inp is
* VCM through 1 kOhm and X is driven resistively (below), where in the
* converter both inputs float on about 0.6 pF (X behind the array, xr behind
* the replica of the X reset), so that the latch's kickback is common mode.
* A mixed version (xr floating, X driven) makes 6 wrong decisions of 16 at
* tt and ss_cold: the kick must meet equal impedances. The converter benches
* (convert, sine) judge the real pair. Here inp is VCM through 1 kOhm onto a
* kit MIM of X's mirror's size; inn is X, driven from a pwl source through 4.3 kOhm onto
* 17 C0 = 0.585 pF (the array's capacitance on X) plus the preamplifier's
* own input (pX, 66 to 69 fF small-signal over the corners): tau_X =
* 4.3 kOhm x 0.653 pF = 2.8 ns, the drivers' settling budget (0.05 LSB
* from 64 LSB in 20 ns), so the figure is the preamplifier in cascade with
* the drivers. CLK 0/vdd at 20 MHz,
* 1 ns edges, through 50 Ohm: the latch evaluates while CLK is high
* (rising every 50 ns from 50 ns). X changes at CLK falling (1 ns edges) and
* is decided at the next CLK rising, as in a conversion. x = X - VCM in
* LSB (4.6875 mV), one a decision:
*   k   0   1     2     3     4   5     6     7     8   9     10    11
*   x  +64 +0.25 +0.25 +0.25 +64 -0.25 -0.25 -0.25 -64 -0.25 -0.25 -0.25
*   k  12  13    14    15
*   x  -64 +0.25 +0.25 +0.25
* so each small input follows a full saturation on its own side (k 1, 9)
* and on the other side (k 5, 13), then holds for two more decisions.
* The right decision is cmp = 1 when x < 0 (keep the trial bit when
* X < VCM), read in the middle of the CLK-low half after it.
* Recovery: the preamplifier's differential output at the CLK pin's
* rising crossing of vdd/2 (the strobe) at k = 1, 5, 9, 13, less its value
* two decisions later with the same input (k = 3, 7, 11, 15: settled),
* divided by the in-circuit gain (from those settled values at +-0.25 LSB),
* in LSB at the input.
* Prints: comp_errors (wrong decisions of 16), comp_recovery_lsb (largest
* magnitude of the recovery residual), comp_gain (in-circuit gain at the
* strobe), comp_x_lsb (X's own distance from its settled value at the same
* strobes, the drivers' share of the residual, for information).
.param lsb = 4.6875m
vdda vdda 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 1k
vxs xs 0 pwl(0 {vcm} 25n {vcm+0*lsb} 26n {vcm+64*lsb} 75n {vcm+64*lsb} 76n {vcm+0.25*lsb}
+ 125n {vcm+0.25*lsb} 126n {vcm+0.25*lsb} 175n {vcm+0.25*lsb} 176n {vcm+0.25*lsb}
+ 225n {vcm+0.25*lsb} 226n {vcm+64*lsb} 275n {vcm+64*lsb} 276n {vcm-0.25*lsb}
+ 325n {vcm-0.25*lsb} 326n {vcm-0.25*lsb} 375n {vcm-0.25*lsb} 376n {vcm-0.25*lsb}
+ 425n {vcm-0.25*lsb} 426n {vcm-64*lsb} 475n {vcm-64*lsb} 476n {vcm-0.25*lsb}
+ 525n {vcm-0.25*lsb} 526n {vcm-0.25*lsb} 575n {vcm-0.25*lsb} 576n {vcm-0.25*lsb}
+ 625n {vcm-0.25*lsb} 626n {vcm-64*lsb} 675n {vcm-64*lsb} 676n {vcm+0.25*lsb}
+ 725n {vcm+0.25*lsb} 726n {vcm+0.25*lsb} 775n {vcm+0.25*lsb} 776n {vcm+0.25*lsb})
rx xs x 4.3k $ with cx and pX: tau_X = 2.8 ns
xcx x 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.59 pF: the array's 17 C0 on X
xcr vcm 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.59 pF: X's mirror on the reference input (in cdac_core)
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 24n 50n)
rclk clks clk 50
xpre vcm x pa_p pa_n vdda 0 preamp
xlat pa_p pa_n clk cmp vdda 0 latch
ccmp cmp 0 5f $ estimated wire to the register's input
.control
set num_threads=1
set bad = 0
tran 0.02n 890n
let vh = v(vdda)[0]/2
let lsbv = 4.6875e-3
* x of each decision, in LSB
let xs = vector(16)
let xs[0] = 64
let xs[1] = 0.25
let xs[2] = 0.25
let xs[3] = 0.25
let xs[4] = 64
let xs[5] = -0.25
let xs[6] = -0.25
let xs[7] = -0.25
let xs[8] = -64
let xs[9] = -0.25
let xs[10] = -0.25
let xs[11] = -0.25
let xs[12] = -64
let xs[13] = 0.25
let xs[14] = 0.25
let xs[15] = 0.25
let errs = 0
let vds = vector(16)
let vxs = vector(16)
let k = 0
while k < 16
  let kr = k + 1
  let tc = -1
  meas tran tc when v(clk)=$&vh rise=$&kr > /dev/null
  if tc < 0
    set bad = 1
  end
  let vp = -100
  let vn = -100
  meas tran vp find v(pa_p) at=$&tc > /dev/null
  meas tran vn find v(pa_n) at=$&tc > /dev/null
  if vp < -99 or vn < -99
    set bad = 1
  end
  let vds[k] = vp - vn
  let vx = -100
  meas tran vx find v(x) at=$&tc > /dev/null
  if vx < -99
    set bad = 1
  end
  let vxs[k] = vx
  let tr = tc + 37.5n
  let q = -1
  meas tran q find v(cmp) at=$&tr > /dev/null
  if q < -0.5
    set bad = 1
  end
  let bit = q gt vh
  let want = xs[k] lt 0
  if bit ne want
    let errs = errs + 1
  end
  let k = k + 1
end
* in-circuit gain from the settled decisions at +-0.25 LSB (vd = -G x)
let g = ((vds[7] - vds[3]) + (vds[11] - vds[15]))/2/(0.5*lsbv)
if g le 0
  set bad = 1
end
let r1 = abs(vds[1] - vds[3])/g/lsbv
let r5 = abs(vds[5] - vds[7])/g/lsbv
let r9 = abs(vds[9] - vds[11])/g/lsbv
let r13 = abs(vds[13] - vds[15])/g/lsbv
let rmax = r1
if r5 > rmax
  let rmax = r5
end
if r9 > rmax
  let rmax = r9
end
if r13 > rmax
  let rmax = r13
end
let x1 = abs(vxs[1] - vxs[3])
let x5 = abs(vxs[5] - vxs[7])
let x9 = abs(vxs[9] - vxs[11])
let x13 = abs(vxs[13] - vxs[15])
let xmax = x1
if x5 > xmax
  let xmax = x5
end
if x9 > xmax
  let xmax = x9
end
if x13 > xmax
  let xmax = x13
end
let xmax = xmax/lsbv
if $bad > 0
  echo "failed measurements"
  quit 1
end
echo "comp_errors = $&errs"
echo "comp_recovery_lsb = $&rmax"
echo "comp_gain = $&g"
echo "comp_x_lsb = $&xmax"
.endc
.end
