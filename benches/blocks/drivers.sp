* ==============================================================================
* drivers.sp
* drivers_blk: drivers settling the array, and their power
* ==============================================================================
.csparam vddv = {vdd}
.csparam vrefv = {vref}
* supplies and sources
vdda  vdda  0    {vdd}
vddad vddad 0    {vdd} $ the drivers' own supply: their power alone
vddd  vddd  0    {vdd}
vrefs vrefs 0    {vref}
rref  vrefs vref 50
vcms  vcms  0    {vcm}
rcm   vcms  vcm  1k
vins  vins  0    0.6
rin   vins  vin  1k
* register outputs: six steps, two conversions
vrs rs 0 pwl(0 {vdd} 100n {vdd} 101n 0 1025n 0 1026n {vdd} 1100n {vdd} 1101n 0 1525n 0 1526n {vdd} 1600n {vdd} 1601n 0)
vss ss 0 pwl(0 0 50n 0 51n {vdd} 100n {vdd} 101n 0 1050n 0 1051n {vdd} 1100n {vdd} 1101n 0 1550n 0 1551n {vdd} 1600n {vdd} 1601n 0)
vde de 0 pwl(0 0 125n 0 126n {vdd} 1050n {vdd} 1051n 0 1125n 0 1126n {vdd} 1550n {vdd} 1551n 0 1625n 0 1626n {vdd})
vb7 c7 0 pwl(0 0 125n 0 126n {vdd} 275n {vdd} 276n 0 425n 0 426n {vdd} 725n {vdd} 726n 0 875n 0 876n {vdd} 1675n {vdd} 1676n 0)
vb6 c6 0 pwl(0 0 275n 0 276n {vdd} 425n {vdd} 426n 0 575n 0 576n {vdd} 725n {vdd} 726n 0 875n 0 876n {vdd} 1125n {vdd} 1126n 0 1175n 0 1176n {vdd} 1225n {vdd} 1226n 0 1675n 0 1676n {vdd})
vb5 c5 0 pwl(0 0 275n 0 276n {vdd} 425n {vdd} 426n 0 575n 0 576n {vdd} 725n {vdd} 726n 0 875n 0 876n {vdd} 1125n {vdd} 1126n 0 1225n 0 1226n {vdd} 1625n {vdd} 1626n 0 1725n 0 1726n {vdd} 1775n {vdd} 1776n 0)
vb4 c4 0 pwl(0 0 275n 0 276n {vdd} 425n {vdd} 426n 0 575n 0 576n {vdd} 725n {vdd} 726n 0 875n 0 876n {vdd} 1125n {vdd} 1126n 0 1275n 0 1276n {vdd} 1625n {vdd} 1626n 0 1775n 0 1776n {vdd} 1825n {vdd} 1826n 0)
vb3 c3 0 pwl(0 0 275n 0 276n {vdd} 425n {vdd} 426n 0 575n 0 576n {vdd} 725n {vdd} 726n 0 875n 0 876n {vdd} 1125n {vdd} 1126n 0 1325n 0 1326n {vdd} 1375n {vdd} 1376n 0 1825n 0 1826n {vdd})
vb2 c2 0 pwl(0 0 275n 0 276n {vdd} 425n {vdd} 426n 0 575n 0 576n {vdd} 725n {vdd} 726n 0 875n 0 876n {vdd} 1125n {vdd} 1126n 0 1375n 0 1376n {vdd} 1625n {vdd} 1626n 0 1875n 0 1876n {vdd} 1925n {vdd} 1926n 0)
vb1 c1 0 pwl(0 0 275n 0 276n {vdd} 425n {vdd} 426n 0 575n 0 576n {vdd} 725n {vdd} 726n 0 875n 0 876n {vdd} 1125n {vdd} 1126n 0 1425n 0 1426n {vdd} 1475n {vdd} 1476n 0 1925n 0 1926n {vdd})
vb0 c0 0 pwl(0 0 275n 0 276n {vdd} 425n {vdd} 426n 0 575n 0 576n {vdd} 725n {vdd} 726n 0 875n 0 876n {vdd} 1125n {vdd} 1126n 0 1475n 0 1476n {vdd} 1625n {vdd} 1626n 0 1975n 0 1976n {vdd})
* the register's output buffers
xbrs rs 0 0 vddd vddd rst_top sky130_fd_sc_hd__buf_2
xbss ss 0 0 vddd vddd samp    sky130_fd_sc_hd__buf_2
xbde de 0 0 vddd vddd drv_en  sky130_fd_sc_hd__buf_2
xbb7 c7 0 0 vddd vddd b7      sky130_fd_sc_hd__buf_2
xbb6 c6 0 0 vddd vddd b6      sky130_fd_sc_hd__buf_2
xbb5 c5 0 0 vddd vddd b5      sky130_fd_sc_hd__buf_2
xbb4 c4 0 0 vddd vddd b4      sky130_fd_sc_hd__buf_2
xbb3 c3 0 0 vddd vddd b3      sky130_fd_sc_hd__buf_2
xbb2 c2 0 0 vddd vddd b2      sky130_fd_sc_hd__buf_2
xbb1 c1 0 0 vddd vddd b1      sky130_fd_sc_hd__buf_2
xbb0 c0 0 0 vddd vddd b0      sky130_fd_sc_hd__buf_2
* the blocks
xdrv b7 b6 b5 b4 b3 b2 b1 b0 drv_en vref bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vddad 0 drivers
xsamp vin bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt samp rst_top drv_en vdda 0 sampler
* Tie rst_y to rst_top: Y's opening at h3 plays no part here.
xcore x xr bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vcm rst_top rst_top vdda 0 cdac_core
* X's next stages, the latch's clock held low
.include ../../blocks/comparator.sp
xcmp xr x clk vdda vdda 0 cmp vdda vdda 0 comparator
vclks clks 0   0
rclk  clks clk 50
.control
set num_threads=1
let lsb = 4.6875e-3
let bad = 0
tran 0.05n 2000n 0 0.2n
* settling after the six code steps (design notes, section 12.8)
compose edges values 125.5e-9 275.5e-9 425.5e-9 575.5e-9 725.5e-9 875.5e-9
let errmax = -1
let setmax = -1
let n = 0
while n < 6
  let te = edges[n]
  let t20 = te + 20e-9
  let tf = te + 145e-9
  let x20 = -100
  let xf = -100
  meas tran x20 find v(x) at=$&t20
  meas tran xf find v(x) at=$&tf
  if x20 < -99 or xf < -99
    let bad = bad + 1
  else
    let e = abs(x20 - xf)/lsb
    if e > errmax
      let errmax = e
    end
    * last time X is outside 0.05 LSB
    let out = (abs(v(x) - xf) gt 0.05*lsb)*(time gt te)*(time lt tf)
    if vecmax(out) < 0.5
      let bad = bad + 1
    else
      let tl = vecmax(out*time) - te
      if tl > setmax
        let setmax = tl
      end
    end
  end
  let n = n + 1
end
* power over the two conversions
let qd = 1
let qr = 1
meas tran qd integ i(vddad) from=1000n to=2000n
meas tran qr integ i(vrefs) from=1000n to=2000n
if qd > 0 or qr > 0
  let bad = bad + 1
end
let pd = abs(qd)*vddv/1000e-9*1e6
let pr = abs(qr)*vrefv/1000e-9*1e6
if bad > 0
  echo "drivers_blk: $&bad measurements failed; no figures"
  quit 1
end
let setns = setmax*1e9
* figures
echo "drv_err_lsb = $&errmax"
echo "drv_settle_ns = $&setns"
echo "drv_uw = $&pd"
echo "drv_vref_uw = $&pr"
quit 0
.endc
.end
