* sampler: QUARC's bottom-plate input sampler with its interlock.
* Ports: vin (the input node, fed through the source's 1 kOhm), bp7..bp0 and
* bpt (the bottom plates), samp, rst_top, drv_en (from the register), vdda,
* vssa.
* One transmission gate a group, from vin to the group's bottom plate, with
* widths proportional to the group's units (8 4 2 1 on bp7..bp4 and on
* bp3..bp0, 1 on bpt), so that every group has the same RC.
* Interlock: on = NOR(drv_en, NOR(samp, rst_top)) = NOT drv_en AND (samp OR
* rst_top). The gates turn on only after drv_en is low and turn off only
* after both samp and rst_top are low, whatever the register's skew, so the
* sampler opens after the top plates and never meets a driver that is on.
* Parked (rst_top high, drv_en low) the gates are on: the plates follow vin.
* Delays from the logic inputs: n1 1 stage, onp 2 (1 from drv_en), then
* four inverters: onb is the fourth stage after drv_en falls, on the fifth;
* the drivers' enable leaves at their first or second (see drivers), so the
* gates open only after the drivers have let go. Turn-off after rst_top
* falls: onb rises at the fifth stage, on falls at the sixth.
* Switch size: at ss, 1.7 V, -40 C a minimum-length gate of 1 um NMOS plus
* 1 um PMOS is about 540 kOhm at vin = 0.925 V (the NMOS with body effect
* and the PMOS at Vsg = 0.925 V are both below threshold; 0.8 kOhm at 0 V,
* 16 kOhm at 1.2 V). 6 um each a unit, 186 um each over the 31 units, keep
* the parallel set near 2.9 kOhm there: tau_VIN = (1 kOhm + 2.9 kOhm) x
* 1.19 pF (31 C0, cap high) plus junctions, within R2's 6 ns.
* Junctions: contacted diffusion 0.29 um long beside the gate.
.subckt sampler vin bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt samp rst_top drv_en vdda vssa
* --- interlock: two NOR2 -------------------------------------------------
* n1 = NOR(samp, rst_top): high only when both are low
xn1a n1 samp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: load is one NOR input
xn1b n1 rst_top vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: load is one NOR input
xp1a n1s samp vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series: 4x the NMOS
xp1b n1 rst_top n1s vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series: 4x the NMOS
* onp = NOR(drv_en, n1): high when drv_en is low and samp or rst_top is high
xn2a onp drv_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: load is one inverter
xn2b onp n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: load is one inverter
xp2a onps drv_en vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series: 4x the NMOS
xp2b onp n1 onps vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ two in series: 4x the NMOS
* --- buffers: fan-out about 4 a stage up to the switch gates -------------
xi1n a1 onp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: drives xi2
xi1p a1 onp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x NMOS: PMOS mobility
xi2n a2 a1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fan-out 4 toward the 8 um stage
xi2p a2 a1 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x NMOS
* onb drives the 186 um of PMOS switch gates (about 0.35 pF) and xi4
xi3n onb a2 vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.2 ns edges into 0.4 pF at ss_cold
xi3p onb a2 vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2x NMOS
* on drives the 186 um of NMOS switch gates
xi4n on onb vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same load as onb
xi4p on onb vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2x NMOS
* --- switches: 6 um NMOS + 6 um PMOS a unit, minimum length ---------------
xs7n vin on bp7 vssa sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 8 units: 8 x 6 um
xs7p vin onb bp7 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 8 units: 8 x 6 um
xs6n vin on bp6 vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units
xs6p vin onb bp6 vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units
xs5n vin on bp5 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 units
xs5p vin onb bp5 vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 units
xs4n vin on bp4 vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 unit
xs4p vin onb bp4 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 unit
xs3n vin on bp3 vssa sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 8 units
xs3p vin onb bp3 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 8 units
xs2n vin on bp2 vssa sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units
xs2p vin onb bp2 vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units
xs1n vin on bp1 vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 units
xs1p vin onb bp1 vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2 units
xs0n vin on bp0 vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 unit
xs0p vin onb bp0 vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 unit
xstn vin on bpt vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 unit: the terminating unit
xstp vin onb bpt vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1 unit: the terminating unit
.ends sampler
