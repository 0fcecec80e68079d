* ==============================================================================
* comparator_steps.sp
* Preamplifier and latch: decisions after saturation (R4)
* ==============================================================================
.param lsb = 4.6875m
* supplies, mid-scale on inp
vdda vdda 0   {vdd}
vcms vcms 0   {vcm}
rcm  vcms vcm 1k
* X's steps, +-64 and +-0.25 LSB
vxs xs 0 pwl(0 {vcm} 25n {vcm+0*lsb} 26n {vcm+64*lsb} 75n {vcm+64*lsb} 76n {vcm+0.25*lsb}
+ 125n {vcm+0.25*lsb} 126n {vcm+0.25*lsb} 175n {vcm+0.25*lsb} 176n {vcm+0.25*lsb}
+ 225n {vcm+0.25*lsb} 226n {vcm+64*lsb} 275n {vcm+64*lsb} 276n {vcm-0.25*lsb}
+ 325n {vcm-0.25*lsb} 326n {vcm-0.25*lsb} 375n {vcm-0.25*lsb} 376n {vcm-0.25*lsb}
+ 425n {vcm-0.25*lsb} 426n {vcm-64*lsb} 475n {vcm-64*lsb} 476n {vcm-0.25*lsb}
+ 525n {vcm-0.25*lsb} 526n {vcm-0.25*lsb} 575n {vcm-0.25*lsb} 576n {vcm-0.25*lsb}
+ 625n {vcm-0.25*lsb} 626n {vcm-64*lsb} 675n {vcm-64*lsb} 676n {vcm+0.25*lsb}
+ 725n {vcm+0.25*lsb} 726n {vcm+0.25*lsb} 775n {vcm+0.25*lsb} 776n {vcm+0.25*lsb})
* Drive both inputs alike: with xr floating and X driven, 6 of 16
* decisions go wrong (design notes, section 7).
rx xs x 4.3k $ with cx and pX: tau_X = 2.8 ns, the drivers' settling
xcx x   0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.59 pF: the array's 17 C0 on X
xcr vcm 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.59 pF: X's mirror on the reference input (in cdac_core)
* clock and the comparator
vclk clks 0   pulse(0 {vdd} 50n 1n 1n 24n 50n)
rclk clks clk 50
.include ../../blocks/comparator.sp
xcmp vcm x clk vdda vdda 0 cmp vdda vdda 0 comparator
ccmp cmp  0   5f $ estimated wire to the register's input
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
* decisions, read mid CLK-low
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
  meas tran vp find v(xcmp.pa_p) at=$&tc > /dev/null
  meas tran vn find v(xcmp.pa_n) at=$&tc > /dev/null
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
* in-circuit gain, settled decisions
let g = ((vds[7] - vds[3]) + (vds[11] - vds[15]))/2/(0.5*lsbv)
if g le 0
  set bad = 1
end
* recovery residual, LSB at the input (design notes, section 12.7)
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
* X's own residual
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
* figures
echo "comp_errors = $&errs"
echo "comp_recovery_lsb = $&rmax"
echo "comp_gain = $&g"
echo "comp_x_lsb = $&xmax"
.endc
.end
