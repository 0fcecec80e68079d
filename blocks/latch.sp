* latch: the comparator's decision stage of QUARC, after the preamplifier.
* Ports: inp, inn (the preamplifier's outp, outn), clk (the CLK pin: the
* latch evaluates while clk is high), cmp (to the register: 1 when
* inp > inn, so 1 when X < VCM with the preamplifier), vdda, vssa.
* A PMOS-input StrongARM (the preamplifier's outputs sit a few hundred mV
* above vssa, where an NMOS pair would be off): a PMOS tail switched by the
* buffered clock, the input pair, a cross-coupled PMOS pair and a
* cross-coupled NMOS pair; NMOS resets pull both outputs and both
* input-pair drains LOW while clk is low. A NOR SR latch after it holds cmp
* from one decision to the next (the reset state 0,0 is its hold state; a
* NAND latch would see 1,1 there and lose cmp at the register's read).
* The clock buffer (three inverters) makes ckb = not clk from the pin.
* Junctions: contacted diffusion 0.29 um long beside the gate.
.subckt latch inp inn clk cmp vdda vssa
* --- clock buffer: clk -> c1 -> c2 -> ckb; ckb low while clk high -----------
xb1n c1 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: small load on the CLK pin
xb1p c1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x NMOS: PMOS mobility, equal edges
xb2n c2 c1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper x2
xb2p c2 c1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x NMOS
xb3n ckb c2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the tail gate and four reset gates (~20 fF): sub-ns edge at ss_cold
xb3p ckb c2 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x NMOS
* --- StrongARM ----------------------------------------------------------
xmt tail ckb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch: minimum L, W=4 so its drop is small against the input pair's Vsg at ss_cold
* input pair: W*L = 2.4 um2: the latch's offset (sigma about 6 mV with
* its other devices, 30 mismatch samples at tt) over the preamplifier's
* gain (>= 6.6) is under 3 mV 3-sigma at X; minimum L:
* the lowest |Vth| (reverse short-channel effect), so that the pair still
* conducts with its gates at the preamplifier's highest output level
* (0.76 V at ff_hot); body at the tail (no body effect)
xm1 dn inp tail tail sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ inp side: W*L=2.4 um2 for offset; L=0.15 for the lowest |Vth| (input CM up to 0.76 V)
xm2 dp inn tail tail sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ inn side: conducts more when inp > inn, so outp rises first
xm3 outp outn dp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled PMOS: regeneration, minimum L for speed
xm4 outn outp dn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its pair
xm5 outp outn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled NMOS: regeneration, pulls the losing output back low
xm6 outn outp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its pair
* resets: outputs and input-pair drains to vssa while clk is low, so no
* charge from one decision remains at the next (no decision memory)
xr1 outp ckb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output reset: clears ~15 fF well within the 25 ns low half
xr2 outn ckb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ its pair
xr3 dp ckb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input-pair drain reset
xr4 dn ckb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ its pair
* --- NOR SR latch: S = outp sets cmp, R = outn clears it -----------------
* NMOS narrow and PMOS wide: a high switching threshold, so that the
* common-mode rise of both outputs early in evaluation does not pull
* both latch nodes low before one output wins
* cmp = NOR(outn, cmpb)
xn1a cmp outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: high threshold
xn1b cmp cmpb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp1a n1 outn vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series PMOS 4x: high threshold, cmp rise < 1 ns
xp1b cmp cmpb n1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series PMOS
* cmpb = NOR(outp, cmp)
xn2a cmpb outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: high threshold
xn2b cmpb cmp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp2a n2 outp vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series PMOS 4x
xp2b cmpb cmp n2 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series PMOS
.ends latch
