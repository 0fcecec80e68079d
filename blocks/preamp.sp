* preamp: comparator preamplifier of QUARC, ahead of the latch.
* Ports: inp (VCM in the converter), inn (X, the MSB top plate), outp, outn
* (outp - outn > 0 when inp > inn), vdda, vssa.
* A PMOS differential pair (input common mode 0.6 V) with res_high_po loads
* to vssa and a PMOS tail mirrored from a diode whose current a res_high_po
* resistor to vssa sets. Open loop, no feedback, no start-up circuit.
* Output common mode V_R = (M*R_L/(2*R_B))*(vdda - Vsg_bias): the resistor
* corners cancel; gain = (gm/Id)*V_R, and gm/Id rises at the slow cold corner
* where V_R falls, which keeps the gain within about +/-15 % over corners.
* Junctions: contacted diffusion 0.29 um long beside the gate.
.subckt preamp inp inn outp outn vdda vssa
* bias branch: about 8 uA at tt
xrb nb vssa vssa sky130_fd_pr__res_high_po w=0.35 l=110 $ R_B ~110 kOhm: sets the bias current, its corners cancel against R_L
xmb nb nb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode; L=0.5 for mirror accuracy
* tail: 6 x the diode, about 50 uA at tt
xmt vs nb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 units of the diode; wide for a small Vsd(sat) at ss_cold
* input pair: minimum L, the only length whose Vsg leaves the tail headroom
* at ss_cold (vs ~1.45 V at 1.7 V); body tied to the common source (no body
* effect); W*L = 12 um2 a device for a 3 sigma pair offset near 7 mV
xm1 outn inp vs vs sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W*L=12 um2: offset; weak inversion: gm/Id ~17
xm2 outp inn vs vs sky130_fd_pr__pfet_01v8 w=10 l=0.15 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ its pair
* loads to vssa
xrl1 outn vssa vssa sky130_fd_pr__res_high_po w=0.69 l=40 $ R_L ~19 kOhm: V_R ~0.5 V at tt, the latch's input common mode
xrl2 outp vssa vssa sky130_fd_pr__res_high_po w=0.69 l=40 $ its pair; w=0.69 for matching
.ends preamp
