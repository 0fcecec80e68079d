* ==============================================================================
* latch.sp
* latch_blk: the latch alone, decisions, delay, power
* ==============================================================================
* input common mode
.param cml = 0.6
* supplies and clock
vdda vdda 0   {vdd}
vddl vddl 0   {vdd} $ the latch's own supply: its power alone
vclk clks 0   pulse(0 {vdd} 50n 1n 1n 24n 50n)
rclk clks clk 50
* inputs: +-1 mV, swapped at each CLK fall
vip ips 0 pwl(0 {cml-0.5m} 75n {cml-0.5m} 76n {cml+0.5m} 125n {cml+0.5m} 126n {cml-0.5m} 175n {cml-0.5m} 176n {cml+0.5m} 225n {cml+0.5m} 226n {cml-0.5m})
vin ins 0 pwl(0 {cml+0.5m} 75n {cml+0.5m} 76n {cml-0.5m} 125n {cml-0.5m} 126n {cml+0.5m} 175n {cml+0.5m} 176n {cml-0.5m} 225n {cml-0.5m} 226n {cml+0.5m})
rip ips inp 30k $ the preamplifier's output resistance
rin ins inn 30k
* the latch
xlat inp inn clk vddl vddl 0 cmp vddl 0 latch
ccmp cmp 0 5f $ estimated wire to the register's input
.control
set num_threads=1
set bad = 0
let okall = 0
let glall = 0
let dmax = 0
set pw = -1
* three input common modes
foreach cmv 0.30 0.80 0.62
  alterparam cml = $cmv
  reset
  tran 0.02n 300n
  let vh = v(vdda)[0]/2
  * reads, mid CLK-low (design notes, section 12.9)
  let k = 0
  while k < 5
    let tr = 88n + 50n*k
    let q = -1
    meas tran q find v(cmp) at=$&tr > /dev/null
    if q < -0.5
      set bad = 1
    end
    let bit = q gt vh
    * expected: 1 at odd decisions
    let ex = k - 2*floor(k/2)
    if bit = ex
      let okall = okall + 1
    end
    let k = k + 1
  end
  * glitches: crossings beyond four
  let s = v(cmp) gt vh
  let tt0 = time gt 60n
  let n = length(s)
  let ds = abs(s[1,n-1] - s[0,n-2]) * tt0[1,n-1]
  let ncross = mean(ds)*length(ds)
  let glall = glall + abs(ncross - 4)
  * delays of the four decisions that move cmp
  let k = 1
  while k < 5
    let tc = -1
    let tq = -1
    let kr = k + 1
    meas tran tc when v(clk)=$&vh rise=$&kr > /dev/null
    meas tran tq when v(cmp)=$&vh cross=1 td=$&tc > /dev/null
    if tc < 0 or tq < 0
      set bad = 1
    end
    let d = (tq - tc)*1e9
    if d > dmax
      let dmax = d
    end
    let k = k + 1
  end
  * power at cml = 0.60 (the last run)
  let qq = 1
  meas tran qq integ i(vddl) from=100n to=300n > /dev/null
  if qq > 0
    set bad = 1
  end
  let p = -qq*v(vdda)[0]/200n*1e6
  set pw = "$&p"
end
if $bad > 0
  echo "failed measurements"
  quit 1
end
* figures
echo "latch_read_ok = $&okall"
echo "latch_glitches = $&glall"
echo "latch_delay_ns = $&dmax"
echo "latch_uw = $pw"
.endc
.end
