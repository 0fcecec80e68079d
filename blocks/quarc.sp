* ==============================================================================
* quarc.sp
* The QUARC macro, wiring only
* ==============================================================================
* Decks .include this file; never list it as a cell, or its children's
* layouts go unseen.
.subckt quarc vin vref vcm clk en samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 cmp vdda vssa
* sampler, drivers and core
xsamp vin bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt samp rst_top drv_en vdda vssa sampler
xdrv b7 b6 b5 b4 b3 b2 b1 b0 drv_en vref bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vdda vssa drivers
xcore x xr bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vcm rst_top rst_y vdda vssa cdac_core
* comparator, xr on inp
xpre xr   x    pa_p pa_n ck  en   vdda vssa preamp
xlat pa_p pa_n clk  en   drv_en rst_y cmp ck vdda vssa latch
.ends quarc
