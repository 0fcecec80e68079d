* quarc: the QUARC macro, wiring only. Decks .include it (and cdac_core);
* it is never a listed cell, so that its children's layouts stay visible.
* Ports: vin (analog input), vref (1.2 V reference), vcm (mid-scale, also
* the preamplifier's reference input), clk (the latch's strobe: it evaluates
* while clk is high), samp rst_top drv_en b7..b0 (from the register), cmp (to
* the register: 1 when X < VCM, keep the trial bit), vdda, vssa; rst_y
* (the Y reset, from the register: falls at h3, before rst_top at h4).
* Internal nets: bp7..bp0 bpt (bottom plates), x (MSB top plate), xr (the
* preamplifier's reference input, held at vcm with x and opened with it), pa_p pa_n
* (preamplifier outputs); y is inside cdac_core.
.subckt quarc vin vref vcm clk samp rst_top rst_y drv_en b7 b6 b5 b4 b3 b2 b1 b0 cmp vdda vssa
xsamp vin bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt samp rst_top drv_en vdda vssa sampler
xdrv b7 b6 b5 b4 b3 b2 b1 b0 drv_en vref bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vdda vssa drivers
xcore x xr bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt vcm rst_top rst_y vdda vssa cdac_core
xpre xr x pa_p pa_n vdda vssa preamp
xlat pa_p pa_n clk cmp vdda vssa latch
.ends quarc
