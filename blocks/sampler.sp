* sampler: QUARC's bottom-plate input sampler with its interlock.
* Ports: vin (the input node, behind the source's 1 kOhm), bp7..bp0 and bpt
* (the bottom plates), samp, rst_top, drv_en (from the register), vdda, vssa.
* One transmission gate a group, from vin to the group's bottom plate, widths
* proportional to the group's units (8 4 2 1 on bp7..bp4 and on bp3..bp0, 1
* on bpt), so that every group has the same RC.
* Interlock (design review R2): on = NOT drv_en AND NOT drv_en_delayed AND
* (samp OR rst_top OR rst_top_delayed). The gates open only after drv_en has
* been low for a four-stage long-channel delay (the drivers have let go by
* then: their outputs turn off at the second or third stage after drv_en
* falls), close at once when drv_en rises, and close only after samp is low
* and rst_top has been low for a two-stage long-channel delay (the top-plate
* resets open one stage after rst_top falls), so that the top plates always
* open first. Register skew cannot reorder these.
* Parked (rst_top high, drv_en low) the gates are on: the plates follow vin.
* Switch size: at ss, 1.7 V, -40 C a 1 um + 1 um minimum-length gate is
* about 450 kOhm near vin = 0.9 V (the NMOS with body effect and the PMOS at
* Vsg = 0.9 V are both near threshold; 0.8 kOhm at 0 V, 16 kOhm at 1.2 V).
* 9 um + 9 um a unit (279 um each over the 31 sampled units) keep the set
* near 1.6 kOhm there: tau_VIN = (1 kOhm + 1.6 kOhm) x 1.23 pF (31 C0 at cap
* high, and wiring) plus the switches' junctions, 3.2 ns alone; the plates'
* tau on the sampler_blk bench, with the real top-plate resets and the VCM
* source's 1 kOhm in the loop, stays within R2's 6 ns (7 um a unit gave
* 5.8 ns there, and 6.05 ns with a wider Y reset).
* Junctions: contacted diffusion 0.29 um long beside the gate; fingered
* devices share inner diffusions, counted as whole for a safe estimate.
.subckt sampler vin bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt samp rst_top drv_en vdda vssa
* --- drv_en delay: four inverters of long channel (opening edge) ---------
xd1n d1 drv_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: delay without more stages; the opening edge waits for the drivers
xd1p d1 drv_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS: PMOS mobility
xd2n d2 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: delay
xd2p d2 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
xd3n d3 d2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: delay
xd3p d3 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
xd4n d4 d3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: delay
xd4p d4 d3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
* --- rst_top delay: two inverters of long channel (closing edge) ---------
xr1n r1 rst_top vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: the gates close a delay after the top plates open
xr1p r1 rst_top vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
xr2n r2 r1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L: delay
xr2p r2 r1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
* --- n1 = NOR3(samp, rst_top, r2): high only when all are low ------------
xn1a n1 samp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: load is one NOR3 input
xn1b n1 rst_top vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: load is one NOR3 input
xn1c n1 r2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: load is one NOR3 input
xp1a n1s1 samp vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series: 3x the NMOS, this edge may be slow
xp1b n1s2 rst_top n1s1 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series
xp1c n1 r2 n1s2 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series
* --- onp = NOR3(drv_en, d4, n1) ------------------------------------------
xn2a onp drv_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x minimum: drv_en rising closes the gates fast
xn2b onp d4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xn2c onp n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x minimum: rst_top falling closes the gates fast
xp2a onps1 drv_en vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series: the opening edge may be slow
xp2b onps2 d4 onps1 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series
xp2c onp n1 onps2 vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series
* --- buffers: fan-out about 4 a stage up to the switch gates --------------
xi1n a1 onp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: the NOR3 drives it
xi1p a1 onp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS
xi2n a2 a1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out 4.8, then 4 into the 8 um stage
xi2p a2 a1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x NMOS
* onb drives 279 um of PMOS switch gates (about 0.5 pF) and xi4
xi3n onb a2 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.4 ns edges into 0.55 pF at ss_cold
xi3p onb a2 vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x NMOS
* on drives 279 um of NMOS switch gates
xi4n on onb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same load as onb
xi4p on onb vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x NMOS
* --- switches: 9 um NMOS + 9 um PMOS a unit, minimum length --------------
xs7n vin on bp7 vssa sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=145 ps=145 $ 8 units x 9 um
xs7p vin onb bp7 vdda sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=145 ps=145 $ 8 units x 9 um
xs6n vin on bp6 vssa sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=72.6 ps=72.6 $ 4 units
xs6p vin onb bp6 vdda sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=72.6 ps=72.6 $ 4 units
xs5n vin on bp5 vssa sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=5.22 as=5.22 pd=36.6 ps=36.6 $ 2 units
xs5p vin onb bp5 vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=5.22 as=5.22 pd=36.6 ps=36.6 $ 2 units
xs4n vin on bp4 vssa sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1 unit
xs4p vin onb bp4 vdda sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1 unit
xs3n vin on bp3 vssa sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=145 ps=145 $ 8 units
xs3p vin onb bp3 vdda sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=20.88 as=20.88 pd=145 ps=145 $ 8 units
xs2n vin on bp2 vssa sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=72.6 ps=72.6 $ 4 units
xs2p vin onb bp2 vdda sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=10.44 as=10.44 pd=72.6 ps=72.6 $ 4 units
xs1n vin on bp1 vssa sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=5.22 as=5.22 pd=36.6 ps=36.6 $ 2 units
xs1p vin onb bp1 vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=5.22 as=5.22 pd=36.6 ps=36.6 $ 2 units
xs0n vin on bp0 vssa sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1 unit
xs0p vin onb bp0 vdda sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1 unit
xstn vin on bpt vssa sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1 unit: the terminating unit
xstp vin onb bpt vdda sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1 unit: the terminating unit
.ends sampler
