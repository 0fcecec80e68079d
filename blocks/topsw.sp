* topsw: top-plate reset switch of QUARC, one for each top plate.
* Ports: tp (the top plate), vcm (mid-scale), rst (high: tp tied to vcm),
* vdda, vssa. A complementary switch and the inverter that drives its PMOS.
* The Y reset is the minimum device (0.42/0.15) as the specification asks:
* its drain junctions are pY, which costs carry DNL at pY/2 LSB per unit.
* Parameter w sets both switch widths; the X reset uses a wider one
* (pX costs no linearity, only attenuation of the comparator offset).
* Junctions: contacted diffusion 0.29 um long beside the gate.
.subckt topsw tp vcm rst vdda vssa w=0.42
* switch: NMOS and PMOS of equal width. At vcm = 0.6 V the NMOS sees
* Vgs = vdda - 0.6 V (1.2 V at 1.8 V) but the PMOS only Vsg = 0.6 V (its gate
* at 0, its source at vcm), close to its |Vth|: at tt it adds some
* conduction and an opposite-sign channel charge; at ss_cold (|Vth| highest)
* the switch is mostly its NMOS. The channel charges do not cancel: the
* charge left at opening is mostly the NMOS's. On X the replica reset on xr
* takes the same charge (common mode at the comparator); on Y it cancels in
* the charge equations (design notes, section 2).
xmn tp rst vcm vssa sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ minimum L: least channel charge
xmp tp rstb vcm vdda sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ equal W to the NMOS: conduction where its Vsg = 0.6 V clears |Vth| (tt, ff)
* gate inverter for the PMOS: small, it drives one gate of 0.42 to 1.7 um
xmi1 rstb rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: load is one gate
xmi2 rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS: PMOS mobility, equal edges
.ends topsw
