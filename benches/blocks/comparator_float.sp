comparator_float: the comparator with both inputs floating on kit MIMs, C_X - C_xr swept (design review R13)
* The preamplifier and latch in their real input configuration. X (the
* preamplifier's inn) floats on 17 units of cap_mim_m3_1 (4 x 4 um, as in
* cdac_core), whose bottom plates a driver-like source moves; xr (inp)
* floats on X's mirror, 17 units with their bottom plates on vssa. Both are
* reset to VCM (1 kOhm source) by topsw w=3, the X reset and its replica,
* on one RST_TOP; RST_TOP falls at a CLK rising edge, as at h4 (the
* sampling instant, while the latch strobes), so the strobe's kickback and
* the resets' charge meet the two inputs as in the converter.
*
* Timing (QUARC architecture, section 3): CLK 20 MHz, 0/vdd, 1 ns edges,
* through 50 Ohm; the latch evaluates while CLK is high. RST_TOP and the
* bottom-plate moves come as the register's do: RST_TOP from a pwl source
* that starts its 0.2 ns edge 0.2 ns after CLK's mid-crossing (the
* register's adc_bridge, d_cosim and dac_bridge delays), through the kit's
* buf_2 on VDDD; it rises at h1 (CLK falling), falls at h4 (CLK rising).
* The bottom plates move 2 ns after each CLK falling edge (h5, h7, ...:
* the register's new trial through buf_2 and the drivers' predrive) with a
* 1 ns edge, through the drivers' output resistance at the corner and onto
* the drivers' and sampler's junctions (below): the kick of the latch's
* strobe meets X through that impedance, xr through vssa.
* Stand-in, stated: the drivers and the sampler are not in this deck. X's
* plates hang on a pwl source through the drivers' output resistance and an
* ideal capacitor for their junctions, both from a scratch AC run of those
* blocks, and X and xr are kit MIM units, not the drawn core. The real
* drivers, sampler and extracted core meet the comparator in the converter
* decks (convert, sine, offset, transitions); this bench on them is still
* to be built (signoff/pending, comparator-float-standin). At h2 they return to
* their sampled level (the sampler tracking VIN = VCM). Each conversion:
* reset to h4, eight decisions at h6, h8, ..., h20, read in the middle of
* the CLK-low half after each (as the register reads CMP at CLK falling,
* with margin).
*
* The input u, in LSB (4.6875 mV) at the converter's input: the bottom
* plates move by u * LSB / kin, with kin = (17/16)(16.875 + pX)/(17 + pX)
* = 1.0556 at pX = 2.2 C0 (QUARC architecture, section 2: in the converter
* 16 units of input charge reach X over 16.875 + pX, here 17 over 17 + pX;
* pX from the design notes, section 4; 0.5 C0 more or less moves kin by
* 0.02 %). u > 0 puts X above VCM: the right decision is cmp = 0; u < 0
* gives cmp = 1 (keep the trial bit when X < VCM).
*
* Mismatch: dcx = (C_X - C_xr)/C_X over the MIM units, swept -10, -5, 0,
* +5, +10 %: xr's 17 units each get l = (1 - dcx)(4 + dw) - dw with w = 4
* (dw: the kit's plate-edge growth sw_cap_mim_dw at the corner; the kit's
* MIM is sw_cap_mim_ca (w + dw)(l + dw)), so C_xr = (1 - dcx) C_X exactly.
* Nominal devices (no mismatch samples).
*
* At each point:
* 1. Decision errors: two conversions, 16 decisions, u =
*      +64 +0.25 +64 -0.25 -64 -0.25 -64 +0.25
*      +64 +0.5  +64 -0.5  -64 -0.5  -64 +0.5
*    each small input after a saturating one of its own side and of the
*    other (design review R4). A wrong or undecided cmp (between 10 % and
*    90 % of vdd at the read) is an error.
* 2. Input-referred error: the input at which the decision flips (cmp 1
*    below it, 0 above), found by bisection over -1 ... +1 LSB in 7 runs
*    of one conversion each (0.0156 LSB bracket; the figure is its
*    middle), in three places of a conversion at once: first, the first
*    decision after the top plates open (h6, as the MSB trial); pos, a
*    decision after a +64 LSB one; neg, after a -64 LSB one. Each run:
*    u = (first, +64, pos, -64, neg). A flip outside the window fails.
* Checks that fail the run: a measurement that did not succeed, RST_TOP not
* falling within 3 ns after its CLK edge, X or xr off VCM by more than
* 2 mV at the end of a reset, an undecided cmp in a bisection run, a flip
* outside the window, C_xr/C_X off its set point (from the devices).
* full (a parameter, default 1): 0 runs the matched point alone, as the own
* row comparator_decisions does (its `at = {full = 0}`, about 40 s a corner;
* `signoff sim` takes the row's at too). The sweep, about 170 s a corner:
*   signoff sim signoff/quarc.toml comparator_float --corner C --at full=1
* Prints, for each point P in m10 m5 0 p5 p10 (dcx in %):
*   float_errors_P       wrong decisions of 16
*   float_flip_first_P   flip points in LSB at the input (see 2.)
*   float_flip_pos_P
*   float_flip_neg_P
* and float_errors_matched (the errors at dcx = 0), float_errors_total (over
* the points run).
.csparam vddv = {vdd}
.param lsbv = {vref/256}
.param kin = 1.0556
.param dvb = {lsbv/kin}
.param vb0 = {vcm}
.param dcx = 0
.param full = 1
.csparam fullv = {full}
.param dwu = {sw_cap_mim_dw*1e6}
.param lxr = {(1-dcx)*(4+dwu)-dwu}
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
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 1k $ the mid-scale source's resistance
vclks clks 0 pulse(0 {vdd} 50n 1n 1n 24n 50n)
rclk clks clk 50 $ the clock source's resistance
* RST_TOP: high from the start, falls at 100 ns (h4), rises at 525 ns (h1),
* falls at 600 ns (h4 of the second conversion)
vrst p_rst 0 pwl(0 {vdd} 100.7n {vdd} 100.9n 0 525.7n 0 525.9n {vdd} 600.7n {vdd} 600.9n 0)
xbrst p_rst 0 0 vddd vddd rst_top sky130_fd_sc_hd__buf_2
* driver-like source: decision k at CLK rising 100 + 50k ns (k <= 8) and
* 200 + 50k ns (k >= 9); its trial set 23 ns before
vbs bs 0 pwl(0 {vb0} 127n {vb0} 128n {vb0+u1*dvb} 177n {vb0+u1*dvb} 178n {vb0+u2*dvb}
+ 227n {vb0+u2*dvb} 228n {vb0+u3*dvb} 277n {vb0+u3*dvb} 278n {vb0+u4*dvb}
+ 327n {vb0+u4*dvb} 328n {vb0+u5*dvb} 377n {vb0+u5*dvb} 378n {vb0+u6*dvb}
+ 427n {vb0+u6*dvb} 428n {vb0+u7*dvb} 477n {vb0+u7*dvb} 478n {vb0+u8*dvb}
+ 552n {vb0+u8*dvb} 553n {vb0} 627n {vb0} 628n {vb0+u9*dvb}
+ 677n {vb0+u9*dvb} 678n {vb0+u10*dvb} 727n {vb0+u10*dvb} 728n {vb0+u11*dvb}
+ 777n {vb0+u11*dvb} 778n {vb0+u12*dvb} 827n {vb0+u12*dvb} 828n {vb0+u13*dvb}
+ 877n {vb0+u13*dvb} 878n {vb0+u14*dvb} 927n {vb0+u14*dvb} 928n {vb0+u15*dvb}
+ 977n {vb0+u15*dvb} 978n {vb0+u16*dvb})
* the driver-like output resistance: the X-side drivers' outputs to VREF
* (PMOS, 30 um over X's 15 units: the weaker side; the NMOS side to VSSA is
* 50 Ohm) at the corner, by vdd (1.7 V ss_cold, 1.8 V tt, 1.9 V ff_hot):
* 548, 293 and 209 Ohm in an AC run of the drivers block with its four
* X-side outputs tied and the sampler's beside them (scratch run, not a bench)
.param rdrv = {vdd < 1.75 ? 550 : (vdd > 1.85 ? 210 : 295)}
rbs bs bpx {rdrv} $ the drivers' output resistance (above)
cbj bpx 0 0.2p $ the drivers' and sampler's X-side junctions on the bottom plates: 0.19 ... 0.23 pF over the corners (same AC run)
cwb bpx 0 17.5f $ bottom-plate wiring of X's groups: the estimate the schematic carried before the core was drawn (8.2 + 4.6 + 2.8 + 1.9 fF)
* X: 17 units, top plate (c0) on x, bottom plate (c1) on the driven plates
xcx_0 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X's 17 units (15 binary + the bridge pair), each its own instance
xcx_1 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_2 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_3 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_4 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_5 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_6 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_7 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_8 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_9 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_10 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_11 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_12 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_13 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_14 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_15 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
xcx_16 x bpx sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ X unit
cwx x 0 3f $ X's top-plate wiring: the schematic's former estimate; dcx = 0 is then C_X 0.5 % above C_xr, near the drawn core's +0.29 % (tools/capmatrix.py)
* xr: X's mirror, 17 units to vssa, each scaled by (1 - dcx) in area
xcr_0 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ X's mirror (cdac_core), scaled for the sweep
xcr_1 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_2 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_3 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_4 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_5 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_6 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_7 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_8 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_9 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_10 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_11 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_12 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_13 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_14 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_15 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
xcr_16 xr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l={lxr} $ mirror unit
* the real resets: the X reset and its replica, on one RST_TOP
* the resets' schematic (topsw is inside the drawn core, not a cell of its own; the
* path is the deck folder's, which signoff searches first)
.include ../../blocks/topsw.sp
xrstx x vcm rst_top vdda 0 topsw w=3 $ the X reset of cdac_core
xrstr xr vcm rst_top vdda 0 topsw w=3 $ its replica on xr
xpre xr x pa_p pa_n vdda 0 preamp
xlat pa_p pa_n clk cmp vdda 0 latch
ccmp cmp 0 5f $ estimated wire to the register's input
.control
set num_threads=1
set bad = 0
let vh = vddv/2
save v(cmp) v(rst_top) v(x) v(xr) v(vcm)
* the sweep points: dcx and its name in the figures
let dvals = vector(5)
let dvals[0] = -0.10
let dvals[1] = -0.05
let dvals[2] = 0
let dvals[3] = 0.05
let dvals[4] = 0.10
* the error run's inputs (LSB at the input)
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
* vectors that live across the runs: made here, before any analysis, in
* the const plot, which `destroy all` keeps
let errs = 0
let lo = vector(3)*0
let hi = vector(3)*0
let flip = vector(3)*0
let etotal = 0
let ematched = -1
set tags = ( m10 m5 0 p5 p10 )
* full = 0 (signoff's `at`, the row's run): the matched point alone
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
  * --- 1. decision errors: two conversions -----------------------------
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
  * RST_TOP falls at both h4 edges; X and xr at VCM at the end of each reset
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
  * --- 2. flip points by bisection: first, pos, neg ---------------------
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
