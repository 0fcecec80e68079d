* ==============================================================================
* topsw.sp
* Top-plate reset switch and its gate inverter
* ==============================================================================
* junctions: 0.29 um contacted diffusion
* w sets both switch widths (design notes, section 12.6)
.subckt topsw tp vcm rst vdda vssa w=0.42
* switch, NMOS and PMOS of equal width
xmn  tp   rst  vcm  vssa sky130_fd_pr__nfet_01v8 w={w}  l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ minimum L: least channel charge
xmp  tp   rstb vcm  vdda sky130_fd_pr__pfet_01v8 w={w}  l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} $ equal W: conducts where Vsg = 0.6 V clears |Vth| (tt, ff)
* gate inverter for the PMOS
xmi1 rstb rst  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122    as=0.122    pd=1.42       ps=1.42       $ minimum: load is one gate
xmi2 rstb rst  vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244    as=0.244    pd=2.26       ps=2.26       $ 2x NMOS: PMOS mobility, equal edges
.ends topsw
