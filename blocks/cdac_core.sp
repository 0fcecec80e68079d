* cdac_core: the drawn core of QUARC: the split array and both top-plate
* resets. Ports: x (MSB top plate), xr (the preamplifier's reference input,
* reset beside X by a replica of X's reset), bp7..bp0, bpt (bottom plates), vcm,
* rst_top (high: X held at vcm; its fall at h4 is the sampling instant),
* rst_y (high: Y held at vcm; falls at h3, 25 ns before rst_top), vdda, vssa.
* Why Y opens first: the minimum Y reset is about 50 kOhm at ss_cold, so the
* kick that the bottom plates give Y at h2 (up to 0.6 V) is still decaying
* at h4. An error left on Y cancels in the charge equations, but the decay
* current does not: it flows through the input's 1 kOhm, the sampler and the
* X reset and leaves its IR drops in the sampled charge (2 LSB of memory at
* ss_cold with one reset signal). With Y floating from h3, no current flows
* at h4. The whole input is still sampled at h4: floating Y follows its
* plates, which track VIN until h4, and the charge Y holds from h3 cancels
* in the charge equations (design notes, section 2).
* Why a replica: X's reset leaves about 2.5 fC on X as it opens (-4.7 mV
* of converter offset at tt, more at ff_hot). An identical switch on the
* preamplifier's reference input, opened by the same edge into about the
* same capacitance (the 0.59 pF MIM inside the preamplifier and its gate),
* takes the same charge, so the comparator sees it as common mode: -1.2 mV
* at tt (runs: offset, convert; design notes, section 4).
* X's mirror: xr floats on 17 units (top plate on xr, bottom plate on vssa),
* X's 15 units and bridge pair as drawn, so that C_xr follows C_X through
* corners and extraction (design review R13): the latch's kickback and the
* replica's charge stay common mode only while the two are equal. X sees
* 15 C0 + 2 C0 in series with Y's 32 C0 = 16.88 C0 small-signal; the mirror
* 17 C0: 0.7 % apart, inside the comparator bench's +-10 % sweep.
* y, the LSB top plate, is internal; the layout labels it.
* Decks .include this file; it is not a listed cell (its children are).
.subckt cdac_core x xr bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vcm rst_top rst_y vdda vssa
xarr x y bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vssa cdac
xrsty y vcm rst_y vdda vssa topsw w=0.42 $ Y reset: minimum, its junctions are pY (carry DNL pY/2 LSB)
xrstx x vcm rst_top vdda vssa topsw w=3 $ X reset: (1k + 5.4k at ss_cold) x 19 C0 cap high = 4.7 ns <= 6 ns; pX only attenuates offset
xrstr xr vcm rst_top vdda vssa topsw w=3 $ replica of the X reset on the reference input: same device, same edge, same charge
* X's mirror on xr: 17 units, each its own instance (own mismatch draw)
xcxr_0 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_1 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_2 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_3 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_4 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_5 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_6 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_7 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_8 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_9 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_10 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_11 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_12 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_13 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_14 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_15 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
xcxr_16 xr vssa sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ mirror of X's 17 units: C_xr = C_X by construction
.ends cdac_core
