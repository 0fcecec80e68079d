* ==============================================================================
* order.sp
* Break-before-make of drivers, resets and sampler
* ==============================================================================
.csparam vddv = {vdd}
* supplies and sources
vdda  vdda  0    {vdd}
vddd  vddd  0    {vdd}
vrefs vrefs 0    {vref}
rref  vrefs vref 50
vcms  vcms  0    {vcm}
rcm   vcms  vcm  1k
vins  vins  0    0.6
rin   vins  vin  1k
* register outputs, skewed +-3 ns (design notes, section 12.10)
vrs rs 0 pwl(0 0 25n 0 26n {vdd} 100n {vdd} 101n 0 225n 0 226n {vdd} 300n {vdd} 301n 0 425n 0 426n {vdd} 503n {vdd} 504n 0 625n 0 626n {vdd} 703n {vdd} 704n 0 828n 0 829n {vdd} 897n {vdd} 898n 0 1028n 0 1029n {vdd} 1097n {vdd} 1098n 0 1222n 0 1223n {vdd} 1303n {vdd} 1304n 0 1422n 0 1423n {vdd} 1503n {vdd} 1504n 0)
vss ss 0 pwl(0 0 50n 0 51n {vdd} 100n {vdd} 101n 0 250n 0 251n {vdd} 300n {vdd} 301n 0 450n 0 451n {vdd} 500n {vdd} 501n 0 650n 0 651n {vdd} 700n {vdd} 701n 0 853n 0 854n {vdd} 903n {vdd} 904n 0 1053n 0 1054n {vdd} 1103n {vdd} 1104n 0 1247n 0 1248n {vdd} 1297n {vdd} 1298n 0 1447n 0 1448n {vdd} 1497n {vdd} 1498n 0)
vde de 0 pwl(0 {vdd} 50n {vdd} 51n 0 125n 0 126n {vdd} 250n {vdd} 251n 0 325n 0 326n {vdd} 453n {vdd} 454n 0 525n 0 526n {vdd} 653n {vdd} 654n 0 725n 0 726n {vdd} 847n {vdd} 848n 0 922n 0 923n {vdd} 1047n {vdd} 1048n 0 1122n 0 1123n {vdd} 1253n {vdd} 1254n 0 1322n 0 1323n {vdd} 1453n {vdd} 1454n 0 1522n 0 1523n {vdd})
vcode code 0 pwl(0 {vdd} 125n {vdd} 126n 0 325n 0 326n {vdd} 525n {vdd} 526n 0 725n 0 726n {vdd} 925n {vdd} 926n 0 1125n 0 1126n {vdd} 1325n {vdd} 1326n 0 1525n 0 1526n {vdd})
* the register's output buffers
xbrs rs   0 0 vddd vddd rst_top sky130_fd_sc_hd__buf_2
xbss ss   0 0 vddd vddd samp    sky130_fd_sc_hd__buf_2
xbde de   0 0 vddd vddd drv_en  sky130_fd_sc_hd__buf_2
xbb7 code 0 0 vddd vddd b7      sky130_fd_sc_hd__buf_2
xbb6 code 0 0 vddd vddd b6      sky130_fd_sc_hd__buf_2
xbb5 code 0 0 vddd vddd b5      sky130_fd_sc_hd__buf_2
xbb4 code 0 0 vddd vddd b4      sky130_fd_sc_hd__buf_2
xbb3 code 0 0 vddd vddd b3      sky130_fd_sc_hd__buf_2
xbb2 code 0 0 vddd vddd b2      sky130_fd_sc_hd__buf_2
xbb1 code 0 0 vddd vddd b1      sky130_fd_sc_hd__buf_2
xbb0 code 0 0 vddd vddd b0      sky130_fd_sc_hd__buf_2
* the blocks
xsamp vin bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt samp rst_top drv_en vdda 0 sampler
xdrv b7 b6 b5 b4 b3 b2 b1 b0 drv_en vref bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vdda 0 drivers
* Tie rst_y to rst_top: Y's opening at h3 plays no part here.
xcore x xr bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vcm rst_top rst_top vdda 0 cdac_core
* X's next stages, the latch's clock held low
.include ../../blocks/comparator.sp
xcmp xr x clk vdda vdda 0 cmp vdda vdda 0 comparator
vclks clks 0   0
rclk  clks clk 50
.control
set num_threads=1
save rst_top xsamp.on xsamp.onb xcore.xrstx.rstb xcore.xrsty.rstb xdrv.en xdrv.xg7.pg xdrv.xg6.pg xdrv.xg5.pg xdrv.xg4.pg xdrv.xg3.pg xdrv.xg2.pg xdrv.xg1.pg xdrv.xg0.pg xdrv.xg7.ng xdrv.xg6.ng xdrv.xg5.ng xdrv.xg4.ng xdrv.xg3.ng xdrv.xg2.ng xdrv.xg1.ng xdrv.xg0.ng
tran 0.02n 1600n 0 0.05n
let hi = 0.9*vddv
let lo = 0.1*vddv
* on-state indicators, each device at its own gate
let pgon = (v(xdrv.xg7.pg) lt hi) + (v(xdrv.xg6.pg) lt hi) + (v(xdrv.xg5.pg) lt hi) + (v(xdrv.xg4.pg) lt hi) + (v(xdrv.xg3.pg) lt hi) + (v(xdrv.xg2.pg) lt hi) + (v(xdrv.xg1.pg) lt hi) + (v(xdrv.xg0.pg) lt hi)
let ngon = (v(xdrv.xg7.ng) gt lo) + (v(xdrv.xg6.ng) gt lo) + (v(xdrv.xg5.ng) gt lo) + (v(xdrv.xg4.ng) gt lo) + (v(xdrv.xg3.ng) gt lo) + (v(xdrv.xg2.ng) gt lo) + (v(xdrv.xg1.ng) gt lo) + (v(xdrv.xg0.ng) gt lo)
let drvon = (pgon + ngon + (v(xdrv.en) gt lo)) gt 0
let sampon = ((v(xsamp.onb) lt hi) + (v(xsamp.on) gt lo)) gt 0
let topon = ((v(rst_top) gt lo) + (v(xcore.xrstx.rstb) lt hi) + (v(xcore.xrsty.rstb) lt hi)) gt 0
let t = time
* margins in each window
let m1 = 1
let m2 = 1
let m3 = 1
let viol = 0
let bad = 0
let k = 0
while k < 8
  let tk = k*200e-9
  * h2: drivers off, sampler on
  let wa = (t gt tk + 40e-9)*(t lt tk + 95e-9)
  let dlast = vecmax(wa*drvon*t)
  let sfirst = vecmin(wa*sampon*t + (1 - wa*sampon)*1)
  * h4, h5: resets, sampler, drivers
  let wb = (t gt tk + 90e-9)*(t lt tk + 160e-9)
  let tlast = vecmax(wb*topon*t)
  let slast = vecmax(wb*sampon*t)
  let dfirst = vecmin(wb*drvon*t + (1 - wb*drvon)*1)
  if dlast < tk or sfirst > 0.5 or tlast < tk or slast < tk or dfirst > 0.5
    * a device that never switched in its window
    let viol = viol + 1
  else
    let a = sfirst - dlast
    let b = slast - tlast
    let c = dfirst - slast
    if a < m1
      let m1 = a
    end
    if b < m2
      let m2 = b
    end
    if c < m3
      let m3 = c
    end
    if a le 0 or b le 0 or c le 0
      let viol = viol + 1
    end
  end
  * the sampler on 5 ns before h4
  let th = tk + 95e-9
  let son = -1
  meas tran son find v(xsamp.onb) at=$&th
  if son < -0.5
    let bad = bad + 1
  end
  if son gt hi/2
    let viol = viol + 1
  end
  let k = k + 1
end
* sampler and drivers never both on
let both = vecmax(sampon*drvon)
if both > 0
  let viol = viol + 1
end
if bad > 0
  echo "order: $&bad measurements failed; no figures"
  quit 1
end
let m1ns = m1*1e9
let m2ns = m2*1e9
let m3ns = m3*1e9
* figures
echo "margin_drv_off_to_samp_on_ns = $&m1ns"
echo "margin_top_off_to_samp_off_ns = $&m2ns"
echo "margin_samp_off_to_drv_on_ns = $&m3ns"
echo "order_violations = $&viol"
quit 0
.endc
.end
