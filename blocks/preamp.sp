* preamp: comparator preamplifier of QUARC, ahead of the latch.
* Ports: inp (xr in the converter: VCM, held and opened beside X by a
* replica of the X reset, on X's mirror capacitance in cdac_core), inn (X, the MSB top plate), outp, outn
* (outp - outn > 0 when inp > inn), vdda, vssa.
* A PMOS differential pair (input common mode 0.6 V) with res_high_po loads
* to vssa and a PMOS tail mirrored from a diode whose current a res_high_po
* resistor to vssa sets. Open loop, no feedback, no start-up circuit.
* Output common mode V_R = (7*R_L/(2*R_B))*(vdda - Vsg_bias); gain =
* (gm/Id)*(V_R || V_A) with V_A the pair's Early voltage. Measured
* (preamp_blk): V_R 0.40 V at ss_cold to 0.76 V at ff_hot; gm/Id rises at
* the slow cold corner where V_R falls, so the gain stays 6.6 to 7.2.
* Headroom at ss_cold (1.7 V): tail node about 1.54 V, tail Vsd 0.16 V.
* The latch after it is PMOS-input: it still decides with its gates at
* 0.76 V (latch_blk runs 0.40, 0.60 and 0.76 V at every corner).
* Multiplied devices carry mult=N (the kit's mismatch scales with
* sqrt(l*w*mult): one draw for one matched device) and m=N (the copies;
* the kit's fet ignores mult for current).
* Junctions: contacted diffusion 0.29 um long beside the gate.
.subckt preamp inp inn outp outn vdda vssa
* bias branch: about 6.4 uA at tt, 4.3 uA at ss_cold
xrb nb vssa vssa sky130_fd_pr__res_high_po w=0.35 l=110 $ R_B ~110 kOhm: sets the bias current; its sheet corner cancels against R_L in V_R
xmb nb nb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode; L=0.5 for mirror accuracy
* tail: 7 x the diode (7 and R_L = 60 squares rather than 6 and 70: the same
* V_R and gain, 1/7 less R_L x C, recovery 0.043 -> 0.035 LSB after a 121 LSB
* step at ss_cold for ~6 uA more); about 41 uA at tt, 26 uA at ss_cold,
* 59 uA at ff_hot
xmt vs nb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=7 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 7 units of the diode: Vsd(sat) ~0.11 V at ss_cold
* input pair: L = 0.2 um, not minimum: at L = 0.15 the Early voltage is
* about 0.5 V and caps the gain near 4; longer L raises |Vth| (reverse
* short-channel effect) and at L >= 0.25 the tail leaves saturation at
* ss_cold. W*L = 16 um2 a device: 3 sigma pair offset 3*sqrt(2)*5.856/4
* = 6.2 mV (30 mismatch samples at tt, whole preamplifier: 5.4 mV). Weak inversion (gm/Id ~16 at tt). Body tied to the common
* source: no body effect on |Vth|, which the headroom needs.
xm1 outn inp vs vs sky130_fd_pr__pfet_01v8 w=10 l=0.2 mult=8 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W*L=16 um2: offset; L=0.2: Early voltage vs headroom
xm2 outp inn vs vs sky130_fd_pr__pfet_01v8 w=10 l=0.2 mult=8 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ its pair
* reference-input balance: the latch's tail jumps about 1 V at each strobe
* and kicks both preamplifier outputs up ~0.28 V; through the pair's Cgd
* that kick reaches the inputs, and it stays common mode only while both
* inputs float on equal capacitance. X carries the array (about 17 C0); the
* reference input inp carries X's mirror, 17 units drawn in cdac_core beside
* X (design review R13: matched by construction, extraction included), so
* this block has no capacitor of its own on inp.
* loads to vssa
xrl1 outn vssa vssa sky130_fd_pr__res_high_po w=0.69 l=60 $ R_L ~28 kOhm: V_R ~0.6 V at tt for gain >= 6 at ss_cold; latch input CM
xrl2 outp vssa vssa sky130_fd_pr__res_high_po w=0.69 l=60 $ its pair; w=0.69 for matching
.ends preamp
