QUARC: cases of the second review that held
==========================================

The second review of the plan raised three cases, by reading the plan and the
specification. Each was checked here by the shortest run that shows it;
docs/review.md names the runs (rows S1 to S3). The two that held for the plan
are entered below in this project's words. The third (the Y reset time
constant, S2) did not hold: an error left on the LSB top plate at the sampling
instant cancels in the charge equation of the MSB top plate (design notes,
"Y's reset error cancels").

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

S3. The EOC suppression rule lost a single conversion's result
---------------------------------------------------------------

The plan suppressed the first EOC after START rising. The register parks just
after h1 and resumes at h2, so a START pulse one conversion long converts once
and reaches an h1 whose EOC is that first one: the valid result was dropped
and a host waiting for EOC waited for ever. A START low pulse within a
conversion dropped that conversion's EOC too.

Fix: EOC is suppressed only at an h1 with no completed conversion behind it;
START rising resumes at h2. The logic bench holds both cases: a START pulse
one conversion long, and a START low pulse within a conversion.
