* ==============================================================================
* cdac.sp
* Split 4+4 MIM array with integer bridge and chi
* ==============================================================================
* unit 4 x 4 um (design notes, section 1)
* Keep every unit its own instance: m=N would share one mismatch draw.
* nodes: top plate, then bottom
.subckt cdac x y bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vssa
* bp7: 8 units on x
xcbp7_0  x bp7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_1  x bp7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_2  x bp7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_3  x bp7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_4  x bp7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_5  x bp7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_6  x bp7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
xcbp7_7  x bp7  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the MSB group
* bp6: 4 units on x
xcbp6_0  x bp6  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the MSB group
xcbp6_1  x bp6  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the MSB group
xcbp6_2  x bp6  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the MSB group
xcbp6_3  x bp6  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the MSB group
* bp5: 2 units on x
xcbp5_0  x bp5  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 2 of the MSB group
xcbp5_1  x bp5  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 2 of the MSB group
* bp4: 1 unit on x
xcbp4_0  x bp4  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 1 of the MSB group
* bp3: 8 units on y
xcbp3_0  y bp3  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_1  y bp3  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_2  y bp3  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_3  y bp3  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_4  y bp3  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_5  y bp3  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_6  y bp3  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
xcbp3_7  y bp3  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 8 of the LSB group
* bp2: 4 units on y
xcbp2_0  y bp2  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the LSB group
xcbp2_1  y bp2  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the LSB group
xcbp2_2  y bp2  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the LSB group
xcbp2_3  y bp2  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 4 of the LSB group
* bp1: 2 units on y
xcbp1_0  y bp1  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 2 of the LSB group
xcbp1_1  y bp1  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 2 of the LSB group
* bp0: 1 unit on y
xcbp0_0  y bp0  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ binary weight 1 of the LSB group
* bpt: 1 unit on y
xcbpt_0  y bpt  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ terminating unit: makes the LSB side's sampled total 16
* bridge, met3 plate on x
xcb_0    y x    sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ integer bridge 2C0: matched in layout, unlike 16/15 C0
xcb_1    y x    sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ integer bridge 2C0: matched in layout, unlike 16/15 C0
* chi, 14 units to vssa
xcchi_0  y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_1  y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_2  y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_3  y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_4  y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_5  y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_6  y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_7  y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_8  y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_9  y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_10 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_11 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_12 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
xcchi_13 y vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ compensation chi = 2(16-1) - 16 = 14 units
.ends cdac
