* ==============================================================================
* preamp.sp
* Comparator preamplifier with PMOS pair and resistive loads
* ==============================================================================
* junctions: 0.29 um contacted diffusion
* Give multiplied devices both mult=N and m=N: the kit's fet takes mult
* for mismatch only and m for the current (design notes, section 7).
.subckt preamp inp inn outp outn vdda vssa
* bias branch (design notes, section 12.4)
xrb  nb   vssa vssa sky130_fd_pr__res_high_po w=0.35 l=110 $ R_B ~110 kOhm sets the bias; its corner cancels R_L's in V_R
xmb nb   nb  vdda vdda sky130_fd_pr__pfet_01v8 w=4  l=0.5 mult=1 m=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ diode; L=0.5 for mirror accuracy
* tail: 7 x the diode
xmt vs   nb  vdda vdda sky130_fd_pr__pfet_01v8 w=4  l=0.5 mult=7 m=7 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 7 units of the diode: Vsd(sat) ~0.11 V at ss_cold
* input pair, body on the common source
xm1 outn inp vs   vs   sky130_fd_pr__pfet_01v8 w=10 l=0.2 mult=8 m=8 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ W*L=16 um2: offset; L=0.2: Early voltage vs headroom
xm2 outp inn vs   vs   sky130_fd_pr__pfet_01v8 w=10 l=0.2 mult=8 m=8 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ its pair
* Add no capacitor on inp: X's mirror in cdac_core balances the latch's
* kick on the two inputs.
* loads to vssa
xrl1 outn vssa vssa sky130_fd_pr__res_high_po w=0.69 l=60  $ R_L ~28 kOhm: gain >= 6 at ss_cold, latch input level
xrl2 outp vssa vssa sky130_fd_pr__res_high_po w=0.69 l=60  $ its pair; w=0.69 for matching
.ends preamp
