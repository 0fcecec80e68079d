preamp_noise: the preamplifier's input-referred noise (.noise estimate)
* The preamplifier loaded by the latch with CLK low (its reset state: the
* latch input gates as the preamplifier sees them between strobes). inp is
* VCM through 1 kOhm, inn from a source through 1 kOhm, both at vcm. The two
* source resistors are outside sources and are made noiseless (noisy=0), so
* the figure is the preamplifier's own; the default sparse solver (KLU
* breaks .noise).
* Output noise v(pa_p, pa_n) integrated over 1 kHz .. 10 GHz (1/f noise
* below 1 kHz moves slower than a conversion's 5 us apart by far and acts
* as offset), divided by the low-frequency gain from inn to the output.
* An estimate: ngspice has no periodic noise analysis; the latch's own
* noise (clocked) is not in it and reaches X divided by the gain.
* Prints: pa_noise_uv (input-referred rms), pa_noise_rl_pct (share of
* the output noise power from the two res_high_po loads, to show that the
* poly resistors make noise).
vdda vdda 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 1k noisy=0
vxs xs 0 dc {vcm} ac 1
rx xs x 1k noisy=0
vclk clk 0 0
xpre vcm x pa_p pa_n vdda 0 preamp
xlat pa_p pa_n clk cmp vdda 0 latch
ccmp cmp 0 5f $ estimated wire to the register's input
.control
set num_threads=1
set bad = 0
* low-frequency gain (the ac source on inn)
ac dec 10 1k 10k
let g = abs(v(pa_p) - v(pa_n))
let glf = g[0]
set gv = "$&glf"
noise v(pa_p, pa_n) vxs dec 20 1k 10G 1
setplot noise2
* totals, each preset so that a missing vector is caught
let von = -1
let rl1 = -1
let rl2 = -1
let rh1 = -1
let rh2 = -1
let von = onoise_total
let rl1 = onoise_total_r.xpre.xrl1.rbody
let rl2 = onoise_total_r.xpre.xrl2.rbody
let rh1 = onoise_total_r.xpre.xrl1.rhead
let rh2 = onoise_total_r.xpre.xrl2.rhead
if von le 0 or rl1 lt 0 or rl2 lt 0 or rh1 lt 0 or rh2 lt 0 or $gv le 0
  set bad = 1
end
if $bad > 0
  echo "failed measurements"
  quit 1
end
let nin = von/$gv*1e6
let rlp = 100*(rl1^2 + rl2^2 + rh1^2 + rh2^2)/von^2
echo "pa_noise_uv = $&nin"
echo "pa_noise_rl_pct = $&rlp"
.endc
.end
