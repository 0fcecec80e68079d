* ==============================================================================
* comparator_core.sp
* Comparator on the real blocks: errors, flips after saturation
* ==============================================================================
* Written by tools/gen_benches.py; edit the generator, not this deck
.include ../../blocks/comparator.sp
.include ../../blocks/quarc.sp
.csparam vddv = {vdd}
.param u1 = 0.25
.param u2 = -0.25
.param u3 = 0.5
.param u4 = -0.5

* --- supplies and sources -----------------------------------------------------
vdda  vdda  0    {vdd}
vddd  vddd  0    {vdd}
vrefs vrefs 0    {vref}
rref  vrefs vref 50 $ the reference's source resistance
vcms  vcms  0    {vcm}
rcm   vcms  vcm  1k $ the mid-scale source's resistance
* inputs in LSB about code 128, one a frame, set mid-way through the frame before
vins vins 0 pwl( 0 {(128 + u1)*vref/256} 500n {(128 + u1)*vref/256} 501n {(128 + u2)*vref/256} 1000n
+ {(128 + u2)*vref/256} 1001n {(128 + u3)*vref/256} 1500n {(128 + u3)*vref/256} 1501n {(128 +
+ u4)*vref/256})
rin   vins  vin  1k $ the input source's resistance
vclks clks 0 pulse(0 {vdd} 99.500n 1n 1n 24n 50n)
rclk  clks  clk  50 $ the clock source's resistance

* --- register stand-ins -------------------------------------------------------
* codes 192 128 64 128 192 128 64 128 a frame, the register's table
vp_rst p_rst 0 pwl( 0n {vdd} 150n {vdd} 151n 0 575n 0 576n {vdd} 650n {vdd} 651n 0 1075n 0 1076n
+ {vdd} 1150n {vdd} 1151n 0 1575n 0 1576n {vdd} 1650n {vdd} 1651n 0)
vp_ry p_ry 0 pwl( 0n {vdd} 125n {vdd} 126n 0 575n 0 576n {vdd} 625n {vdd} 626n 0 1075n 0 1076n {vdd}
+ 1125n {vdd} 1126n 0 1575n 0 1576n {vdd} 1625n {vdd} 1626n 0)
vp_de p_de 0 pwl( 0n 0 175n 0 176n {vdd} 600n {vdd} 601n 0 675n 0 676n {vdd} 1100n {vdd} 1101n 0
+ 1175n 0 1176n {vdd} 1600n {vdd} 1601n 0 1675n 0 1676n {vdd})
vp_sa p_sa 0 pwl( 0n 0 100n 0 101n {vdd} 150n {vdd} 151n 0 600n 0 601n {vdd} 650n {vdd} 651n 0 1100n
+ 0 1101n {vdd} 1150n {vdd} 1151n 0 1600n 0 1601n {vdd} 1650n {vdd} 1651n 0)
vp_b7 p_b7 0 pwl( 0n 0 125n 0 126n {vdd} 275n {vdd} 276n 0 325n 0 326n {vdd} 475n {vdd} 476n 0 525n 0
+ 526n {vdd} 775n {vdd} 776n 0 825n 0 826n {vdd} 975n {vdd} 976n 0 1025n 0 1026n {vdd} 1275n {vdd}
+ 1276n 0 1325n 0 1326n {vdd} 1475n {vdd} 1476n 0 1525n 0 1526n {vdd} 1775n {vdd} 1776n 0 1825n 0
+ 1826n {vdd} 1975n {vdd} 1976n 0 2025n 0 2026n {vdd})
vp_b6 p_b6 0 pwl( 0n 0 125n 0 126n {vdd} 225n {vdd} 226n 0 275n 0 276n {vdd} 325n {vdd} 326n 0 375n 0
+ 376n {vdd} 425n {vdd} 426n 0 475n 0 476n {vdd} 525n {vdd} 526n 0 625n 0 626n {vdd} 725n {vdd} 726n
+ 0 775n 0 776n {vdd} 825n {vdd} 826n 0 875n 0 876n {vdd} 925n {vdd} 926n 0 975n 0 976n {vdd} 1025n
+ {vdd} 1026n 0 1125n 0 1126n {vdd} 1225n {vdd} 1226n 0 1275n 0 1276n {vdd} 1325n {vdd} 1326n 0 1375n
+ 0 1376n {vdd} 1425n {vdd} 1426n 0 1475n 0 1476n {vdd} 1525n {vdd} 1526n 0 1625n 0 1626n {vdd} 1725n
+ {vdd} 1726n 0 1775n 0 1776n {vdd} 1825n {vdd} 1826n 0 1875n 0 1876n {vdd} 1925n {vdd} 1926n 0 1975n
+ 0 1976n {vdd} 2025n {vdd} 2026n 0)
vp_b5 p_b5 0 pwl( 0n 0)
vp_b4 p_b4 0 pwl( 0n 0)
vp_b3 p_b3 0 pwl( 0n 0)
vp_b2 p_b2 0 pwl( 0n 0)
vp_b1 p_b1 0 pwl( 0n 0)
vp_b0 p_b0 0 pwl( 0n 0)
* the register's output stage, the kit's buf_2 on VDDD
xbuf_rst p_rst 0 0 vddd vddd rst_top sky130_fd_sc_hd__buf_2
xbuf_ry p_ry 0 0 vddd vddd rst_y sky130_fd_sc_hd__buf_2
xbuf_de p_de 0 0 vddd vddd drv_en sky130_fd_sc_hd__buf_2
xbuf_sa p_sa 0 0 vddd vddd samp sky130_fd_sc_hd__buf_2
xbuf_b7 p_b7 0 0 vddd vddd b7 sky130_fd_sc_hd__buf_2
xbuf_b6 p_b6 0 0 vddd vddd b6 sky130_fd_sc_hd__buf_2
xbuf_b5 p_b5 0 0 vddd vddd b5 sky130_fd_sc_hd__buf_2
xbuf_b4 p_b4 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2
xbuf_b3 p_b3 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xbuf_b2 p_b2 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
xbuf_b1 p_b1 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
xbuf_b0 p_b0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2

* --- macro --------------------------------------------------------------------
xq vin vref vcm clk vdda samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 cmp vdda 0 quarc
ccmp cmp 0 5f $ estimated wire to the register's input

* --- analysis -----------------------------------------------------------------
.control
set num_threads=1
set bad = 0
let vh = vddv/2
save v(cmp)
* Make vectors that live across runs here: they land in the const plot.
let lo = vector(2)*0 - 1
let hi = vector(2)*0 + 1
let errs = 0
* --- 1. errors: each frame's four small decisions against its saturating ones
* Steps up to 0.1 ns: at 0.5 ns a 0.25 LSB decision is lost (design notes, section 13.8).
tran 0.05n 2100n 0 0.1n
let rd0 = vector(8)
let rd1 = vector(8)
let rd2 = vector(8)
let rd3 = vector(8)
let q = -100
meas tran q find v(cmp) at=237.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd0[0] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=287.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd0[1] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=337.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd0[2] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=387.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd0[3] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=437.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd0[4] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=487.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd0[5] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=537.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd0[6] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=587.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd0[7] = q gt vh
else
  set bad = 1
end
* frame 1, input 128 + 0.25 LSB: keeps the trial, as at code 64
if rd0[0] eq rd0[2]
  echo "frame 1: codes 192 and 64 decided alike"
  set bad = 1
end
if rd0[1] ne rd0[2]
  let errs = errs + 1
end
if rd0[3] ne rd0[2]
  let errs = errs + 1
end
if rd0[5] ne rd0[2]
  let errs = errs + 1
end
if rd0[7] ne rd0[2]
  let errs = errs + 1
end
let q = -100
meas tran q find v(cmp) at=737.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd1[0] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=787.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd1[1] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=837.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd1[2] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=887.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd1[3] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=937.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd1[4] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=987.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd1[5] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1037.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd1[6] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1087.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd1[7] = q gt vh
else
  set bad = 1
end
* frame 2, input 128 - 0.25 LSB: drops it, as at code 192
if rd1[0] eq rd1[2]
  echo "frame 2: codes 192 and 64 decided alike"
  set bad = 1
end
if rd1[1] ne rd1[0]
  let errs = errs + 1
end
if rd1[3] ne rd1[0]
  let errs = errs + 1
end
if rd1[5] ne rd1[0]
  let errs = errs + 1
end
if rd1[7] ne rd1[0]
  let errs = errs + 1
end
let q = -100
meas tran q find v(cmp) at=1237.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd2[0] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1287.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd2[1] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1337.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd2[2] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1387.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd2[3] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1437.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd2[4] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1487.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd2[5] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1537.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd2[6] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1587.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd2[7] = q gt vh
else
  set bad = 1
end
* frame 3, input 128 + 0.5 LSB: keeps the trial, as at code 64
if rd2[0] eq rd2[2]
  echo "frame 3: codes 192 and 64 decided alike"
  set bad = 1
end
if rd2[1] ne rd2[2]
  let errs = errs + 1
end
if rd2[3] ne rd2[2]
  let errs = errs + 1
end
if rd2[5] ne rd2[2]
  let errs = errs + 1
end
if rd2[7] ne rd2[2]
  let errs = errs + 1
end
let q = -100
meas tran q find v(cmp) at=1737.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd3[0] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1787.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd3[1] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1837.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd3[2] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1887.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd3[3] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1937.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd3[4] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=1987.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd3[5] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=2037.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd3[6] = q gt vh
else
  set bad = 1
end
let q = -100
meas tran q find v(cmp) at=2087.500n > /dev/null
if (q gt -99) and ((q lt 0.1*vddv) or (q gt 0.9*vddv))
  let rd3[7] = q gt vh
else
  set bad = 1
end
* frame 4, input 128 - 0.5 LSB: drops it, as at code 192
if rd3[0] eq rd3[2]
  echo "frame 4: codes 192 and 64 decided alike"
  set bad = 1
end
if rd3[1] ne rd3[0]
  let errs = errs + 1
end
if rd3[3] ne rd3[0]
  let errs = errs + 1
end
if rd3[5] ne rd3[0]
  let errs = errs + 1
end
if rd3[7] ne rd3[0]
  let errs = errs + 1
end
destroy all
* --- 2. flip points by bisection, two frames a step: decision 2 of frame 1
* (after code 192) and decision 4 of frame 2 (after code 64), each on its own
* input. A decision that keeps the trial, as code 64 does, lies above its flip.
let st = 0
while st < 7
  let m1 = (lo[0] + hi[0])/2
  let m2 = (lo[1] + hi[1])/2
  alterparam u1 = $&m1
  alterparam u2 = $&m2
  reset
  tran 0.05n 1100n 0 0.1n
  let j = 0
  while j < 2
    let tr = 2.8750e-07 + j*6.0000e-07
    let tk = 3.3750e-07 + j*5.0000e-07
    let q = -100
    let qk = -100
    meas tran q find v(cmp) at=$&tr > /dev/null
    meas tran qk find v(cmp) at=$&tk > /dev/null
    if (q lt -99) or (qk lt -99) or ((q gt 0.1*vddv) and (q lt 0.9*vddv))
      echo "undecided cmp in bisection step $&st, flip $&j"
      set bad = 1
    end
    let mid = (lo[j] + hi[j])/2
    if (q gt vh) eq (qk gt vh)
      let hi[j] = mid
    else
      let lo[j] = mid
    end
    let j = j + 1
  end
  destroy all
  let st = st + 1
end
if (lo[0] le -1) or (lo[1] le -1) or (hi[0] ge 1) or (hi[1] ge 1)
  echo "a flip point lies outside -1 ... +1 LSB"
  set bad = 1
end
if $bad > 0
  echo "failed measurements"
  quit 1
end
let flip = (lo + hi)/2
let fa = flip[0]
let fb = flip[1]
echo "core_errors = $&errs"
echo "core_flip_after192 = $&fa"
echo "core_flip_after64 = $&fb"
.endc
.end
