* ==============================================================================
* quarc.sp
* The QUARC macro, wiring only
* ==============================================================================
* Decks .include this file after comparator.sp; never list either as a
* cell, or their children's layouts go unseen.
.subckt quarc vin vref vcm clk en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 cmp vdda vssa
* sampler, drivers and core
xsamp vin bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt samp rst_top drv_en vdda vssa sampler
xdrv b7 b6 b5 b4 b3 b2 b1 b0 drv_en vref bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vdda vssa drivers
xcore x xr bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vcm rst_top rst_y vdda vssa cdac_core
* comparator (blocks/comparator.sp), xr on inp
xcmp xr x clk en drv_en rst_y cmp vdda vdda vssa comparator
.ends quarc
