* cdac_core: the drawn core of QUARC: the split array and both top-plate
* resets. Ports: x (MSB top plate), bp7..bp0, bpt (bottom plates), vcm,
* rst_top (high: both top plates held at vcm), vdda, vssa.
* y, the LSB top plate, is internal; the layout labels it.
* Decks .include this file; it is not a listed cell (its children are).
.subckt cdac_core x bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vcm rst_top vdda vssa
xarr x y bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vssa cdac
xrsty y vcm rst_top vdda vssa topsw w=0.42 $ Y reset: minimum, its junctions are pY (carry DNL pY/2 LSB)
xrstx x vcm rst_top vdda vssa topsw w=3 $ X reset: (1k + 5.4k at ss_cold) x 19 C0 cap high = 4.7 ns <= 6 ns; pX only attenuates offset
.ends cdac_core
