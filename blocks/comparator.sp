* ==============================================================================
* comparator.sp
* Preamplifier and latch, wiring only
* ==============================================================================
* Decks .include this file before quarc.sp; never list it as a cell. The
* equaliser takes CLK itself while EN is high (design notes, section 13.9);
* the latch strobes only while its gate allows. vddp is the preamplifier's
* supply, apart so that its bench reads its current alone.
.subckt comparator inp inn clk en drv_en rst_y cmp vddp vdda vssa
xpre inp  inn  pa_p pa_n clk en vddp vssa preamp
xlat pa_p pa_n clk  en   drv_en rst_y cmp vdda vssa latch
.ends comparator
