* cdac: QUARC's 4+4 split capacitor array with an integer 2C bridge and a
* 14-unit compensation capacitor chi (Osipov et al., "Linearity analysis of
* single-ended SAR ADC with split capacitive DAC", equations (1) to (4)).
* Ports: x (MSB top plate, to the preamplifier), y (LSB top plate, internal
* to cdac_core), bp7..bp4 (X side, 8 4 2 1 units), bp3..bp0 (Y side, 8 4 2 1),
* bpt (terminating unit on Y), vssa.
* Unit: cap_mim_m3_1 4 x 4 um: C0 = 2 fF/um2 x 4.15^2 = 34.4 fF (38.4 at cap
* high, 30.6 at cap low). 4 um is the mismatch floor of the error budget
* (3 sigma at 127/128 about 0.21 LSB); the design notes give the arithmetic.
* Every unit is its own instance so that each draws its own mismatch.
* Top plate (c0, capm) on the top-plate nodes; bottom plate (c1, met3) on the
* driven nodes. The bridge has its met3 plate on x, where the plate's
* parasitic costs no linearity, and its top plate on y.
* chi's bottom plate is tied to vssa in both phases: it only sets the LSB
* side's total to 30 units, fifteen times the bridge.
.subckt cdac x y bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vssa
* bp7: 8 unit(s) on x
xcbp7_0 x bp7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_1 x bp7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_2 x bp7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_3 x bp7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_4 x bp7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_5 x bp7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_6 x bp7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_7 x bp7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
* bp6: 4 unit(s) on x
xcbp6_0 x bp6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the MSB group
xcbp6_1 x bp6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the MSB group
xcbp6_2 x bp6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the MSB group
xcbp6_3 x bp6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the MSB group
* bp5: 2 unit(s) on x
xcbp5_0 x bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 2 of the MSB group
xcbp5_1 x bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 2 of the MSB group
* bp4: 1 unit(s) on x
xcbp4_0 x bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 1 of the MSB group
* bp3: 8 unit(s) on y
xcbp3_0 y bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_1 y bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_2 y bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_3 y bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_4 y bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_5 y bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_6 y bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_7 y bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
* bp2: 4 unit(s) on y
xcbp2_0 y bp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the LSB group
xcbp2_1 y bp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the LSB group
xcbp2_2 y bp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the LSB group
xcbp2_3 y bp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the LSB group
* bp1: 2 unit(s) on y
xcbp1_0 y bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 2 of the LSB group
xcbp1_1 y bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 2 of the LSB group
* bp0: 1 unit(s) on y
xcbp0_0 y bp0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 1 of the LSB group
* bpt: 1 unit(s) on y
xcbpt_0 y bpt sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ terminating unit: makes the LSB side's sampled total 16
* bridge: exactly 2 units, met3 plate on x
xcb_0 y x sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ integer bridge 2C0: matched in layout, unlike 16/15 C0
xcb_1 y x sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ integer bridge 2C0: matched in layout, unlike 16/15 C0
* chi: 14 units, bottom plate on vssa in both phases
xcchi_0 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_1 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_2 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_3 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_4 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_5 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_6 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_7 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_8 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_9 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_10 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_11 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_12 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_13 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
.ends cdac
