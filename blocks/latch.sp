* ==============================================================================
* latch.sp
* PMOS-input StrongARM with a NOR SR latch
* ==============================================================================
* junctions: 0.29 um contacted diffusion
.subckt latch inp inn clk en drv_en rst_y cmp vdda vssa
* --- strobe enable: ge = en AND drv_en AND NOT rst_y ---------------------------
* Strobe only h6 ... h0: no kick at h4, where RST_TOP opens on the sampled
* plates. Each input is steady at every CLK rise it gates (design notes,
* section 13).
xg1n ryb rst_y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static, settles in half a cycle
xg1p ryb rst_y vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xg2a gb  en     g2a  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3: three minimum NMOS in series
xg2b g2a drv_en g2b  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series
xg2c g2b ryb    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series
xg2p gb  en     vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xg2q gb  drv_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xg2r gb  ryb    vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xg3n ge  gb     vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xg3p ge  gb     vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* --- clock buffer: ckb = NOT (clk AND ge), c2 = clk AND ge --------------------
* Gate CLK at the first stage: parked, no stage after it switches.
xb1n c1  ge  g1   vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND(clk, ge): two in series, 2x minimum
xb1m g1  clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clk on the ground side: one gate load on the pin
xb1p c1  clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal edges with the series NMOS
xb1q c1  ge  vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ge low holds c1 high: minimum, static
xb2n c2  c1  vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper x2
xb2p c2  c1  vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x NMOS
xb3n ckb c2  vssa vssa sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ ~20 fF of gates: sub-ns edge at ss_cold
xb3p ckb c2  vdda vdda sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ 2x NMOS
* --- StrongARM (design notes, section 12.3) -----------------------------------
* tail switch
xmt tail ckb  vdda vdda sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ minimum L; W=4: small drop against the pair's Vsg at ss_cold
* input pair, body at the tail
xm1 dn   inp  tail tail sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64   as=4.64   pd=32.58 ps=32.58 $ W*L = 2.4 um2 for offset; minimum L: lowest |Vth| for inputs up to 0.76 V
xm2 dp   inn  tail tail sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64   as=4.64   pd=32.58 ps=32.58 $ its pair; outp rises first when inp > inn
* cross-coupled pairs
xm3 outp outn dp   vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ cross-coupled PMOS: regeneration, minimum L for speed
xm4 outn outp dn   vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ its pair
xm5 outp outn vssa vssa sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ cross-coupled NMOS: pulls the losing output low
xm6 outn outp vssa vssa sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ its pair
* resets to vssa
xr1 outp ckb  vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ output reset: clears ~15 fF well within the 25 ns low half
xr2 outn ckb  vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ its pair
xr3 dp   ckb  vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ input-pair drain reset
xr4 dn   ckb  vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ its pair
* Reset the tail too: every strobe then starts from the same tail voltage and
* kicks the preamplifier alike (design notes, section 13).
xr5 tail ckb  vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ tail reset: as the drain resets
* --- NOR SR latch: outp sets cmp, outn clears it ------------------------------
* high switching threshold
* cmp = NOR(outn, cmpb)
xn1a cmp  outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: high threshold
xn1b cmp  cmpb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp1a n1   outn vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series PMOS 4x: high threshold, cmp rise < 1 ns
xp1b cmp  cmpb n1   vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series PMOS
* cmpb = NOR(outp, cmp)
xn2a cmpb outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: high threshold
xn2b cmpb cmp  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp2a n2   outp vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series PMOS 4x
xp2b cmpb cmp  n2   vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series PMOS
.ends latch
