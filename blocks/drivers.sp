* ==============================================================================
* drivers.sp
* Bottom-plate drivers: tri-state inverter a group
* ==============================================================================
* junctions: 0.29 um contacted diffusion
.subckt drivers b7 b6 b5 b4 b3 b2 b1 b0 drv_en vref bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vdda vssa
* --- enable -------------------------------------------------------------------
* delay chain, four minimum inverters
xd1n d1  drv_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: delay element
xd1p d1  drv_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
xd2n d2  d1     vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: delay element
xd2p d2  d1     vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
xd3n d3  d2     vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: delay element
xd3p d3  d2     vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
xd4n d4  d3     vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: delay element
xd4p d4  d3     vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
* enb = NAND(drv_en, d4)
xen1 enb drv_en ens  vssa sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ two in series; drives eight NOR3 inputs and en's inverter
xen2 ens d4     vssa vssa sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ two in series
xep1 enb drv_en vdda vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ fast rise: the disable edge
xep2 enb d4     vdda vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ parallel pull-up
* en = NOT enb
xen3 en  enb    vssa vssa sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fan-out about 4
xep3 en  enb    vdda vdda sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ 2x NMOS
* --- groups, 2 um PMOS + 1 um NMOS a unit (design notes, section 12.2) --------
xg7 b7 en enb vref bp7 vdda vssa drvbit wp=16 wn=8 $ 8 units (X MSB)
xg6 b6 en enb vref bp6 vdda vssa drvbit wp=8  wn=4 $ 4 units
xg5 b5 en enb vref bp5 vdda vssa drvbit wp=4  wn=2 $ 2 units
xg4 b4 en enb vref bp4 vdda vssa drvbit wp=2  wn=1 $ 1 unit
xg3 b3 en enb vref bp3 vdda vssa drvbit wp=16 wn=8 $ 8 units (Y MSB)
xg2 b2 en enb vref bp2 vdda vssa drvbit wp=8  wn=4 $ 4 units
xg1 b1 en enb vref bp1 vdda vssa drvbit wp=4  wn=2 $ 2 units
xg0 b0 en enb vref bp0 vdda vssa drvbit wp=2  wn=1 $ 1 unit
* bpt pull-down
xtn bpt en vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit, as the 1-unit groups' NMOS
.ends drivers

* --- drvbit: one group, break-before-make -------------------------------------
* wp, wn: output widths
* predrive sized for 8 units
.subckt drvbit b en enb vref bp vdda vssa wp=2 wn=1
* pg = NAND3(b, en, ngi)
xa1 pg  b   pa1  vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ three in series: 3x minimum
xa2 pa1 en  pa2  vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ three in series
xa3 pa2 ngi vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ three in series
xa4 pg  b   vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up: the turn-off edge of the PMOS
xa5 pg  en  vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xa6 pg  ngi vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
* pgi = NOT pg
xb1 pgi pg  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: load is one NOR3 input
xb2 pgi pg  vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
* ng = NOR3(b, enb, pgi)
xc1 ng  b   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parallel pull-down: the turn-off edge of the NMOS
xc2 ng  enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parallel pull-down
xc3 ng  pgi vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parallel pull-down
xc4 pc1 b   vdda vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ three in series: 6x minimum NMOS
xc5 pc2 enb pc1  vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ three in series
xc6 ng  pgi pc2  vdda sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ three in series
* ngi = NOT ng
xd1 ngi ng  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: load is one NAND3 input
xd2 ngi ng  vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
* output devices
xmp bp pg vref vdda sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={max(1,floor(wp/4))} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ pull-up to vref; n-well on vdda, never below its drain
xmn bp ng vssa vssa sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={max(1,floor(wn/4))} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ pull-down to vssa
.ends drvbit
