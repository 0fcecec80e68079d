* ==============================================================================
* preamp_noise.sp
* Preamplifier input-referred noise, a .noise estimate
* ==============================================================================
* supply, mid-scale on inp, X on inn
vdda vdda 0   {vdd}
vcms vcms 0   {vcm}
rcm  vcms vcm 1k    noisy=0 $ outside source: noiseless
vxs xs 0 dc {vcm} ac 1
rx   xs   x   1k    noisy=0 $ outside source: noiseless
* the latch as the load, CLK low
vclk clk 0 0
.include ../../blocks/comparator.sp
xcmp vcm x clk vdda vdda 0 cmp vdda vdda 0 comparator
ccmp cmp 0 5f $ estimated wire to the register's input
.control
set num_threads=1
set bad = 0
* Run on the default sparse solver: KLU breaks .noise.
* low-frequency gain
ac dec 10 1k 10k
let g = abs(v(xcmp.pa_p) - v(xcmp.pa_n))
let glf = g[0]
set gv = "$&glf"
* output noise, 1 kHz to 10 GHz (design notes, section 12.12)
noise v(xcmp.pa_p, xcmp.pa_n) vxs dec 20 1k 10G 1
setplot noise2
* Preset each total, so that a missing vector is caught.
let von = -1
let rl1 = -1
let rl2 = -1
let rh1 = -1
let rh2 = -1
let von = onoise_total
let rl1 = onoise_total_r.xcmp.xpre.xrl1.rbody
let rl2 = onoise_total_r.xcmp.xpre.xrl2.rbody
let rh1 = onoise_total_r.xcmp.xpre.xrl1.rhead
let rh2 = onoise_total_r.xcmp.xpre.xrl2.rhead
if von le 0 or rl1 lt 0 or rl2 lt 0 or rh1 lt 0 or rh2 lt 0 or $gv le 0
  set bad = 1
end
if $bad > 0
  echo "failed measurements"
  quit 1
end
* input-referred, and the loads' share
let nin = von/$gv*1e6
let rlp = 100*(rl1^2 + rl2^2 + rh1^2 + rh2^2)/von^2
echo "pa_noise_uv = $&nin"
echo "pa_noise_rl_pct = $&rlp"
.endc
.end
