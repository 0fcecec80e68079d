* ==============================================================================
* preamp.sp
* Comparator preamplifier with PMOS pair and resistive loads
* ==============================================================================
* junctions: 0.29 um contacted diffusion
* Give multiplied devices both mult=N and m=N: the kit's fet takes mult
* for mismatch only and m for the current (design notes, section 7).
.subckt preamp inp inn outp outn ck en vdda vssa
* --- bias branch (design notes, section 13) -----------------------------------
xmb  nb   nb   vdda vdda sky130_fd_pr__pfet_01v8 w=4    l=0.5  mult=1 m=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ diode; L=0.5 for mirror accuracy
xrb  nb   nr   vssa      sky130_fd_pr__res_high_po w=0.35 l=480 $ R_B ~460 kOhm: 1.9 uA; its corner cancels R_L's in V_R
xsb  nr   en   vssa vssa sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ EN switch: ~1 kOhm against R_B
xpb  nb   en   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ en low: mirrors off; minimum, static
* --- tail: 7 x the diode -------------------------------------------------------
xmt  vs   nb   vdda vdda sky130_fd_pr__pfet_01v8 w=4    l=0.5  mult=7 m=7 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 13 uA; Vsd(sat) ~0.1 V at ss_cold
* --- input pair, body on the common source -------------------------------------
xm1  outn inp  vs   vs   sky130_fd_pr__pfet_01v8 w=8    l=0.5  mult=4 m=4 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ W*L=16 um2 for offset; L=0.5: less drain capacitance, higher Early voltage
xm2  outp inn  vs   vs   sky130_fd_pr__pfet_01v8 w=8    l=0.5  mult=4 m=4 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ its pair
* Add no capacitor on inp: X's mirror in cdac_core balances the latch's
* kick on the two inputs.
* --- loads to vssa -------------------------------------------------------------
xrl1 outn vssa vssa      sky130_fd_pr__res_high_po w=0.69 l=250 $ R_L ~114 kOhm: V_R 0.62 V at 6.5 uA, gain >= 6 at ss_cold
xrl2 outp vssa vssa      sky130_fd_pr__res_high_po w=0.69 l=250 $ its pair; w=0.69 for matching
* --- equaliser: outputs shorted from the decision until the plates settle ------
xeq  outp eq   outn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ ~3 kOhm at V_R: shorts 100 kOhm loads
* eq timing: ck (CLK) -> a -> b, each a current-starved inverter from the bias;
* every CLK rise while EN is high, so the MSB trial too starts from balance
xsu1 s1   nb   vdda vdda sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ a's pull-up: 1/4 of the diode's current
xsp1 a    ck   s1   vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xsn1 a    ck   sn1  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum: a falls fast at ck rising
xsn1e sn1 en   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ with xsn1, a NAND of ck and en: no eq while parked
xca  vdda a    vdda vdda sky130_fd_pr__pfet_01v8 w=1    l=1.4  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ a's capacitance: eq off ~15 ns after ck falls at ss_cold
xsa  a    en   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ en low holds a high: eq off
xsu2 s2   nb   vdda vdda sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ b's pull-up: 1/4 of the diode's current
xsp2 b    a    s2   vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xsn2 b    a    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum: b falls fast when a rises
xcb  vssa b    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ b's capacitance: ~2.5 ns rise after ck rises
* eq = b through two inverters
xo1n bb   b    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum: restores b's slow edges
xo1p bb   b    vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xo2n eq   bb   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum
xo2p eq   bb   vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ 2x NMOS: equal edges
.ends preamp
