* ==============================================================================
* comparator_float.sp
* Comparator on floating inputs, mirror mismatch swept
* ==============================================================================
* bench method and figures (design notes, section 9)
.csparam vddv = {vdd}
.param lsbv = {vref/256}
* kin = (17/16)(16.875 + pX)/(17 + pX) at pX = 2.2 C0
.param kin = 1.0556
.param dvb = {lsbv/kin}
.param vb0 = {vcm}
* dcx = (C_X - C_xr)/C_X
.param dcx = 0
* full = 0: the matched point alone, the row's run
.param full = 1
.csparam fullv = {full}
* xr's unit length for the sweep
.param dwu = {sw_cap_mim_dw*1e6}
.param lxr = {(1-dcx)*(4+dwu)-dwu}
* decision inputs, LSB
.param u1 = 64
.param u2 = 0.25
.param u3 = 64
.param u4 = -0.25
.param u5 = -64
.param u6 = -0.25
.param u7 = -64
.param u8 = 0.25
.param u9 = 64
.param u10 = 0.5
.param u11 = 64
.param u12 = -0.5
.param u13 = -64
.param u14 = -0.5
.param u15 = -64
.param u16 = 0.5
* supplies, mid-scale, clock
vdda  vdda 0   {vdd}
vddd  vddd 0   {vdd}
vcms  vcms 0   {vcm}
rcm   vcms vcm 1k $ the mid-scale source's resistance
vclks clks 0   pulse(0 {vdd} 50n 1n 1n 24n 50n)
rclk  clks clk 50 $ the clock source's resistance
* RST_TOP, through buf_2 as from the register
vrst p_rst 0 pwl(0 {vdd} 100.7n {vdd} 100.9n 0 525.7n 0 525.9n {vdd} 600.7n {vdd} 600.9n 0)
xbrst p_rst 0 0 vddd vddd rst_top sky130_fd_sc_hd__buf_2
* RST_Y and DRV_EN, as from the register: the latch strobes h6 ... h0
vry p_ry 0 pwl(0 {vdd} 75.7n {vdd} 75.9n 0 525.7n 0 525.9n {vdd} 575.7n {vdd} 575.9n 0)
xbry p_ry 0 0 vddd vddd rst_y sky130_fd_sc_hd__buf_2
vde p_de 0 pwl(0 0 125.7n 0 125.9n {vdd} 550.7n {vdd} 550.9n 0 625.7n 0 625.9n {vdd})
xbde p_de 0 0 vddd vddd drv_en sky130_fd_sc_hd__buf_2
* driver-like source on X's bottom plates
vbs bs 0 pwl(0 {vb0} 127n {vb0} 128n {vb0+u1*dvb} 177n {vb0+u1*dvb} 178n {vb0+u2*dvb}
+ 227n {vb0+u2*dvb} 228n {vb0+u3*dvb} 277n {vb0+u3*dvb} 278n {vb0+u4*dvb}
+ 327n {vb0+u4*dvb} 328n {vb0+u5*dvb} 377n {vb0+u5*dvb} 378n {vb0+u6*dvb}
+ 427n {vb0+u6*dvb} 428n {vb0+u7*dvb} 477n {vb0+u7*dvb} 478n {vb0+u8*dvb}
+ 552n {vb0+u8*dvb} 553n {vb0} 627n {vb0} 628n {vb0+u9*dvb}
+ 677n {vb0+u9*dvb} 678n {vb0+u10*dvb} 727n {vb0+u10*dvb} 728n {vb0+u11*dvb}
+ 777n {vb0+u11*dvb} 778n {vb0+u12*dvb} 827n {vb0+u12*dvb} 828n {vb0+u13*dvb}
+ 877n {vb0+u13*dvb} 878n {vb0+u14*dvb} 927n {vb0+u14*dvb} 928n {vb0+u15*dvb}
+ 977n {vb0+u15*dvb} 978n {vb0+u16*dvb})
* drivers' output resistance by corner
.param rdrv = {vdd < 1.75 ? 550 : (vdd > 1.85 ? 210 : 295)}
rbs bs  bpx {rdrv} $ drivers' output resistance
cbj bpx 0   0.2p   $ drivers' and sampler's junctions, 0.19 ... 0.23 pF
cwb bpx 0   17.5f  $ X groups' plate wiring, pre-layout estimate
* --- X and xr -----------------------------------------------------------------
* X: 17 units, top plate (c0) on x
xcx_0  x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X's 17 units, each its own instance
xcx_1  x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_2  x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_3  x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_4  x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_5  x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_6  x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_7  x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_8  x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_9  x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_10 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_11 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_12 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_13 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_14 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_15 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_16 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
cwx x 0 3f $ X's wiring estimate: C_X 0.5 % above C_xr at dcx = 0
* xr: X's mirror, scaled by (1 - dcx)
xcr_0  xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ X's mirror, scaled for the sweep
xcr_1  xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_2  xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_3  xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_4  xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_5  xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_6  xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_7  xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_8  xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_9  xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_10 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_11 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_12 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_13 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_14 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_15 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_16 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
* --- resets and comparator ----------------------------------------------------
* Include topsw by the deck folder's path: it is no cell of its own, and
* signoff searches that folder first.
.include ../../blocks/topsw.sp
* the X reset and its replica
xrstx x  vcm rst_top vdda 0 topsw w=3 $ the X reset of cdac_core
xrstr xr vcm rst_top vdda 0 topsw w=3 $ its replica on xr
* the comparator
.include ../../blocks/comparator.sp
xcmp xr x clk vdda drv_en rst_y cmp vdda vdda 0 comparator
ccmp cmp 0 5f $ estimated wire to the register's input
.control
set num_threads=1
set bad = 0
let vh = vddv/2
save v(cmp) v(rst_top) v(x) v(xr) v(vcm)
* sweep points
let dvals = vector(5)
let dvals[0] = -0.10
let dvals[1] = -0.05
let dvals[2] = 0
let dvals[3] = 0.05
let dvals[4] = 0.10
* error run's inputs, LSB
let useq = vector(16)
let useq[0] = 64
let useq[1] = 0.25
let useq[2] = 64
let useq[3] = -0.25
let useq[4] = -64
let useq[5] = -0.25
let useq[6] = -64
let useq[7] = 0.25
let useq[8] = 64
let useq[9] = 0.5
let useq[10] = 64
let useq[11] = -0.5
let useq[12] = -64
let useq[13] = -0.5
let useq[14] = -64
let useq[15] = 0.5
let rerr = vector(5)
let rfirst = vector(5)
let rpos = vector(5)
let rneg = vector(5)
* Make vectors that live across runs here, before any analysis: they land
* in the const plot, which `destroy all` keeps.
let errs = 0
let lo = vector(3)*0
let hi = vector(3)*0
let flip = vector(3)*0
let etotal = 0
let ematched = -1
set tags = ( m10 m5 0 p5 p10 )
* full = 0: the matched point alone
let ip0 = 0
let ip1 = 5
if fullv = 0
  let ip0 = 2
  let ip1 = 3
end
let ip = ip0
while ip < ip1
  let dval = dvals[ip]
  alterparam dcx = $&dval
  * --- 1. decision errors, two conversions ------------------------------------
  let k = 0
  while k < 16
    let uk = useq[k]
    let kk = k + 1
    alterparam u$&kk = $&uk
    let k = k + 1
  end
  reset
  tran 0.02n 1040n
  * the mirror's scaling, from the devices
  let cx0 = @c.xcx_0.c1[capacitance]
  let cr0 = @c.xcr_0.c1[capacitance]
  let cratio = cr0/cx0
  if abs(cratio - (1 - dval)) > 1e-6
    echo "C_xr/C_X is $&cratio, set point 1 - $&dval"
    set bad = 1
  end
  * checks: RST_TOP edges, X and xr at VCM
  let nr = 1
  while nr <= 2
    let tf = -1
    meas tran tf when v(rst_top)=$&vh fall=$&nr > /dev/null
    let tedge = 100.5e-9 + (nr - 1)*500e-9
    if tf < tedge or tf > tedge + 3e-9
      echo "RST_TOP fall $&nr at $&tf"
      set bad = 1
    end
    let tb = tedge - 1e-9
    let vx = -100
    let vr = -100
    let vc = -100
    meas tran vx find v(x) at=$&tb > /dev/null
    meas tran vr find v(xr) at=$&tb > /dev/null
    meas tran vc find v(vcm) at=$&tb > /dev/null
    let ex = vx - vc
    let er = vr - vc
    if vx < -99 or vr < -99 or vc < -99 or abs(ex) > 2e-3 or abs(er) > 2e-3
      echo "top plates off VCM at the end of reset $&nr: x $&ex, xr $&er"
      set bad = 1
    end
    let nr = nr + 1
  end
  let errs = 0
  let k = 0
  while k < 16
    let kk = k + 1
    let tr = 100.5e-9 + 50e-9*kk + 37.5e-9
    if kk > 8
      let tr = tr + 100e-9
    end
    let q = -100
    meas tran q find v(cmp) at=$&tr > /dev/null
    if q < -99
      set bad = 1
    end
    let want = useq[k] lt 0
    let decided = (q lt 0.1*vddv) or (q gt 0.9*vddv)
    let bit = q gt vh
    if (decided eq 0) or (bit ne want)
      let errs = errs + 1
    end
    let k = k + 1
  end
  destroy all
  * --- 2. flip points by bisection: first, pos, neg ---------------------------
  let lo = lo*0 - 1
  let hi = hi*0 + 1
  let st = 0
  while st < 7
    let ma = (lo[0] + hi[0])/2
    let mb = (lo[1] + hi[1])/2
    let mc = (lo[2] + hi[2])/2
    alterparam u1 = $&ma
    alterparam u2 = 64
    alterparam u3 = $&mb
    alterparam u4 = -64
    alterparam u5 = $&mc
    reset
    tran 0.02n 390n
    let j = 0
    while j < 3
      let tr = 100.5e-9 + 50e-9*(2*j + 1) + 37.5e-9
      let q = -100
      meas tran q find v(cmp) at=$&tr > /dev/null
      if q < -99
        set bad = 1
      end
      if (q gt 0.1*vddv) and (q lt 0.9*vddv)
        echo "undecided cmp in bisection step $&st, place $&j"
        set bad = 1
      end
      let mid = (lo[j] + hi[j])/2
      if q gt vh
        let lo[j] = mid
      else
        let hi[j] = mid
      end
      let j = j + 1
    end
    destroy all
    let st = st + 1
  end
  let flip = (lo + hi)/2
  if (lo[0] le -1) or (lo[1] le -1) or (lo[2] le -1) or (hi[0] ge 1) or (hi[1] ge 1) or (hi[2] ge 1)
    echo "a flip point lies outside -1 ... +1 LSB at dcx $&dval: lo $&lo, hi $&hi"
    set bad = 1
  end
  echo "point dcx $&dval: errors $&errs, flips $&flip"
  let rerr[ip] = errs
  let rfirst[ip] = flip[0]
  let rpos[ip] = flip[1]
  let rneg[ip] = flip[2]
  let etotal = etotal + errs
  if dval eq 0
    let ematched = errs
  end
  let ip = ip + 1
end
if ematched < 0
  set bad = 1
end
if $bad > 0
  echo "failed measurements"
  quit 1
end
let ip = ip0
while ip < ip1
  let i1 = ip + 1
  set tag = $tags[$&i1]
  let e = rerr[ip]
  let f0 = rfirst[ip]
  let f1 = rpos[ip]
  let f2 = rneg[ip]
  echo "float_errors_$tag = $&e"
  echo "float_flip_first_$tag = $&f0"
  echo "float_flip_pos_$tag = $&f1"
  echo "float_flip_neg_$tag = $&f2"
  let ip = ip + 1
end
echo "float_errors_matched = $&ematched"
echo "float_errors_total = $&etotal"
.endc
.end
