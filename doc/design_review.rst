QUARC: cases of the second review that held
==========================================

The second review of the plan raised three cases, by reading the plan and the
specification. Each was checked here by the shortest run that shows it;
docs/review.md names the runs (rows S1 to S3). All three held for the plan, S2 in a
different form from the one raised; they are entered below in this project's
words.

S1. Sampling order rested on the register's output skew
--------------------------------------------------------

The plan made the sampling instant (RST_TOP falling at h4) precede SAMP
falling, and the drivers' release (DRV_EN falling at h2) precede SAMP rising,
only by the register's timing. RST_TOP changes on both clock edges and can
leave the routed register later than SAMP; the sampler would then open while
the top plates are still held, capturing signal-dependent charge, and no deck
would show it because d_cosim changes the outputs together.

Fix: the sampler interlocks its gates with RST_TOP and DRV_EN (on only after
DRV_EN is low, off only after RST_TOP is low), the register drives each
output from a flop, and the order bench skews the register's outputs the
wrong way by 3 ns at ss_cold and ff_hot and counts order violations.

S2. The Y reset was still settling at the sampling instant
----------------------------------------------------------

The plan budgeted the Y reset with 16 units where Y carries 32 (the binary
units, the terminating unit, chi and the bridge), and the minimum switch
gives a time constant near 60 ns at ss_cold. The case reasoned that the
error left on Y enters the input divided by 8; in fact that error cancels
in the charge equations. What does not cancel is the current of Y's decay
at the sampling instant, which leaves IR drops on the bottom plates and on
X: 2.19 LSB after a full-scale step at ss_cold.

Fix: the register drives the Y reset with its own output, RST_Y, which
falls at h3, 25 ns before the sampling instant; from then Y floats and no
current flows. The switch stays minimum and the unit stays 4 x 4 um.

S3. The EOC suppression rule lost a single conversion's result
---------------------------------------------------------------

The plan suppressed the first EOC after START rising. The register parks just
after h1 and resumes at h2, so a START pulse one conversion long converts once
and reaches an h1 whose EOC is that first one: the valid result was dropped
and a host waiting for EOC waited for ever. A START low pulse within a
conversion dropped that conversion's EOC too.

Fix: EOC is suppressed only at an h1 with no completed conversion behind it,
and the register is built so that no such h1 exists: a conversion starts
only at h2 (START rising resumes there), and neither reset nor the parked
state passes through an h1, so every EOC posts a whole conversion. The logic bench holds both cases: a START pulse
one conversion long, and a START low pulse within a conversion.
