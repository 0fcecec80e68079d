* ==============================================================================
* sampler.sp
* sampler_blk: input tracking of the sampler into the array
* ==============================================================================
.csparam vddv = {vdd}
.csparam vcmv = {vcm}
* supplies and sources
vdda  vdda  0    {vdd}
vddas vddas 0    {vdd} $ the sampler's own supply: its power alone
vddd  vddd  0    {vdd}
vrefs vrefs 0    {vref}
rref  vrefs vref 50
vcms  vcms  0    {vcm}
rcm   vcms  vcm  1k
* VIN: pwl steps, and a DC source for the AC sweep
vinp vinp 0   pwl(0 0 480n 0 481n 1.2 980n 1.2 981n 0 1480n 0 1481n 0.9 2500n 0.9)
vinac vins vinp dc 0 ac 1
rin  vins vin 1k
* register outputs: five conversions (design notes, section 12.13)
vrs rs 0 pwl(0 {vdd} 100n {vdd} 101n 0 525n 0 526n {vdd} 600n {vdd} 601n 0 1025n 0 1026n {vdd} 1100n {vdd} 1101n 0 1525n 0 1526n {vdd} 1600n {vdd} 1601n 0 2025n 0 2026n {vdd} 2100n {vdd} 2101n 0)
* rst_y: as rst_top, falling at h3
vrsy rsy 0 pwl(0 {vdd} 75n {vdd} 76n 0 525n 0 526n {vdd} 575n {vdd} 576n 0 1025n 0 1026n {vdd} 1075n {vdd} 1076n 0 1525n 0 1526n {vdd} 1575n {vdd} 1576n 0 2025n 0 2026n {vdd} 2075n {vdd} 2076n 0)
vss ss 0 pwl(0 0 50n 0 51n {vdd} 100n {vdd} 101n 0 550n 0 551n {vdd} 600n {vdd} 601n 0 1050n 0 1051n {vdd} 1100n {vdd} 1101n 0 1550n 0 1551n {vdd} 1600n {vdd} 1601n 0 2050n 0 2051n {vdd} 2100n {vdd} 2101n 0)
vde de 0 pwl(0 0 125n 0 126n {vdd} 550n {vdd} 551n 0 625n 0 626n {vdd} 1050n {vdd} 1051n 0 1125n 0 1126n {vdd} 1550n {vdd} 1551n 0 1625n 0 1626n {vdd} 2050n {vdd} 2051n 0 2125n 0 2126n {vdd})
vcode code 0 pwl(0 0 625n 0 626n {vdd} 1125n {vdd} 1126n 0 1625n 0 1626n {vdd})
* the register's output buffers
xbrs  rs   0 0 vddd vddd rst_top sky130_fd_sc_hd__buf_2
xbrsy rsy  0 0 vddd vddd rst_y   sky130_fd_sc_hd__buf_2
xbss  ss   0 0 vddd vddd samp    sky130_fd_sc_hd__buf_2
xbde  de   0 0 vddd vddd drv_en  sky130_fd_sc_hd__buf_2
xbb7  code 0 0 vddd vddd b7      sky130_fd_sc_hd__buf_2
xbb6  code 0 0 vddd vddd b6      sky130_fd_sc_hd__buf_2
xbb5  code 0 0 vddd vddd b5      sky130_fd_sc_hd__buf_2
xbb4  code 0 0 vddd vddd b4      sky130_fd_sc_hd__buf_2
xbb3  code 0 0 vddd vddd b3      sky130_fd_sc_hd__buf_2
xbb2  code 0 0 vddd vddd b2      sky130_fd_sc_hd__buf_2
xbb1  code 0 0 vddd vddd b1      sky130_fd_sc_hd__buf_2
xbb0  code 0 0 vddd vddd b0      sky130_fd_sc_hd__buf_2
* the blocks
xsamp vin bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt samp rst_top drv_en vddas 0 sampler
xdrv b7 b6 b5 b4 b3 b2 b1 b0 drv_en vref bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vdda 0 drivers
xcore x xr bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vcm rst_top rst_y vdda 0 cdac_core
* X's next stages, the latch's clock held low
.include ../../blocks/comparator.sp
xcmp xr x clk vdda vdda 0 cmp vdda vdda 0 comparator
vclks clks 0   0
rclk  clks clk 50
* on-resistance: a second sampler, parked
vron      ra    0  0
vrond     rb    ra 1m
vronsense rb    rc 0
xsron ra rc rc rc rc rc rc rc rc rc ronon 0 0 vdda 0 sampler
vronon    ronon 0  {vdd}
.control
set num_threads=1
* Keep accumulators across analyses in shell variables: each analysis
* makes a new plot, and its vectors go with it.
set nbad = 0
* --- on-resistance over VIN ---------------------------------------------------
dc vron 0 1.2 0.025
let ronv = 1m/abs(i(vronsense))/1000
let ronmax = vecmax(ronv)
set ronmaxs = "$&ronmax"
destroy all
* --- small-signal tau, parked -------------------------------------------------
set taumaxs = 0
set tauats = -1
set tqmaxs = 0
foreach vvs 0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 0.475 0.5 0.525 0.55 0.575 0.6 0.625 0.65 0.675 0.7 0.725 0.75 0.775 0.8 0.825 0.85 0.875 0.9 0.925 0.95 0.975 1 1.025 1.05 1.075 1.1 1.125 1.15 1.175 1.2
  alter vinac dc = $vvs
  ac dec 50 1e5 1e10
  let fr = real(frequency)
  * -3 dB of each trace
  let g7 = abs(v(bp7)) lt 0.70710678
  let g4 = abs(v(bp4)) lt 0.70710678
  let gb = abs(v(bpt)) lt 0.70710678
  let gx = abs(v(bp7) - v(x)) lt 0.70710678
  let gy = abs(v(bp3) - v(xcore.y)) lt 0.70710678
  if vecmax(g7) < 0.5 or vecmax(g4) < 0.5 or vecmax(gb) < 0.5 or vecmax(gx) < 0.5 or vecmax(gy) < 0.5
    let nb = $nbad + 1
    set nbad = "$&nb"
  else
    let f7 = vecmin(g7*fr + (1 - g7)*1e12)
    let f4 = vecmin(g4*fr + (1 - g4)*1e12)
    let ft = vecmin(gb*fr + (1 - gb)*1e12)
    let fx = vecmin(gx*fr + (1 - gx)*1e12)
    let fy = vecmin(gy*fr + (1 - gy)*1e12)
    let fm = f7
    if f4 < fm
      let fm = f4
    end
    if ft < fm
      let fm = ft
    end
    let fq = fx
    if fy < fq
      let fq = fy
    end
    let tau = 1e9/(2*3.14159265*fm)
    let tauq = 1e9/(2*3.14159265*fq)
    if tau > $taumaxs
      set taumaxs = "$&tau"
      set tauats = "$vvs"
    end
    if tauq > $tqmaxs
      set tqmaxs = "$&tauq"
    end
  end
  destroy all
end
* --- transient: tracking at the register's timing -----------------------------
alter vinac dc = 0
tran 0.05n 2150n
let lsb = 4.6875e-3
let bad = $nbad
let errmax = 0
let xerrmax = 0
let qerrmax = 0
let n = 0
while n < 4
  * at h4, rst_top still high
  let ts = 600e-9 + n*500e-9
  let rt = -1
  meas tran rt find v(rst_top) at=$&ts
  if rt < 0.95*vddv
    let bad = bad + 1
  else
    let vs = -100
    meas tran vs find v(vins) at=$&ts
    if vs < -99
      let bad = bad + 1
    end
    let s_y = -100
    meas tran s_y find v(xcore.y) at=$&ts
    if s_y < -99
      let bad = bad + 1
    end
    foreach nd vin bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt x
      let vn = -100
      meas tran vn find v($nd) at=$&ts
      if vn < -99
        let bad = bad + 1
      end
      let s_$nd = vn
    end
    * plates against the source (x and y are not plates)
    foreach nd vin bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt
      let e = abs(s_$nd - vs)/lsb
      if e > errmax
        let errmax = e
      end
    end
    let e = abs(s_x - vcmv)/lsb
    if e > xerrmax
      let xerrmax = e
    end
    * sampled-charge errors, C0 x volt (architecture, section 2)
    let d = vcmv - vs
    let sy = s_y
    let dqx = 8*(s_x - s_bp7 - d) + 4*(s_x - s_bp6 - d) + 2*(s_x - s_bp5 - d) + (s_x - s_bp4 - d) + 2*(s_x - sy)
    let dqy = 8*(sy - s_bp3 - d) + 4*(sy - s_bp2 - d) + 2*(sy - s_bp1 - d) + (sy - s_bp0 - d) + (sy - s_bpt - d) + 2*(sy - s_x) + 14*(sy - vcmv)
    let e = abs(dqx + dqy/16)/16/lsb
    if e > qerrmax
      let qerrmax = e
    end
  end
  let n = n + 1
end
* the sampler's power over four conversions
let qs = 1
meas tran qs integ i(vddas) from=125n to=2125n
if qs > 0
  let bad = bad + 1
end
let pw = abs(qs)*vddv/2000e-9*1e6
if bad > 0
  echo "sampler_blk: $&bad measurements failed; no figures"
  quit 1
end
* figures
echo "samp_err_lsb = $&qerrmax"
echo "samp_plate_err_lsb = $&errmax"
echo "samp_topx_err_lsb = $&xerrmax"
echo "samp_tau_ns = $taumaxs"
echo "samp_tau_at_v = $tauats"
echo "samp_tau_charge_ns = $tqmaxs"
echo "samp_ron_max_kohm = $ronmaxs"
echo "samp_uw = $&pw"
quit 0
.endc
.end
