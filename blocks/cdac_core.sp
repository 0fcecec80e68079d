* ==============================================================================
* cdac_core.sp
* Drawn core: split array and the top-plate resets
* ==============================================================================
.subckt cdac_core x xr bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vcm rst_top rst_y vdda vssa
* split array
xarr x y bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vssa cdac
* --- top-plate resets ---------------------------------------------------------
* Open Y at h3 on rst_y, 25 ns before X: Y's decay current would otherwise
* stay in the sampled charge (design notes, section 2).
xrsty y  vcm rst_y   vdda vssa topsw w=0.42 $ Y reset: minimum, its junctions are pY (carry DNL pY/2 LSB)
xrstx x  vcm rst_top vdda vssa topsw w=3    $ X reset: tau_X 4.7 ns <= 6 ns at ss_cold; pX costs offset only
* replica reset on xr (design notes, section 4)
xrstr xr vcm rst_top vdda vssa topsw w=3    $ replica of the X reset: same device, edge and charge
* --- X's mirror on xr, 17 units -----------------------------------------------
* Keep C_xr equal to C_X: the latch's kick and the replica's charge stay
* common mode only while they match (design notes, section 12.1).
xcxr_0  xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_1  xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_2  xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_3  xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_4  xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_5  xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_6  xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_7  xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_8  xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_9  xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_10 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_11 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_12 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_13 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_14 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_15 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_16 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
.ends cdac_core
