* ==============================================================================
* preamp.sp
* preamp_blk: the preamplifier alone, gain, level, current
* ==============================================================================
* supplies, mid-scale on inp, X on inn
vdda  vdda  0   {vdd}
vddpa vddpa 0   {vdd} $ the preamplifier's own supply: its current alone
vcms  vcms  0   {vcm}
rcm   vcms  vcm 1k
vxs   xs    0   {vcm}
rx    xs    x   1k
* clock; the latch as the load
vclk clks 0   pulse(0 {vdd} 50n 1n 1n 24n 50n)
rclk clks clk 50
.include ../../blocks/comparator.sp
xcmp vcm x clk vddpa vdda 0 cmp vddpa vdda 0 comparator
ccmp cmp  0   5f $ estimated wire to the register's input
.control
set num_threads=1
set bad = 0
* Take the sweep ends from an operating point: $&name reaches vectors only.
op
let tmp = v(vcms)
set v0 = "$&tmp"
let tmp = v(vcms) - 2m
set vlo = "$&tmp"
let tmp = v(vcms) + 2m
set vhi = "$&tmp"
let tmp = v(vcms) + 1m
set vp1 = "$&tmp"
* --- gain, level and offset: DC sweep, latch in reset -------------------------
dc vxs $vlo $vhi 1m
let vd = v(xcmp.pa_p) - v(xcmp.pa_n)
let npts = length(vd)
if npts < 5
  set bad = 1
  let npts = 5
end
let gain = -(vd[npts-1] - vd[0])/4m
let vcmo = (v(xcmp.pa_p)[2] + v(xcmp.pa_n)[2])/2
set gainv = "$&gain"
let vos = vd[2]/gain*1000
set vosv = "$&vos"
set vcmov = "$&vcmo"
* --- supply current, clocked transient ----------------------------------------
alter vxs dc = $vp1
tran 0.1n 300n
let qa = 1
meas tran qa integ i(vddpa) from=100n to=300n > /dev/null
if qa > 0
  set bad = 1
end
let ipa = -qa/200n*1e6
if $bad > 0
  echo "failed measurements"
  quit 1
end
* figures (design notes, section 12.11)
echo "pa_gain = $gainv"
echo "pa_out_v = $vcmov"
echo "pa_ua = $&ipa"
echo "pa_offset_mv = $vosv"
.endc
.end
