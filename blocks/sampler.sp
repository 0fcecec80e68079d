* ==============================================================================
* sampler.sp
* Bottom-plate input sampler with its interlock
* ==============================================================================
* junctions: 0.29 um contacted diffusion, fingers counted whole
.subckt sampler vin bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt samp rst_top drv_en vdda vssa
* --- interlock (design notes, section 12.5) -----------------------------------
* drv_en delay, four long-channel inverters
xd1n d1    drv_en  vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: delay without more stages
xd1p d1    drv_en  vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS: PMOS mobility
xd2n d2    d1      vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: delay
xd2p d2    d1      vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
xd3n d3    d2      vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: delay
xd3p d3    d2      vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
xd4n d4    d3      vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: delay
xd4p d4    d3      vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
* rst_top delay, two long-channel inverters
xr1n r1    rst_top vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: the gates close a delay after the top plates open
xr1p r1    rst_top vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
xr2n r2    r1      vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: delay
xr2p r2    r1      vdda  vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
* n1 = NOR3(samp, rst_top, r2)
xn1a n1    samp    vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: load is one NOR3 input
xn1b n1    rst_top vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: load is one NOR3 input
xn1c n1    r2      vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: load is one NOR3 input
xp1a n1s1  samp    vdda  vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ three in series: 3x the NMOS, this edge may be slow
xp1b n1s2  rst_top n1s1  vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ three in series
xp1c n1    r2      n1s2  vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ three in series
* onp = NOR3(drv_en, d4, n1)
xn2a onp   drv_en  vssa  vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x minimum: drv_en rising closes the gates fast
xn2b onp   d4      vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xn2c onp   n1      vssa  vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x minimum: rst_top falling closes the gates fast
xp2a onps1 drv_en  vdda  vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ three in series: the opening edge may be slow
xp2b onps2 d4      onps1 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ three in series
xp2c onp   n1      onps2 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  $ three in series
* --- gate buffers -------------------------------------------------------------
* fan-out about 4 a stage
xi1n a1  onp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum: the NOR3 drives it
xi1p a1  onp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ 2x NMOS
xi2n a2  a1  vssa vssa sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ fan-out 4.8, then 4 into the 8 um stage
xi2p a2  a1  vdda vdda sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 2x NMOS
* onb, to the PMOS gates
xi3n onb a2  vssa vssa sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 0.4 ns edges into 0.55 pF at ss_cold
xi3p onb a2  vdda vdda sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 2x NMOS
* on, to the NMOS gates
xi4n on  onb vssa vssa sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ same load as onb
xi4p on  onb vdda vdda sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 2x NMOS
* --- switches: 9 um + 9 um a unit (design notes, section 12.5) ----------------
xs7n vin on  bp7 vssa sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=145   ps=145   $ 8 units x 9 um
xs7p vin onb bp7 vdda sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=145   ps=145   $ 8 units x 9 um
xs6n vin on  bp6 vssa sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=72.6  ps=72.6  $ 4 units
xs6p vin onb bp6 vdda sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=72.6  ps=72.6  $ 4 units
xs5n vin on  bp5 vssa sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=5.22  as=5.22  pd=36.6  ps=36.6  $ 2 units
xs5p vin onb bp5 vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=5.22  as=5.22  pd=36.6  ps=36.6  $ 2 units
xs4n vin on  bp4 vssa sky130_fd_pr__nfet_01v8 w=9  l=0.15      ad=2.61  as=2.61  pd=18.58 ps=18.58 $ 1 unit
xs4p vin onb bp4 vdda sky130_fd_pr__pfet_01v8 w=9  l=0.15      ad=2.61  as=2.61  pd=18.58 ps=18.58 $ 1 unit
xs3n vin on  bp3 vssa sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=145   ps=145   $ 8 units
xs3p vin onb bp3 vdda sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=145   ps=145   $ 8 units
xs2n vin on  bp2 vssa sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=72.6  ps=72.6  $ 4 units
xs2p vin onb bp2 vdda sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=72.6  ps=72.6  $ 4 units
xs1n vin on  bp1 vssa sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=5.22  as=5.22  pd=36.6  ps=36.6  $ 2 units
xs1p vin onb bp1 vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=5.22  as=5.22  pd=36.6  ps=36.6  $ 2 units
xs0n vin on  bp0 vssa sky130_fd_pr__nfet_01v8 w=9  l=0.15      ad=2.61  as=2.61  pd=18.58 ps=18.58 $ 1 unit
xs0p vin onb bp0 vdda sky130_fd_pr__pfet_01v8 w=9  l=0.15      ad=2.61  as=2.61  pd=18.58 ps=18.58 $ 1 unit
xstn vin on  bpt vssa sky130_fd_pr__nfet_01v8 w=9  l=0.15      ad=2.61  as=2.61  pd=18.58 ps=18.58 $ 1 unit: the terminating unit
xstp vin onb bpt vdda sky130_fd_pr__pfet_01v8 w=9  l=0.15      ad=2.61  as=2.61  pd=18.58 ps=18.58 $ 1 unit: the terminating unit
.ends sampler
